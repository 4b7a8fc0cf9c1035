v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 60 0 0 {name=p4 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {diode of every mirror; 32 um2, since in weak inversion 1 mV of mismatch is 3 % of current} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 700 30 0 1 {name=l6 lab=pbias}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=vss}
T {with C1, filters what the host wiring couples onto the pin} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 0 130 0 1 {name=l8 lab=pbias}
C {lab_pin.sym} 0 190 0 1 {name=l9 lab=vdd}
T {holds the mirror gates to vdd during supply steps} 120 150 0 0 0.2 0.2 {}
