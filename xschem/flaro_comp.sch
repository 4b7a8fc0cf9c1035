v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The first stage has a diode on each side, so the conducting side always takes the whole tail current. The tail and the reference input then hold still while the other input decays.} -300 -560 0 0 0.25 0.25 {}
T {tail, two unit mirrors: 200 nA} 380 -340 0 0 0.2 0.2 {}
T {input pair in its own well, 10 um2 each: wide for headroom at 1.62 V} 230 -130 0 0 0.2 0.2 {}
T {diode loads, 8 um2: with M6 and M7 they set most of the offset} 230 50 0 0 0.2 0.2 {}
T {copies the inn current} -120 50 0 0 0.2 0.2 {}
T {mirror of the inn current to the output} -160 -250 0 0 0.2 0.2 {}
T {pulls out low with the inp current} 680 40 0 0 0.2 0.2 {}
T {pulls out high with the inn current} 680 -200 0 0 0.2 0.2 {}
T {holds out at vdd while run is low: with pbias at vdd the output stage carries only leakage and would leave the Schmitt trigger's input near mid-supply} 760 250 0 0 0.2 0.2 {}
N 340 -290 340 -240 {lab=tail}
N 220 -240 340 -240 {lab=tail}
N 340 -240 460 -240 {lab=tail}
N 220 -240 220 -210 {lab=tail}
N 460 -240 460 -210 {lab=tail}
N 220 -150 220 -60 {lab=n1}
N 220 -60 220 -30 {lab=n1}
N 180 -60 180 0 {lab=n1}
N 180 -60 220 -60 {lab=n1}
N 460 -150 460 -60 {lab=n2}
N 460 -60 460 -30 {lab=n2}
N 500 -60 500 0 {lab=n2}
N 460 -60 500 -60 {lab=n2}
N 80 0 180 0 {lab=n1}
N 40 -150 40 -120 {lab=n3}
N 40 -120 40 -30 {lab=n3}
N 80 -180 80 -120 {lab=n3}
N 40 -120 80 -120 {lab=n3}
N 500 0 620 0 {lab=n2}
N 660 -150 660 -90 {lab=out}
N 660 -90 660 -30 {lab=out}
N 660 -90 800 -90 {lab=out}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 320 -320 0 0 {name=M1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -320 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} 340 -350 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 340 -320 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 340 -240 0 0 {name=l22 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=M2 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -180 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 220 -180 0 1 {name=l5 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 480 -180 0 1 {name=M3 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -180 0 1 {name=l6 lab=inp}
C {lab_pin.sym} 460 -180 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 -60 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 460 -60 0 0 {name=l24 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 1 {name=M5 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 0 0 1 {name=M6 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 30 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 40 0 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 60 -180 0 1 {name=M8 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -210 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 40 -180 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 80 -180 0 1 {name=l16 lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M7 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -180 0 0 {name=M9 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l19 lab=n3}
C {lab_pin.sym} 660 -210 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 660 -180 0 1 {name=l21 lab=vdd}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=run}
C {opin.sym} 800 -90 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 640 260 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=lx901 lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=lx902 lab=run}
C {lab_pin.sym} 660 290 0 1 {name=lx903 lab=out}
C {lab_pin.sym} 660 260 0 1 {name=lx904 lab=vdd}
