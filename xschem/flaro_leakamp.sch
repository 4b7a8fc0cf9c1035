v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=in}
C {ipin.sym} -400 60 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 100 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=t1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail, four unit devices in series: 25 nA} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=t2}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=t1}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vdd}
T {tail} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=t3}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=t2}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=vdd}
T {tail} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 680 160 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 720 130 0 1 {name=l15 lab=t3}
C {lab_pin.sym} 720 160 0 1 {name=l16 lab=vdd}
T {tail} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M5 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=n1}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=in}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=tail}
T {input pair in its own well, 4 um2 each for about 2 mV of offset} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=M6 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 350 0 1 {name=l21 lab=out}
C {lab_pin.sym} 680 320 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 720 290 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 720 320 0 1 {name=l24 lab=tail}
T {input pair, feedback side} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M7 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l25 lab=n1}
C {lab_pin.sym} -20 480 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 20 510 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l28 lab=vss}
T {mirror load} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=M8 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l29 lab=out}
C {lab_pin.sym} 680 480 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 720 510 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 480 0 1 {name=l32 lab=vss}
T {mirror load} 820 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 0 610 0 1 {name=l33 lab=out}
C {lab_pin.sym} 0 670 0 1 {name=l34 lab=vss}
T {dominant pole, keeps the mirror pole above unity gain} 120 630 0 0 0.2 0.2 {}
