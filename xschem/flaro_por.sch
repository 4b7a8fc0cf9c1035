v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level detector} -40 -360 0 0 0.3 0.3 {}
T {clean level} 340 -360 0 0 0.3 0.3 {}
T {release delay} 780 -360 0 0 0.3 0.3 {}
T {output buffer} 1180 -360 0 0 0.3 0.3 {}
T {detector source, two narrow long devices: about 15 nA} 60 -260 0 0 0.2 0.2 {}
T {series source} 60 -180 0 0 0.2 0.2 {}
T {gate on vdd: sinks the source once vdd passes two NMOS thresholds, wide for 1.43 V at slow_cold} 60 0 0 0 0.2 0.2 {}
T {diode: second threshold, as wide} 60 150 0 0 0.2 0.2 {}
T {d1 falls only to s1, so the pull-down is long and weak: little current at that level} 320 -120 0 0 0.2 0.2 {}
T {weak pull-down} 320 40 0 0 0.2 0.2 {}
T {minimum inverter: full-swing detector output} 520 -120 0 0 0.2 0.2 {}
T {minimum} 520 40 0 0 0.2 0.2 {}
T {release ramp source, about 40 nA, flows only until the ramp is at vdd} 840 -260 0 0 0.2 0.2 {}
T {switch: off while vdd is low, so the ramp stays empty even with pbias pulled below vss} 840 -180 0 0 0.2 0.2 {}
T {holds the ramp empty while vdd is low} 700 240 0 0 0.2 0.2 {}
T {about 4 us from the detector to release} 880 280 0 0 0.2 0.2 {}
T {long: the ramp is slow} 1020 -90 0 0 0.2 0.2 {}
T {long} 1100 130 0 0 0.2 0.2 {}
T {inverter} 1180 -90 0 0 0.2 0.2 {}
T {inverter} 1260 130 0 0 0.2 0.2 {}
T {drives the toggle, the stall timers and their delay lines} 1360 -90 0 0 0.2 0.2 {}
T {drives the por wire} 1440 130 0 0 0.2 0.2 {}
T {stop} 780 500 0 0 0.2 0.2 {}
T {inverter; L = 0.5 um for leakage} 900 680 0 0 0.2 0.2 {}
T {empties the ramp while run is low, so por is high and the release after run rises takes the same ramp as after the supply rises; with pbias at vdd the ramp's source is off and d2 would float} 1360 670 0 0 0.2 0.2 {}
N -400 -240 -20 -240 {lab=pbias}
N -20 -240 -20 -160 {lab=pbias}
N 20 -210 20 -190 {lab=d0}
N 20 -130 20 -40 {lab=d1}
N 20 -40 20 -10 {lab=d1}
N 20 -40 240 -40 {lab=d1}
N 20 50 20 100 {lab=s1}
N -40 100 20 100 {lab=s1}
N 20 100 20 130 {lab=s1}
N -40 100 -40 160 {lab=s1}
N -40 160 -20 160 {lab=s1}
N 240 -100 240 -40 {lab=d1}
N 240 -40 240 20 {lab=d1}
N 280 -70 280 -40 {lab=x1}
N 280 -40 280 -10 {lab=x1}
N 280 -40 440 -40 {lab=x1}
N 440 -100 440 -40 {lab=x1}
N 440 -40 440 20 {lab=x1}
N 480 -70 480 -40 {lab=low}
N 480 -40 480 -10 {lab=low}
N 480 -40 640 -40 {lab=low}
N 640 -40 640 160 {lab=low}
N 640 160 760 160 {lab=low}
N 800 -210 800 -190 {lab=d3}
N 800 -130 800 40 {lab=d2}
N 800 40 800 130 {lab=d2}
N 800 40 940 40 {lab=d2}
N 940 40 940 130 {lab=d2}
N 940 40 1040 40 {lab=d2}
N 1040 -20 1040 40 {lab=d2}
N 1040 40 1040 100 {lab=d2}
N 1080 10 1080 40 {lab=x}
N 1080 40 1080 70 {lab=x}
N 1080 40 1200 40 {lab=x}
N 1200 -20 1200 40 {lab=x}
N 1200 40 1200 100 {lab=x}
N 1240 10 1240 40 {lab=xb}
N 1240 40 1240 70 {lab=xb}
N 1240 40 1380 40 {lab=xb}
N 1380 -20 1380 40 {lab=xb}
N 1380 40 1380 100 {lab=xb}
N 1420 10 1420 40 {lab=por}
N 1420 40 1420 70 {lab=por}
N 1420 40 1640 40 {lab=por}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 420 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M1 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=d0}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -40 0 0 {name=l5 lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=M3 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 20 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M4 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 20 0 0 {name=M9 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 280 -100 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 280 50 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 280 20 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 -100 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 20 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -40 0 1 {name=l15 lab=low}
C {lab_pin.sym} 480 -130 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 480 -100 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 50 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 480 20 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -240 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -160 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -240 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 760 -160 0 0 {name=l44 lab=low}
C {lab_pin.sym} 800 -190 0 1 {name=l21 lab=d3}
C {lab_pin.sym} 800 -270 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 800 -240 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 800 -160 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 800 40 0 0 {name=l25 lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 800 160 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 160 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 940 190 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -20 0 0 {name=X1p W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=X1n W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 40 0 1 {name=l29 lab=x}
C {lab_pin.sym} 1080 -50 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1080 -20 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1080 130 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1080 100 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -20 0 0 {name=X2p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 100 0 0 {name=X2n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 40 0 1 {name=l34 lab=xb}
C {lab_pin.sym} 1240 -50 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1240 -20 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1240 130 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1240 100 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -20 0 0 {name=X3p W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=X3n W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -50 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1420 -20 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1420 130 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 280 -40 0 1 {name=l43 lab=x1}
C {ipin.sym} -400 -160 0 0 {name=p5 lab=run}
C {opin.sym} 1640 40 0 0 {name=p4 lab=por}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=lx901 lab=vdd}
C {lab_pin.sym} 760 600 0 0 {name=lx902 lab=run}
C {lab_pin.sym} 800 630 0 1 {name=lx903 lab=runb}
C {lab_pin.sym} 800 600 0 1 {name=lx904 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 760 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 730 0 1 {name=lx905 lab=runb}
C {lab_pin.sym} 760 760 0 0 {name=lx906 lab=run}
C {lab_pin.sym} 800 790 0 1 {name=lx907 lab=vss}
C {lab_pin.sym} 800 760 0 1 {name=lx908 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 680 0 0 {name=M22 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 650 0 1 {name=lx909 lab=d2}
C {lab_pin.sym} 1220 680 0 0 {name=lx910 lab=runb}
C {lab_pin.sym} 1260 710 0 1 {name=lx911 lab=vss}
C {lab_pin.sym} 1260 680 0 1 {name=lx912 lab=vss}
