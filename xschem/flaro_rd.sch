v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {iopin.sym} -400 20 0 0 {name=p2 lab=b}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=694 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=r1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {one of eight equal segments, 0.35 um: 5.4 Mohm in all with the body capacitance spread} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R2 W=0.35 L=694 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l4 lab=r1}
C {lab_pin.sym} 700 30 0 1 {name=l5 lab=r2}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=vss}
T {one of eight equal segments, 0.35 um: 5.4 Mohm in all with the body capacitance spread} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R3 W=0.35 L=694 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 1 {name=l7 lab=r2}
C {lab_pin.sym} 0 190 0 1 {name=l8 lab=r3}
C {lab_pin.sym} -20 160 0 0 {name=l9 lab=vss}
T {one of eight equal segments, 0.35 um: 5.4 Mohm in all with the body capacitance spread} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=R4 W=0.35 L=694 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 130 0 1 {name=l10 lab=r3}
C {lab_pin.sym} 700 190 0 1 {name=l11 lab=r4}
C {lab_pin.sym} 680 160 0 0 {name=l12 lab=vss}
T {one of eight equal segments, 0.35 um: 5.4 Mohm in all with the body capacitance spread} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R5 W=0.35 L=694 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 1 {name=l13 lab=r4}
C {lab_pin.sym} 0 350 0 1 {name=l14 lab=r5}
C {lab_pin.sym} -20 320 0 0 {name=l15 lab=vss}
T {one of eight equal segments, 0.35 um: 5.4 Mohm in all with the body capacitance spread} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=R6 W=0.35 L=694 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 290 0 1 {name=l16 lab=r5}
C {lab_pin.sym} 700 350 0 1 {name=l17 lab=r6}
C {lab_pin.sym} 680 320 0 0 {name=l18 lab=vss}
T {one of eight equal segments, 0.35 um: 5.4 Mohm in all with the body capacitance spread} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R7 W=0.35 L=694 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l19 lab=r6}
C {lab_pin.sym} 0 510 0 1 {name=l20 lab=r7}
C {lab_pin.sym} -20 480 0 0 {name=l21 lab=vss}
T {one of eight equal segments, 0.35 um: 5.4 Mohm in all with the body capacitance spread} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 480 0 0 {name=R8 W=0.35 L=694 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 450 0 1 {name=l22 lab=r7}
C {lab_pin.sym} 700 510 0 1 {name=l23 lab=r8}
C {lab_pin.sym} 680 480 0 0 {name=l24 lab=vss}
T {one of eight equal segments, 0.35 um: 5.4 Mohm in all with the body capacitance spread} 820 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 640 0 0 {name=R9 W=0.33 L=100 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 1 {name=l25 lab=r8}
C {lab_pin.sym} 0 670 0 1 {name=l26 lab=b}
T {fine adjustment of Rd} 120 630 0 0 0.2 0.2 {}
