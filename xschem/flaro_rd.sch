v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed part: thirteen segments of eight 34.6 um strips of the 0.35 um device, as long as fourteen coarse units; one device a segment spreads its body capacitance along it} -30 -120 0 0 0.2 0.2 {}
T {fine adjustment of Rd} 2570 -90 0 0 0.2 0.2 {}
T {coarse section, parts of 8, 4, 2 and 1 units of eight 32.13 um strips falling toward the release switch: a closed switch then sits at most at a third of the supply at the start of a decay} 2770 -160 0 0 0.2 0.2 {}
T {bypass switches, all 1/0.15 um: 2.6 kohm at 0.31 and 4.1 kohm at 0.35 of 1.62 V, ss and -40 C, against 256 kohm a unit} 3300 380 0 0 0.2 0.2 {}
N -100 0 -30 0 {lab=a}
N 30 0 170 0 {lab=f1}
N 230 0 370 0 {lab=f2}
N 430 0 570 0 {lab=f3}
N 630 0 770 0 {lab=f4}
N 830 0 970 0 {lab=f5}
N 1030 0 1170 0 {lab=f6}
N 1230 0 1370 0 {lab=f7}
N 1430 0 1570 0 {lab=f8}
N 1630 0 1770 0 {lab=f9}
N 1830 0 1970 0 {lab=f10}
N 2030 0 2170 0 {lab=f11}
N 2230 0 2370 0 {lab=f12}
N 2430 0 2570 0 {lab=f13}
N 2630 0 2770 0 {lab=n8}
N 2830 0 2970 0 {lab=p8a}
N 3030 0 3170 0 {lab=p8b}
N 3230 0 3370 0 {lab=p8c}
N 3430 0 3570 0 {lab=p8d}
N 3630 0 3770 0 {lab=p8e}
N 3830 0 3970 0 {lab=p8f}
N 4030 0 4170 0 {lab=p8g}
N 4230 0 4370 0 {lab=n4}
N 4430 0 4570 0 {lab=p4a}
N 4630 0 4770 0 {lab=p4b}
N 4830 0 4970 0 {lab=p4c}
N 5030 0 5170 0 {lab=n2}
N 5230 0 5370 0 {lab=p2a}
N 5430 0 5570 0 {lab=n1}
N 5630 0 5900 0 {lab=b}
C {iopin.sym} -100 0 0 1 {name=p1 lab=a}
C {iopin.sym} 5900 0 0 0 {name=p2 lab=b}
C {iopin.sym} -100 120 0 1 {name=p3 lab=vss}
C {ipin.sym} 3200 300 0 0 {name=p4 lab=ctrim3}
C {ipin.sym} 4400 300 0 0 {name=p5 lab=ctrim2}
C {ipin.sym} 5000 300 0 0 {name=p6 lab=ctrim1}
C {ipin.sym} 5400 300 0 0 {name=p7 lab=ctrim0}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 3 0 {name=R1 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 20 1 0 {name=l1 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 3 0 {name=R2 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 20 1 0 {name=l2 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 3 0 {name=R3 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 20 1 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 3 0 {name=R4 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 20 1 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 3 0 {name=R5 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 20 1 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 3 0 {name=R6 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 20 1 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 3 0 {name=R7 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 20 1 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 3 0 {name=R8 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 20 1 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 3 0 {name=R9 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 20 1 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 3 0 {name=R10 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 20 1 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 3 0 {name=R11 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 20 1 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 0 3 0 {name=R12 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 20 1 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 0 3 0 {name=R13 L=276.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 20 1 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 2600 0 3 0 {name=R14 W=0.33 L=100 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2770 0 0 1 {name=l51 lab=n8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 0 3 0 {name=R15 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 20 1 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 0 3 0 {name=R16 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 20 1 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 0 3 0 {name=R17 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 20 1 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 0 3 0 {name=R18 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3400 20 1 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 0 3 0 {name=R19 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 20 1 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 0 3 0 {name=R20 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 20 1 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 0 3 0 {name=R21 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 20 1 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4200 0 3 0 {name=R22 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4200 20 1 0 {name=l22 lab=vss}
C {lab_pin.sym} 4370 0 0 1 {name=l52 lab=n4}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 0 3 0 {name=R23 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4400 20 1 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 0 3 0 {name=R24 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4600 20 1 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4800 0 3 0 {name=R25 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4800 20 1 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 0 3 0 {name=R26 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5000 20 1 0 {name=l26 lab=vss}
C {lab_pin.sym} 5170 0 0 1 {name=l53 lab=n2}
C {sky130_fd_pr/res_high_po_0p35.sym} 5200 0 3 0 {name=R27 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5200 20 1 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5400 0 3 0 {name=R28 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 20 1 0 {name=l28 lab=vss}
C {lab_pin.sym} 5570 0 0 1 {name=l54 lab=n1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 0 3 0 {name=R29 L=257.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 20 1 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 300 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 270 0 1 {name=l31 lab=n8}
C {lab_pin.sym} 3280 300 0 0 {name=l32 lab=ctrim3}
C {lab_pin.sym} 3320 330 0 1 {name=l33 lab=n4}
C {lab_pin.sym} 3320 300 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 300 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 270 0 1 {name=l35 lab=n4}
C {lab_pin.sym} 4480 300 0 0 {name=l36 lab=ctrim2}
C {lab_pin.sym} 4520 330 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 4520 300 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5100 300 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 270 0 1 {name=l39 lab=n2}
C {lab_pin.sym} 5080 300 0 0 {name=l40 lab=ctrim1}
C {lab_pin.sym} 5120 330 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 5120 300 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5500 300 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 270 0 1 {name=l43 lab=n1}
C {lab_pin.sym} 5480 300 0 0 {name=l44 lab=ctrim0}
C {lab_pin.sym} 5520 330 0 1 {name=l45 lab=b}
C {lab_pin.sym} 5520 300 0 1 {name=l46 lab=vss}
