v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode of every mirror; 32 um2, since in weak inversion 1 mV of mismatch is 3 % of current} 120 -10 0 0 0.2 0.2 {}
T {with C1, filters what the host wiring couples onto the pin} 820 -10 0 0 0.2 0.2 {}
T {holds the mirror gates to vdd during supply steps} 120 150 0 0 0.2 0.2 {}
T {series switch at ibias, open while run is low so that the host's sink draws nothing through the IP; L = 1 um for little leakage with the full supply across it, and 100 nA drops only millivolts} 120 460 0 0 0.2 0.2 {}
T {inverter for the switch's PMOS; L = 0.5 um for leakage} 820 460 0 0 0.2 0.2 {}
T {pulls pbias to vdd while run is low, which turns off every mirror; L = 2 um, as its leakage while running adds to the diode's current} 120 710 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p3 lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=diode}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=diode}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l5 lab=diode}
C {lab_pin.sym} 700 30 0 1 {name=l6 lab=pbias}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 0 130 0 1 {name=l8 lab=pbias}
C {lab_pin.sym} 0 190 0 1 {name=l9 lab=vdd}
C {ipin.sym} -400 60 0 0 {name=p4 lab=run}
C {opin.sym} -400 80 0 0 {name=p5 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lx901 lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=lx902 lab=run}
C {lab_pin.sym} 20 430 0 1 {name=lx903 lab=diode}
C {lab_pin.sym} 20 400 0 1 {name=lx904 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=M3 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=lx905 lab=ibias}
C {lab_pin.sym} -20 560 0 0 {name=lx906 lab=runb}
C {lab_pin.sym} 20 590 0 1 {name=lx907 lab=diode}
C {lab_pin.sym} 20 560 0 1 {name=lx908 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=lx909 lab=vdd}
C {lab_pin.sym} 680 400 0 0 {name=lx910 lab=run}
C {lab_pin.sym} 720 430 0 1 {name=lx911 lab=runb}
C {lab_pin.sym} 720 400 0 1 {name=lx912 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=lx913 lab=runb}
C {lab_pin.sym} 680 560 0 0 {name=lx914 lab=run}
C {lab_pin.sym} 720 590 0 1 {name=lx915 lab=vss}
C {lab_pin.sym} 720 560 0 1 {name=lx916 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M6 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=lx917 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=lx918 lab=run}
C {lab_pin.sym} 20 750 0 1 {name=lx919 lab=pbias}
C {lab_pin.sym} 20 720 0 1 {name=lx920 lab=vdd}
