v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timer A: runs while in is low} -20 -340 0 0 0.3 0.3 {}
T {timer B: runs while in is high} -20 500 0 0 0.3 0.3 {}
C {iopin.sym} -560 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 1340 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 420 0 0 {name=p3 lab=in}
C {ipin.sym} -560 640 0 0 {name=p4 lab=por}
C {ipin.sym} -560 -260 0 0 {name=p5 lab=pbias}
C {opin.sym} 1060 420 0 0 {name=p6 lab=stall}
N -560 420 -480 420 {lab=in}
N -560 -260 -20 -260 {lab=pbias}
N -560 640 -480 640 {lab=por}
C {lab_pin.sym} -480 420 0 1 {name=l1 lab=in}
C {lab_pin.sym} -480 640 0 1 {name=l2 lab=por}
C {sky130_fd_pr/pfet_01v8.sym} -300 360 0 0 {name=Xip W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 480 0 0 {name=Xin W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter: switches timer B} -260 300 0 0 0.2 0.2 {}
N -320 360 -320 420 {lab=in}
N -320 420 -320 480 {lab=in}
N -400 420 -320 420 {lab=in}
C {lab_pin.sym} -400 420 0 0 {name=l3 lab=in}
N -280 390 -280 420 {lab=inb}
N -280 420 -280 450 {lab=inb}
N -280 420 -200 420 {lab=inb}
C {lab_pin.sym} -200 420 0 1 {name=l4 lab=inb}
C {lab_pin.sym} -280 330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -280 360 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -280 510 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 480 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=Ta1 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=Ta2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Ta6 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=Ta7 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four narrow long devices in series: about 10 nA from pbias} 60 -280 0 0 0.2 0.2 {}
T {series source} 60 -200 0 0 0.2 0.2 {}
T {series source} 60 -120 0 0 0.2 0.2 {}
T {series source} 60 -40 0 0 0.2 0.2 {}
N -20 -260 -20 -180 {lab=pbias}
N -20 -180 -20 -100 {lab=pbias}
N -20 -100 -20 -20 {lab=pbias}
N 20 -230 20 -210 {lab=ta1}
N 20 -150 20 -130 {lab=ta2}
N 20 -70 20 -50 {lab=ta3}
N 20 10 20 30 {lab=ta4}
C {lab_pin.sym} 20 -290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -260 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -180 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 20 -20 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=Ta3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum switch: charges only while in is low} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=in}
C {lab_pin.sym} 20 60 0 1 {name=l15 lab=vdd}
N 20 90 20 120 {lab=ta}
N 20 120 140 120 {lab=ta}
N 140 120 260 120 {lab=ta}
N 260 120 380 120 {lab=ta}
N 380 120 480 120 {lab=ta}
N 140 120 140 130 {lab=ta}
N 260 120 260 130 {lab=ta}
N 380 120 380 130 {lab=ta}
C {sky130_fd_pr/nfet_01v8.sym} 120 160 0 0 {name=Ta4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears the timer while in is high} 80 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 160 0 0 {name=l16 lab=in}
C {lab_pin.sym} 140 190 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 140 160 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=Ta5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears it during power-on} 200 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 160 0 0 {name=l19 lab=por}
C {lab_pin.sym} 260 190 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 260 160 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 160 0 0 {name=Ca model=cap_mim_m3_1 W=24.1 L=24.1 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
T {1.2 pF: 56 us to the detector at tt, 39 us at slow_cold} 330 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 190 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 60 0 0 {name=Xa2p W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 180 0 0 {name=Xa2n W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long detector: small crowbar current on the slow ramp} 560 0 0 0 0.2 0.2 {}
T {long detector} 560 200 0 0 0.2 0.2 {}
N 480 60 480 120 {lab=ta}
N 480 120 480 180 {lab=ta}
N 520 90 520 120 {lab=tab}
N 520 120 520 150 {lab=tab}
N 520 120 760 120 {lab=tab}
N 760 120 760 390 {lab=tab}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 520 60 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 520 210 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 520 180 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=Xsp1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 0 0 {name=Xsp2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 460 0 0 {name=Xsn1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 540 0 0 {name=Xsn2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum NAND: stall while either timer has fired} 780 220 0 0 0.2 0.2 {}
N 760 390 820 390 {lab=tab}
N 820 300 820 390 {lab=tab}
N 820 390 820 460 {lab=tab}
C {lab_pin.sym} 940 300 0 0 {name=l53 lab=tbb}
N 760 540 820 540 {lab=tbb}
N 860 330 860 420 {lab=stall}
N 860 420 860 430 {lab=stall}
N 980 330 980 420 {lab=stall}
N 860 420 980 420 {lab=stall}
N 980 420 1060 420 {lab=stall}
N 860 490 860 510 {lab=sn}
C {lab_pin.sym} 860 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 860 300 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 980 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 980 300 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 860 460 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 860 570 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 860 540 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=Tb1 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Tb2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Tb6 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=Tb7 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four narrow long devices in series: about 10 nA from pbias} 60 600 0 0 0.2 0.2 {}
T {series source} 60 680 0 0 0.2 0.2 {}
T {series source} 60 760 0 0 0.2 0.2 {}
T {series source} 60 840 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 620 0 0 {name=l34 lab=pbias}
N -20 620 -20 700 {lab=pbias}
N -20 700 -20 780 {lab=pbias}
N -20 780 -20 860 {lab=pbias}
N 20 650 20 670 {lab=tb1}
N 20 730 20 750 {lab=tb2}
N 20 810 20 830 {lab=tb3}
N 20 890 20 910 {lab=tb4}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 620 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 20 860 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=Tb3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum switch: charges only while in is high} 60 920 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 940 0 0 {name=l40 lab=inb}
C {lab_pin.sym} 20 940 0 1 {name=l41 lab=vdd}
N 20 970 20 1000 {lab=tb}
N 20 1000 140 1000 {lab=tb}
N 140 1000 260 1000 {lab=tb}
N 260 1000 380 1000 {lab=tb}
N 380 1000 480 1000 {lab=tb}
N 140 1000 140 1010 {lab=tb}
N 260 1000 260 1010 {lab=tb}
N 380 1000 380 1010 {lab=tb}
C {sky130_fd_pr/nfet_01v8.sym} 120 1040 0 0 {name=Tb4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears the timer while in is low} 80 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1040 0 0 {name=l42 lab=inb}
C {lab_pin.sym} 140 1070 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 140 1040 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 1040 0 0 {name=Tb5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears it during power-on} 200 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1040 0 0 {name=l45 lab=por}
C {lab_pin.sym} 260 1070 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 260 1040 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 1040 0 0 {name=Cb model=cap_mim_m3_1 W=24.1 L=24.1 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
T {1.1 pF, as timer A} 330 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1070 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 940 0 0 {name=Xb2p W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1060 0 0 {name=Xb2n W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long detector} 560 880 0 0 0.2 0.2 {}
T {long detector} 560 1080 0 0 0.2 0.2 {}
N 480 940 480 1000 {lab=tb}
N 480 1000 480 1060 {lab=tb}
N 520 970 520 1000 {lab=tbb}
N 520 1000 520 1030 {lab=tbb}
N 520 1000 760 1000 {lab=tbb}
N 760 540 760 1000 {lab=tbb}
C {lab_pin.sym} 520 910 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 520 940 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 520 1090 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 520 1060 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 20 -210 0 1 {name=l54 lab=ta1}
C {lab_pin.sym} 20 -130 0 1 {name=l55 lab=ta2}
C {lab_pin.sym} 20 -50 0 1 {name=l56 lab=ta3}
C {lab_pin.sym} 20 30 0 1 {name=l57 lab=ta4}
C {lab_pin.sym} 20 120 0 0 {name=l58 lab=ta}
C {lab_pin.sym} 760 120 0 1 {name=l59 lab=tab}
C {lab_pin.sym} 20 670 0 1 {name=l60 lab=tb1}
C {lab_pin.sym} 20 750 0 1 {name=l61 lab=tb2}
C {lab_pin.sym} 20 830 0 1 {name=l62 lab=tb3}
C {lab_pin.sym} 20 910 0 1 {name=l63 lab=tb4}
C {lab_pin.sym} 20 1000 0 0 {name=l64 lab=tb}
C {lab_pin.sym} 760 1000 0 1 {name=l65 lab=tbb}
C {lab_pin.sym} 860 510 0 0 {name=l66 lab=sn}
