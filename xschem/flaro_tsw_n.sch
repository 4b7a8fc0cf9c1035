v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p3 lab=a}
C {iopin.sym} -400 60 0 0 {name=p4 lab=b}
C {ipin.sym} -400 80 0 0 {name=p5 lab=on}
C {ipin.sym} -400 120 0 0 {name=p6 lab=vlk}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {outer device, takes the full voltage when off} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=on}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {inner device, zero bias when off} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 680 160 0 0 {name=l14 lab=on}
C {lab_pin.sym} 720 130 0 1 {name=l15 lab=vlk}
C {lab_pin.sym} 720 160 0 1 {name=l16 lab=vdd}
T {ties the middle node to vlk while off; the only tie, because an NMOS tie on onb joined vlk to the far side while the switch opened} 820 150 0 0 0.2 0.2 {}
