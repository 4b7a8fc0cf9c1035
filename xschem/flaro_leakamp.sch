v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 460 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 150 0 0 {name=p3 lab=in}
C {ipin.sym} -100 200 0 0 {name=p4 lab=fb}
C {ipin.sym} -100 -300 0 0 {name=p5 lab=pbias}
C {opin.sym} 860 220 0 0 {name=p6 lab=out}
C {lab_pin.sym} -100 -400 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -100 460 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail: four unit devices of the bias mirror in series give 25 nA} 460 -160 0 0 0.2 0.2 {}
N -100 -300 340 -300 {lab=pbias}
N 340 -300 380 -300 {lab=pbias}
N 340 -300 340 0 {lab=pbias}
N 340 -200 380 -200 {lab=pbias}
N 340 -100 380 -100 {lab=pbias}
N 340 0 380 0 {lab=pbias}
N 420 -400 420 -330 {lab=vdd}
N 420 -270 420 -230 {lab=t1}
N 420 -170 420 -130 {lab=t2}
N 420 -70 420 -30 {lab=t3}
N 420 30 420 80 {lab=tail}
C {lab_pin.sym} 420 -400 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -250 0 1 {name=l13 lab=t1}
C {lab_pin.sym} 420 -150 0 1 {name=l14 lab=t2}
C {lab_pin.sym} 420 -50 0 1 {name=l15 lab=t3}
C {lab_pin.sym} 420 80 0 1 {name=l16 lab=tail}
C {lab_pin.sym} 300 240 0 1 {name=l17 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 280 150 0 0 {name=M5 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 150 0 0 {name=M6 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input pair in its own well, 8 um2 each: its gate loads the reference node, so it stays small} 580 110 0 0 0.2 0.2 {}
N 300 80 540 80 {lab=tail}
N 300 80 300 120 {lab=tail}
N 540 80 540 120 {lab=tail}
N -100 150 260 150 {lab=in}
N -100 200 180 200 {lab=fb}
N 180 200 180 100 {lab=fb}
N 180 100 480 100 {lab=fb}
N 480 100 480 150 {lab=fb}
N 480 150 500 150 {lab=fb}
C {lab_pin.sym} 300 150 0 1 {name=l8 lab=tail}
C {lab_pin.sym} 540 150 0 1 {name=l9 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 280 300 0 0 {name=M7 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M8 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror load: in weak inversion its threshold mismatch counts in full, so 64 um2 each} 580 320 0 0 0.2 0.2 {}
N 300 180 300 270 {lab=n1}
N 540 180 540 270 {lab=out}
N 240 240 300 240 {lab=n1}
N 300 240 480 240 {lab=n1}
N 240 240 240 300 {lab=n1}
N 240 300 260 300 {lab=n1}
N 480 240 480 300 {lab=n1}
N 480 300 500 300 {lab=n1}
N 300 330 300 420 {lab=vss}
N 540 330 540 420 {lab=vss}
N 300 420 760 420 {lab=vss}
C {lab_pin.sym} 300 300 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 300 420 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 300 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
T {dominant pole, 11 um for 64 degrees or more of phase margin with the large mirror's pole} 800 360 0 0 0.2 0.2 {}
N 540 220 760 220 {lab=out}
N 760 220 760 270 {lab=out}
N 760 220 860 220 {lab=out}
N 760 330 760 420 {lab=vss}
