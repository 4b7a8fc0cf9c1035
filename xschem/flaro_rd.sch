v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=a}
C {iopin.sym} 1860 0 0 0 {name=p2 lab=b}
C {iopin.sym} -100 120 0 1 {name=p3 lab=vss}
N -100 0 -30 0 {lab=a}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 3 0 {name=R1 L=712 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 20 1 0 {name=l1 lab=vss}
T {one of eight equal segments, sixteen strips of the 0.35 um device: 5.6 Mohm in all, body capacitance spread along it} -30 -90 0 0 0.2 0.2 {}
N 30 0 170 0 {lab=r1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 3 0 {name=R2 L=712 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 20 1 0 {name=l2 lab=vss}
T {one of eight equal segments, sixteen strips of the 0.35 um device: 5.6 Mohm in all, body capacitance spread along it} 170 -90 0 0 0.2 0.2 {}
N 230 0 370 0 {lab=r2}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 3 0 {name=R3 L=712 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 20 1 0 {name=l3 lab=vss}
T {one of eight equal segments, sixteen strips of the 0.35 um device: 5.6 Mohm in all, body capacitance spread along it} 370 -90 0 0 0.2 0.2 {}
N 430 0 570 0 {lab=r3}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 3 0 {name=R4 L=712 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 20 1 0 {name=l4 lab=vss}
T {one of eight equal segments, sixteen strips of the 0.35 um device: 5.6 Mohm in all, body capacitance spread along it} 570 -90 0 0 0.2 0.2 {}
N 630 0 770 0 {lab=r4}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 3 0 {name=R5 L=712 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 20 1 0 {name=l5 lab=vss}
T {one of eight equal segments, sixteen strips of the 0.35 um device: 5.6 Mohm in all, body capacitance spread along it} 770 -90 0 0 0.2 0.2 {}
N 830 0 970 0 {lab=r5}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 3 0 {name=R6 L=712 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 20 1 0 {name=l6 lab=vss}
T {one of eight equal segments, sixteen strips of the 0.35 um device: 5.6 Mohm in all, body capacitance spread along it} 970 -90 0 0 0.2 0.2 {}
N 1030 0 1170 0 {lab=r6}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 3 0 {name=R7 L=712 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 20 1 0 {name=l7 lab=vss}
T {one of eight equal segments, sixteen strips of the 0.35 um device: 5.6 Mohm in all, body capacitance spread along it} 1170 -90 0 0 0.2 0.2 {}
N 1230 0 1370 0 {lab=r7}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 3 0 {name=R8 L=712 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 20 1 0 {name=l8 lab=vss}
T {one of eight equal segments, sixteen strips of the 0.35 um device: 5.6 Mohm in all, body capacitance spread along it} 1370 -90 0 0 0.2 0.2 {}
N 1430 0 1570 0 {lab=r8}
C {sky130_fd_pr/res_generic_po.sym} 1600 0 3 0 {name=R9 W=0.33 L=100 model=res_generic_po spiceprefix=X mult=1}
T {fine adjustment of Rd} 1570 -90 0 0 0.2 0.2 {}
N 1630 0 1860 0 {lab=b}
