v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=in}
C {ipin.sym} -400 60 0 0 {name=p4 lab=por}
C {ipin.sym} -400 80 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 100 0 0 {name=p6 lab=ph1}
C {opin.sym} -400 120 0 0 {name=p7 lab=ph1b}
C {opin.sym} -400 140 0 0 {name=p8 lab=ph2}
C {opin.sym} -400 160 0 0 {name=p9 lab=ph2b}
C {opin.sym} -400 180 0 0 {name=p10 lab=pre1}
C {opin.sym} -400 200 0 0 {name=p11 lab=pre1b}
C {opin.sym} -400 220 0 0 {name=p12 lab=pre2}
C {opin.sym} -400 240 0 0 {name=p13 lab=pre2b}
C {opin.sym} -400 260 0 0 {name=p14 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=X1n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {decision: high while arm A is above arm B} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=X1p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=d}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vdd}
T {decision: high while arm A is above arm B} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=Ta1 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=ta1}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=vdd}
T {stall timer source, four narrow devices in series: about 10 nA} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=Ta2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l13 lab=ta2}
C {lab_pin.sym} 680 160 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 720 130 0 1 {name=l15 lab=ta1}
C {lab_pin.sym} 720 160 0 1 {name=l16 lab=vdd}
T {stall timer source} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=Ta6 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=ta3}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=ta2}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=vdd}
T {stall timer source} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=Ta7 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 350 0 1 {name=l21 lab=ta4}
C {lab_pin.sym} 680 320 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 720 290 0 1 {name=l23 lab=ta3}
C {lab_pin.sym} 720 320 0 1 {name=l24 lab=vdd}
T {stall timer source} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=Ta3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l25 lab=ta}
C {lab_pin.sym} -20 480 0 0 {name=l26 lab=in}
C {lab_pin.sym} 20 450 0 1 {name=l27 lab=ta4}
C {lab_pin.sym} 20 480 0 1 {name=l28 lab=vdd}
T {charges only while this side is decaying} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=Ta4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l29 lab=ta}
C {lab_pin.sym} 680 480 0 0 {name=l30 lab=in}
C {lab_pin.sym} 720 510 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 480 0 1 {name=l32 lab=vss}
T {clears the timer at every swap} 820 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=Ta5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l33 lab=ta}
C {lab_pin.sym} -20 640 0 0 {name=l34 lab=por}
C {lab_pin.sym} 20 670 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l36 lab=vss}
T {clears the timer during power-on} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 640 0 0 {name=Ca model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 700 610 0 1 {name=l37 lab=ta}
C {lab_pin.sym} 700 670 0 1 {name=l38 lab=vss}
T {about 55 us to the detector threshold at tt, 38 us at slow_cold} 820 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Xa2n W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l39 lab=tab}
C {lab_pin.sym} -20 800 0 0 {name=l40 lab=ta}
C {lab_pin.sym} 20 830 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l42 lab=vss}
T {long detector: small crowbar current on the slow ramp} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=Xa2p W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l43 lab=tab}
C {lab_pin.sym} 680 800 0 0 {name=l44 lab=ta}
C {lab_pin.sym} 720 770 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 720 800 0 1 {name=l46 lab=vdd}
T {long detector: small crowbar current on the slow ramp} 820 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=Tb1 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l47 lab=tb1}
C {lab_pin.sym} -20 960 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l50 lab=vdd}
T {stall timer source, four narrow devices in series: about 10 nA} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 960 0 0 {name=Tb2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 990 0 1 {name=l51 lab=tb2}
C {lab_pin.sym} 680 960 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 720 930 0 1 {name=l53 lab=tb1}
C {lab_pin.sym} 720 960 0 1 {name=l54 lab=vdd}
T {stall timer source} 820 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=Tb6 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l55 lab=tb3}
C {lab_pin.sym} -20 1120 0 0 {name=l56 lab=pbias}
C {lab_pin.sym} 20 1090 0 1 {name=l57 lab=tb2}
C {lab_pin.sym} 20 1120 0 1 {name=l58 lab=vdd}
T {stall timer source} 120 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1120 0 0 {name=Tb7 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1150 0 1 {name=l59 lab=tb4}
C {lab_pin.sym} 680 1120 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 720 1090 0 1 {name=l61 lab=tb3}
C {lab_pin.sym} 720 1120 0 1 {name=l62 lab=vdd}
T {stall timer source} 820 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=Tb3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l63 lab=tb}
C {lab_pin.sym} -20 1280 0 0 {name=l64 lab=d}
C {lab_pin.sym} 20 1250 0 1 {name=l65 lab=tb4}
C {lab_pin.sym} 20 1280 0 1 {name=l66 lab=vdd}
T {charges only while this side is decaying} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1280 0 0 {name=Tb4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1250 0 1 {name=l67 lab=tb}
C {lab_pin.sym} 680 1280 0 0 {name=l68 lab=d}
C {lab_pin.sym} 720 1310 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 720 1280 0 1 {name=l70 lab=vss}
T {clears the timer at every swap} 820 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=Tb5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l71 lab=tb}
C {lab_pin.sym} -20 1440 0 0 {name=l72 lab=por}
C {lab_pin.sym} 20 1470 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l74 lab=vss}
T {clears the timer during power-on} 120 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1440 0 0 {name=Cb model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 700 1410 0 1 {name=l75 lab=tb}
C {lab_pin.sym} 700 1470 0 1 {name=l76 lab=vss}
T {about 55 us to the detector threshold at tt, 38 us at slow_cold} 820 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=Xb2n W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l77 lab=tbb}
C {lab_pin.sym} -20 1600 0 0 {name=l78 lab=tb}
C {lab_pin.sym} 20 1630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l80 lab=vss}
T {long detector: small crowbar current on the slow ramp} 120 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1600 0 0 {name=Xb2p W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1630 0 1 {name=l81 lab=tbb}
C {lab_pin.sym} 680 1600 0 0 {name=l82 lab=tb}
C {lab_pin.sym} 720 1570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 720 1600 0 1 {name=l84 lab=vdd}
T {long detector: small crowbar current on the slow ramp} 820 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=X3na W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l85 lab=x1}
C {lab_pin.sym} -20 1760 0 0 {name=l86 lab=d}
C {lab_pin.sym} 20 1790 0 1 {name=l87 lab=X3_x}
C {lab_pin.sym} 20 1760 0 1 {name=l88 lab=vss}
T {forces a low phase after a stall of arm A} 120 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1760 0 0 {name=X3nb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l89 lab=X3_x}
C {lab_pin.sym} 680 1760 0 0 {name=l90 lab=tab}
C {lab_pin.sym} 720 1790 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 720 1760 0 1 {name=l92 lab=vss}
T {forces a low phase after a stall of arm A} 820 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=X3pa W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l93 lab=x1}
C {lab_pin.sym} -20 1920 0 0 {name=l94 lab=d}
C {lab_pin.sym} 20 1890 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l96 lab=vdd}
T {forces a low phase after a stall of arm A} 120 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1920 0 0 {name=X3pb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1950 0 1 {name=l97 lab=x1}
C {lab_pin.sym} 680 1920 0 0 {name=l98 lab=tab}
C {lab_pin.sym} 720 1890 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 720 1920 0 1 {name=l100 lab=vdd}
T {forces a low phase after a stall of arm A} 820 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=X4na W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l101 lab=y}
C {lab_pin.sym} -20 2080 0 0 {name=l102 lab=x1}
C {lab_pin.sym} 20 2110 0 1 {name=l103 lab=X4_x}
C {lab_pin.sym} 20 2080 0 1 {name=l104 lab=vss}
T {forces a high phase after a stall of arm B} 120 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2080 0 0 {name=X4nb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2050 0 1 {name=l105 lab=X4_x}
C {lab_pin.sym} 680 2080 0 0 {name=l106 lab=tbb}
C {lab_pin.sym} 720 2110 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 720 2080 0 1 {name=l108 lab=vss}
T {forces a high phase after a stall of arm B} 820 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=X4pa W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l109 lab=y}
C {lab_pin.sym} -20 2240 0 0 {name=l110 lab=x1}
C {lab_pin.sym} 20 2210 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l112 lab=vdd}
T {forces a high phase after a stall of arm B} 120 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2240 0 0 {name=X4pb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2270 0 1 {name=l113 lab=y}
C {lab_pin.sym} 680 2240 0 0 {name=l114 lab=tbb}
C {lab_pin.sym} 720 2210 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 720 2240 0 1 {name=l116 lab=vdd}
T {forces a high phase after a stall of arm B} 820 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=X5n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l117 lab=porb}
C {lab_pin.sym} -20 2400 0 0 {name=l118 lab=por}
C {lab_pin.sym} 20 2430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l120 lab=vss}
T {inverter} 120 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2400 0 0 {name=X5p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2430 0 1 {name=l121 lab=porb}
C {lab_pin.sym} 680 2400 0 0 {name=l122 lab=por}
C {lab_pin.sym} 720 2370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 720 2400 0 1 {name=l124 lab=vdd}
T {inverter} 820 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=X6na W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l125 lab=phaseb}
C {lab_pin.sym} -20 2560 0 0 {name=l126 lab=y}
C {lab_pin.sym} 20 2590 0 1 {name=l127 lab=X6_x}
C {lab_pin.sym} 20 2560 0 1 {name=l128 lab=vss}
T {holds arm A as reference during power-on} 120 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2560 0 0 {name=X6nb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2530 0 1 {name=l129 lab=X6_x}
C {lab_pin.sym} 680 2560 0 0 {name=l130 lab=porb}
C {lab_pin.sym} 720 2590 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 720 2560 0 1 {name=l132 lab=vss}
T {holds arm A as reference during power-on} 820 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=X6pa W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2750 0 1 {name=l133 lab=phaseb}
C {lab_pin.sym} -20 2720 0 0 {name=l134 lab=y}
C {lab_pin.sym} 20 2690 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 20 2720 0 1 {name=l136 lab=vdd}
T {holds arm A as reference during power-on} 120 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2720 0 0 {name=X6pb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2750 0 1 {name=l137 lab=phaseb}
C {lab_pin.sym} 680 2720 0 0 {name=l138 lab=porb}
C {lab_pin.sym} 720 2690 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 720 2720 0 1 {name=l140 lab=vdd}
T {holds arm A as reference during power-on} 820 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=X7n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l141 lab=phase}
C {lab_pin.sym} -20 2880 0 0 {name=l142 lab=phaseb}
C {lab_pin.sym} 20 2910 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 2880 0 1 {name=l144 lab=vss}
T {inverter} 120 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2880 0 0 {name=X7p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2910 0 1 {name=l145 lab=phase}
C {lab_pin.sym} 680 2880 0 0 {name=l146 lab=phaseb}
C {lab_pin.sym} 720 2850 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 720 2880 0 1 {name=l148 lab=vdd}
T {inverter} 820 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3040 0 0 {name=X8n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3010 0 1 {name=l149 lab=pd1}
C {lab_pin.sym} -20 3040 0 0 {name=l150 lab=por}
C {lab_pin.sym} 20 3070 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 3040 0 1 {name=l152 lab=vss}
T {delays the phases after the precharge switches at release} 120 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3040 0 0 {name=X8p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3070 0 1 {name=l153 lab=pd1}
C {lab_pin.sym} 680 3040 0 0 {name=l154 lab=por}
C {lab_pin.sym} 720 3010 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 720 3040 0 1 {name=l156 lab=vdd}
T {delays the phases after the precharge switches at release} 820 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=X9n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l157 lab=pd2}
C {lab_pin.sym} -20 3200 0 0 {name=l158 lab=pd1}
C {lab_pin.sym} 20 3230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l160 lab=vss}
T {power-on delay} 120 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3200 0 0 {name=X9p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3230 0 1 {name=l161 lab=pd2}
C {lab_pin.sym} 680 3200 0 0 {name=l162 lab=pd1}
C {lab_pin.sym} 720 3170 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 720 3200 0 1 {name=l164 lab=vdd}
T {power-on delay} 820 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3360 0 0 {name=X10n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l165 lab=pd3}
C {lab_pin.sym} -20 3360 0 0 {name=l166 lab=pd2}
C {lab_pin.sym} 20 3390 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 20 3360 0 1 {name=l168 lab=vss}
T {power-on delay} 120 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3360 0 0 {name=X10p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3390 0 1 {name=l169 lab=pd3}
C {lab_pin.sym} 680 3360 0 0 {name=l170 lab=pd2}
C {lab_pin.sym} 720 3330 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 720 3360 0 1 {name=l172 lab=vdd}
T {power-on delay} 820 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3520 0 0 {name=X11n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3490 0 1 {name=l173 lab=pord}
C {lab_pin.sym} -20 3520 0 0 {name=l174 lab=pd3}
C {lab_pin.sym} 20 3550 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 20 3520 0 1 {name=l176 lab=vss}
T {power-on delay} 120 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3520 0 0 {name=X11p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3550 0 1 {name=l177 lab=pord}
C {lab_pin.sym} 680 3520 0 0 {name=l178 lab=pd3}
C {lab_pin.sym} 720 3490 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 720 3520 0 1 {name=l180 lab=vdd}
T {power-on delay} 820 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3680 0 0 {name=X12p0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3710 0 1 {name=l181 lab=X12_x0}
C {lab_pin.sym} -20 3680 0 0 {name=l182 lab=phaseb}
C {lab_pin.sym} 20 3650 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 20 3680 0 1 {name=l184 lab=vdd}
T {phase 1 waits for phase 2 to be low} 120 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3680 0 0 {name=X12p1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3710 0 1 {name=l185 lab=X12_x1}
C {lab_pin.sym} 680 3680 0 0 {name=l186 lab=ph2d}
C {lab_pin.sym} 720 3650 0 1 {name=l187 lab=X12_x0}
C {lab_pin.sym} 720 3680 0 1 {name=l188 lab=vdd}
T {phase 1 waits for phase 2 to be low} 820 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3840 0 0 {name=X12p2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l189 lab=ph1n}
C {lab_pin.sym} -20 3840 0 0 {name=l190 lab=pord}
C {lab_pin.sym} 20 3810 0 1 {name=l191 lab=X12_x1}
C {lab_pin.sym} 20 3840 0 1 {name=l192 lab=vdd}
T {phase 1 waits for phase 2 to be low} 120 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3840 0 0 {name=X12n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3810 0 1 {name=l193 lab=ph1n}
C {lab_pin.sym} 680 3840 0 0 {name=l194 lab=phaseb}
C {lab_pin.sym} 720 3870 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 720 3840 0 1 {name=l196 lab=vss}
T {phase 1 waits for phase 2 to be low} 820 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=X12n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l197 lab=ph1n}
C {lab_pin.sym} -20 4000 0 0 {name=l198 lab=ph2d}
C {lab_pin.sym} 20 4030 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 20 4000 0 1 {name=l200 lab=vss}
T {phase 1 waits for phase 2 to be low} 120 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4000 0 0 {name=X12n2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3970 0 1 {name=l201 lab=ph1n}
C {lab_pin.sym} 680 4000 0 0 {name=l202 lab=pord}
C {lab_pin.sym} 720 4030 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 720 4000 0 1 {name=l204 lab=vss}
T {phase 1 waits for phase 2 to be low} 820 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4160 0 0 {name=X13n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l205 lab=ph1b}
C {lab_pin.sym} -20 4160 0 0 {name=l206 lab=ph1n}
C {lab_pin.sym} 20 4190 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 20 4160 0 1 {name=l208 lab=vss}
T {switch driver} 120 4150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4160 0 0 {name=X13p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4190 0 1 {name=l209 lab=ph1b}
C {lab_pin.sym} 680 4160 0 0 {name=l210 lab=ph1n}
C {lab_pin.sym} 720 4130 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 720 4160 0 1 {name=l212 lab=vdd}
T {switch driver} 820 4150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4320 0 0 {name=X14n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4290 0 1 {name=l213 lab=ph1}
C {lab_pin.sym} -20 4320 0 0 {name=l214 lab=ph1b}
C {lab_pin.sym} 20 4350 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 20 4320 0 1 {name=l216 lab=vss}
T {switch driver} 120 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4320 0 0 {name=X14p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4350 0 1 {name=l217 lab=ph1}
C {lab_pin.sym} 680 4320 0 0 {name=l218 lab=ph1b}
C {lab_pin.sym} 720 4290 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 720 4320 0 1 {name=l220 lab=vdd}
T {switch driver} 820 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4480 0 0 {name=X15p0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4510 0 1 {name=l221 lab=X15_x0}
C {lab_pin.sym} -20 4480 0 0 {name=l222 lab=phase}
C {lab_pin.sym} 20 4450 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 20 4480 0 1 {name=l224 lab=vdd}
T {phase 2 waits for phase 1 to be low} 120 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4480 0 0 {name=X15p1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4510 0 1 {name=l225 lab=X15_x1}
C {lab_pin.sym} 680 4480 0 0 {name=l226 lab=ph1d}
C {lab_pin.sym} 720 4450 0 1 {name=l227 lab=X15_x0}
C {lab_pin.sym} 720 4480 0 1 {name=l228 lab=vdd}
T {phase 2 waits for phase 1 to be low} 820 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4640 0 0 {name=X15p2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4670 0 1 {name=l229 lab=ph2n}
C {lab_pin.sym} -20 4640 0 0 {name=l230 lab=pord}
C {lab_pin.sym} 20 4610 0 1 {name=l231 lab=X15_x1}
C {lab_pin.sym} 20 4640 0 1 {name=l232 lab=vdd}
T {phase 2 waits for phase 1 to be low} 120 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4640 0 0 {name=X15n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4610 0 1 {name=l233 lab=ph2n}
C {lab_pin.sym} 680 4640 0 0 {name=l234 lab=phase}
C {lab_pin.sym} 720 4670 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 720 4640 0 1 {name=l236 lab=vss}
T {phase 2 waits for phase 1 to be low} 820 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4800 0 0 {name=X15n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l237 lab=ph2n}
C {lab_pin.sym} -20 4800 0 0 {name=l238 lab=ph1d}
C {lab_pin.sym} 20 4830 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 20 4800 0 1 {name=l240 lab=vss}
T {phase 2 waits for phase 1 to be low} 120 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4800 0 0 {name=X15n2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4770 0 1 {name=l241 lab=ph2n}
C {lab_pin.sym} 680 4800 0 0 {name=l242 lab=pord}
C {lab_pin.sym} 720 4830 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 720 4800 0 1 {name=l244 lab=vss}
T {phase 2 waits for phase 1 to be low} 820 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4960 0 0 {name=X16n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4930 0 1 {name=l245 lab=ph2b}
C {lab_pin.sym} -20 4960 0 0 {name=l246 lab=ph2n}
C {lab_pin.sym} 20 4990 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 20 4960 0 1 {name=l248 lab=vss}
T {switch driver} 120 4950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4960 0 0 {name=X16p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4990 0 1 {name=l249 lab=ph2b}
C {lab_pin.sym} 680 4960 0 0 {name=l250 lab=ph2n}
C {lab_pin.sym} 720 4930 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 720 4960 0 1 {name=l252 lab=vdd}
T {switch driver} 820 4950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5120 0 0 {name=X17n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5090 0 1 {name=l253 lab=ph2}
C {lab_pin.sym} -20 5120 0 0 {name=l254 lab=ph2b}
C {lab_pin.sym} 20 5150 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 20 5120 0 1 {name=l256 lab=vss}
T {switch driver} 120 5110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5120 0 0 {name=X17p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5150 0 1 {name=l257 lab=ph2}
C {lab_pin.sym} 680 5120 0 0 {name=l258 lab=ph2b}
C {lab_pin.sym} 720 5090 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 720 5120 0 1 {name=l260 lab=vdd}
T {switch driver} 820 5110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5280 0 0 {name=X181n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5250 0 1 {name=l261 lab=ph1e}
C {lab_pin.sym} -20 5280 0 0 {name=l262 lab=ph1}
C {lab_pin.sym} 20 5310 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 20 5280 0 1 {name=l264 lab=vss}
T {non-overlap delay} 120 5270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5280 0 0 {name=X181p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5310 0 1 {name=l265 lab=ph1e}
C {lab_pin.sym} 680 5280 0 0 {name=l266 lab=ph1}
C {lab_pin.sym} 720 5250 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 720 5280 0 1 {name=l268 lab=vdd}
T {non-overlap delay} 820 5270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5440 0 0 {name=X191n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5410 0 1 {name=l269 lab=ph1f}
C {lab_pin.sym} -20 5440 0 0 {name=l270 lab=ph1e}
C {lab_pin.sym} 20 5470 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 20 5440 0 1 {name=l272 lab=vss}
T {non-overlap delay} 120 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5440 0 0 {name=X191p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5470 0 1 {name=l273 lab=ph1f}
C {lab_pin.sym} 680 5440 0 0 {name=l274 lab=ph1e}
C {lab_pin.sym} 720 5410 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 720 5440 0 1 {name=l276 lab=vdd}
T {non-overlap delay} 820 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5600 0 0 {name=X201n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5570 0 1 {name=l277 lab=ph1g}
C {lab_pin.sym} -20 5600 0 0 {name=l278 lab=ph1f}
C {lab_pin.sym} 20 5630 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 20 5600 0 1 {name=l280 lab=vss}
T {non-overlap delay} 120 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5600 0 0 {name=X201p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5630 0 1 {name=l281 lab=ph1g}
C {lab_pin.sym} 680 5600 0 0 {name=l282 lab=ph1f}
C {lab_pin.sym} 720 5570 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 720 5600 0 1 {name=l284 lab=vdd}
T {non-overlap delay} 820 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5760 0 0 {name=X211n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5730 0 1 {name=l285 lab=ph1d}
C {lab_pin.sym} -20 5760 0 0 {name=l286 lab=ph1g}
C {lab_pin.sym} 20 5790 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 20 5760 0 1 {name=l288 lab=vss}
T {non-overlap delay} 120 5750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5760 0 0 {name=X211p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5790 0 1 {name=l289 lab=ph1d}
C {lab_pin.sym} 680 5760 0 0 {name=l290 lab=ph1g}
C {lab_pin.sym} 720 5730 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 720 5760 0 1 {name=l292 lab=vdd}
T {non-overlap delay} 820 5750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5920 0 0 {name=X182n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5890 0 1 {name=l293 lab=ph2e}
C {lab_pin.sym} -20 5920 0 0 {name=l294 lab=ph2}
C {lab_pin.sym} 20 5950 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 20 5920 0 1 {name=l296 lab=vss}
T {non-overlap delay} 120 5910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5920 0 0 {name=X182p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5950 0 1 {name=l297 lab=ph2e}
C {lab_pin.sym} 680 5920 0 0 {name=l298 lab=ph2}
C {lab_pin.sym} 720 5890 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 720 5920 0 1 {name=l300 lab=vdd}
T {non-overlap delay} 820 5910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6080 0 0 {name=X192n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6050 0 1 {name=l301 lab=ph2f}
C {lab_pin.sym} -20 6080 0 0 {name=l302 lab=ph2e}
C {lab_pin.sym} 20 6110 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 20 6080 0 1 {name=l304 lab=vss}
T {non-overlap delay} 120 6070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 6080 0 0 {name=X192p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6110 0 1 {name=l305 lab=ph2f}
C {lab_pin.sym} 680 6080 0 0 {name=l306 lab=ph2e}
C {lab_pin.sym} 720 6050 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 720 6080 0 1 {name=l308 lab=vdd}
T {non-overlap delay} 820 6070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6240 0 0 {name=X202n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6210 0 1 {name=l309 lab=ph2g}
C {lab_pin.sym} -20 6240 0 0 {name=l310 lab=ph2f}
C {lab_pin.sym} 20 6270 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 20 6240 0 1 {name=l312 lab=vss}
T {non-overlap delay} 120 6230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 6240 0 0 {name=X202p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6270 0 1 {name=l313 lab=ph2g}
C {lab_pin.sym} 680 6240 0 0 {name=l314 lab=ph2f}
C {lab_pin.sym} 720 6210 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 720 6240 0 1 {name=l316 lab=vdd}
T {non-overlap delay} 820 6230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6400 0 0 {name=X212n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6370 0 1 {name=l317 lab=ph2d}
C {lab_pin.sym} -20 6400 0 0 {name=l318 lab=ph2g}
C {lab_pin.sym} 20 6430 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 20 6400 0 1 {name=l320 lab=vss}
T {non-overlap delay} 120 6390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 6400 0 0 {name=X212p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6430 0 1 {name=l321 lab=ph2d}
C {lab_pin.sym} 680 6400 0 0 {name=l322 lab=ph2g}
C {lab_pin.sym} 720 6370 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 720 6400 0 1 {name=l324 lab=vdd}
T {non-overlap delay} 820 6390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6560 0 0 {name=X22p0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6590 0 1 {name=l325 lab=X22_x0}
C {lab_pin.sym} -20 6560 0 0 {name=l326 lab=ph1}
C {lab_pin.sym} 20 6530 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 20 6560 0 1 {name=l328 lab=vdd}
T {precharge of arm A pair, also during power-on} 120 6550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 6560 0 0 {name=X22p1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6590 0 1 {name=l329 lab=pre1b}
C {lab_pin.sym} 680 6560 0 0 {name=l330 lab=por}
C {lab_pin.sym} 720 6530 0 1 {name=l331 lab=X22_x0}
C {lab_pin.sym} 720 6560 0 1 {name=l332 lab=vdd}
T {precharge of arm A pair, also during power-on} 820 6550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6720 0 0 {name=X22n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6690 0 1 {name=l333 lab=pre1b}
C {lab_pin.sym} -20 6720 0 0 {name=l334 lab=ph1}
C {lab_pin.sym} 20 6750 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 20 6720 0 1 {name=l336 lab=vss}
T {precharge of arm A pair, also during power-on} 120 6710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 6720 0 0 {name=X22n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6690 0 1 {name=l337 lab=pre1b}
C {lab_pin.sym} 680 6720 0 0 {name=l338 lab=por}
C {lab_pin.sym} 720 6750 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 720 6720 0 1 {name=l340 lab=vss}
T {precharge of arm A pair, also during power-on} 820 6710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6880 0 0 {name=X23n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6850 0 1 {name=l341 lab=pre1}
C {lab_pin.sym} -20 6880 0 0 {name=l342 lab=pre1b}
C {lab_pin.sym} 20 6910 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 20 6880 0 1 {name=l344 lab=vss}
T {switch driver} 120 6870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 6880 0 0 {name=X23p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6910 0 1 {name=l345 lab=pre1}
C {lab_pin.sym} 680 6880 0 0 {name=l346 lab=pre1b}
C {lab_pin.sym} 720 6850 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 720 6880 0 1 {name=l348 lab=vdd}
T {switch driver} 820 6870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7040 0 0 {name=X24p0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7070 0 1 {name=l349 lab=X24_x0}
C {lab_pin.sym} -20 7040 0 0 {name=l350 lab=ph2}
C {lab_pin.sym} 20 7010 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 20 7040 0 1 {name=l352 lab=vdd}
T {precharge of arm B pair, also during power-on} 120 7030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 7040 0 0 {name=X24p1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 7070 0 1 {name=l353 lab=pre2b}
C {lab_pin.sym} 680 7040 0 0 {name=l354 lab=por}
C {lab_pin.sym} 720 7010 0 1 {name=l355 lab=X24_x0}
C {lab_pin.sym} 720 7040 0 1 {name=l356 lab=vdd}
T {precharge of arm B pair, also during power-on} 820 7030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 7200 0 0 {name=X24n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7170 0 1 {name=l357 lab=pre2b}
C {lab_pin.sym} -20 7200 0 0 {name=l358 lab=ph2}
C {lab_pin.sym} 20 7230 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 20 7200 0 1 {name=l360 lab=vss}
T {precharge of arm B pair, also during power-on} 120 7190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 7200 0 0 {name=X24n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 7170 0 1 {name=l361 lab=pre2b}
C {lab_pin.sym} 680 7200 0 0 {name=l362 lab=por}
C {lab_pin.sym} 720 7230 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 720 7200 0 1 {name=l364 lab=vss}
T {precharge of arm B pair, also during power-on} 820 7190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 7360 0 0 {name=X25n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7330 0 1 {name=l365 lab=pre2}
C {lab_pin.sym} -20 7360 0 0 {name=l366 lab=pre2b}
C {lab_pin.sym} 20 7390 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 20 7360 0 1 {name=l368 lab=vss}
T {switch driver} 120 7350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 7360 0 0 {name=X25p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 7390 0 1 {name=l369 lab=pre2}
C {lab_pin.sym} 680 7360 0 0 {name=l370 lab=pre2b}
C {lab_pin.sym} 720 7330 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 720 7360 0 1 {name=l372 lab=vdd}
T {switch driver} 820 7350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 7520 0 0 {name=X26n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7490 0 1 {name=l373 lab=clkb}
C {lab_pin.sym} -20 7520 0 0 {name=l374 lab=phase}
C {lab_pin.sym} 20 7550 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 20 7520 0 1 {name=l376 lab=vss}
T {inverter} 120 7510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 7520 0 0 {name=X26p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 7550 0 1 {name=l377 lab=clkb}
C {lab_pin.sym} 680 7520 0 0 {name=l378 lab=phase}
C {lab_pin.sym} 720 7490 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 720 7520 0 1 {name=l380 lab=vdd}
T {inverter} 820 7510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 7680 0 0 {name=X27n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7650 0 1 {name=l381 lab=clk}
C {lab_pin.sym} -20 7680 0 0 {name=l382 lab=clkb}
C {lab_pin.sym} 20 7710 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 20 7680 0 1 {name=l384 lab=vss}
T {drives a flip-flop clock and 20 fF of wire} 120 7670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 7680 0 0 {name=X27p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 7710 0 1 {name=l385 lab=clk}
C {lab_pin.sym} 680 7680 0 0 {name=l386 lab=clkb}
C {lab_pin.sym} 720 7650 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 720 7680 0 1 {name=l388 lab=vdd}
T {drives a flip-flop clock and 20 fF of wire} 820 7670 0 0 0.2 0.2 {}
