v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=in}
C {opin.sym} -400 60 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {long to limit crowbar current on the slow comparator edge} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=p1}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vdd}
T {stacked pull-up} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 190 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=vss}
T {stacked pull-down} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 680 160 0 0 {name=l14 lab=in}
C {lab_pin.sym} 720 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 160 0 1 {name=l16 lab=vss}
T {long to limit crowbar current} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=out}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=p1}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=vdd}
T {feedback: raises the falling threshold} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 320 0 0 {name=l22 lab=out}
C {lab_pin.sym} 720 350 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 720 320 0 1 {name=l24 lab=vss}
T {feedback: raises the rising threshold} 820 310 0 0 0.2 0.2 {}
