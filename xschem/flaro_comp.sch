v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 60 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 100 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail, two unit mirrors: 200 nA; the delay falls as the square root of this current} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M2 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=tail}
T {input pair in its own well; wide for headroom and gm in weak inversion} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M3 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=o1}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=tail}
T {input pair, output side} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 680 160 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 720 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 160 0 1 {name=l16 lab=vss}
T {mirror load, 8 um2: it sets most of the offset} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M5 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=o1}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=vss}
T {mirror load} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=M6 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l21 lab=out}
C {lab_pin.sym} 680 320 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 720 350 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 320 0 1 {name=l24 lab=vss}
T {second stage, twice M5 so that it balances the 200 nA load at the input balance} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M7 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l25 lab=out}
C {lab_pin.sym} -20 480 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 20 450 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l28 lab=vdd}
T {second-stage load, two unit mirrors: 200 nA} 120 470 0 0 0.2 0.2 {}
