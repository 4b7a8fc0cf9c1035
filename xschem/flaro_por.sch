v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=pbias}
C {opin.sym} -400 60 0 0 {name=p4 lab=por}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=d0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {detector source, about 40 nA} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=d0}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vdd}
T {detector source} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M3 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l9 lab=d1}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=vss}
T {sinks more than the source once vdd passes two thresholds} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M4 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 680 160 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 720 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 160 0 1 {name=l16 lab=vss}
T {second threshold of the detector} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=d2}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=s1}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=vss}
T {holds the release ramp while vdd is low; its source on s1 turns it off once the detector pulls d1 down to s1} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 350 0 1 {name=l21 lab=d3}
C {lab_pin.sym} 680 320 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 720 290 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 320 0 1 {name=l24 lab=vdd}
T {release ramp source, about 40 nA} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l25 lab=d2}
C {lab_pin.sym} -20 480 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 20 450 0 1 {name=l27 lab=d3}
C {lab_pin.sym} 20 480 0 1 {name=l28 lab=vdd}
T {release ramp source} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 480 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 700 450 0 1 {name=l29 lab=d2}
C {lab_pin.sym} 700 510 0 1 {name=l30 lab=vss}
T {about 4 us from the threshold to release} 820 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=X1n W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l31 lab=x}
C {lab_pin.sym} -20 640 0 0 {name=l32 lab=d2}
C {lab_pin.sym} 20 670 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l34 lab=vss}
T {long: the ramp is slow} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=X1p W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l35 lab=x}
C {lab_pin.sym} 680 640 0 0 {name=l36 lab=d2}
C {lab_pin.sym} 720 610 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 720 640 0 1 {name=l38 lab=vdd}
T {long: the ramp is slow} 820 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=X2n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l39 lab=xb}
C {lab_pin.sym} -20 800 0 0 {name=l40 lab=x}
C {lab_pin.sym} 20 830 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l42 lab=vss}
T {inverter} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=X2p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l43 lab=xb}
C {lab_pin.sym} 680 800 0 0 {name=l44 lab=x}
C {lab_pin.sym} 720 770 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 720 800 0 1 {name=l46 lab=vdd}
T {inverter} 820 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=X3n W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l47 lab=por}
C {lab_pin.sym} -20 960 0 0 {name=l48 lab=xb}
C {lab_pin.sym} 20 990 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l50 lab=vss}
T {drives the toggle and its delay line} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 960 0 0 {name=X3p W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 990 0 1 {name=l51 lab=por}
C {lab_pin.sym} 680 960 0 0 {name=l52 lab=xb}
C {lab_pin.sym} 720 930 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 720 960 0 1 {name=l54 lab=vdd}
T {drives the toggle and its delay line} 820 950 0 0 0.2 0.2 {}
