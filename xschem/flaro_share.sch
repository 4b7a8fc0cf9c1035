v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every trim unit sits on top1. Its bottom plate is at vdd during precharge if the unit counts to Cc2, and at vss otherwise; all bottom plates fall to vss in the reference phase. No switch junction moves with the code.} -600 -520 0 0 0.25 0.25 {}
T {bottom-plate NOR of trim0 and phx, minimum size: it drives one unit} -300 130 0 0 0.2 0.2 {}
T {group of 1 unit} 60 -110 0 0 0.2 0.2 {}
T {bottom-plate NOR of trim1 and phx; 16 fF of load needs no more} 200 130 0 0 0.2 0.2 {}
T {group of 2 units} 560 -110 0 0 0.2 0.2 {}
T {bottom-plate NOR of trim2 and phx} 700 130 0 0 0.2 0.2 {}
T {group of 4 units} 1060 -110 0 0 0.2 0.2 {}
T {bottom-plate NOR of trim3 and phx; 8 units settle in about 2 ns} 1200 130 0 0 0.2 0.2 {}
T {group of 8 units} 1560 -110 0 0 0.2 0.2 {}
T {Cc1 fixed part: with Cc2 sets the step, largest 1.21% at slow_cold on the drawn core} 1820 -110 0 0 0.2 0.2 {}
T {Cc2 fixed part: a = 0.33 at code 1000 on the drawn core, Vref low enough for the comparator at code 1111} 2220 -110 0 0 0.2 0.2 {}
N -180 -170 -180 -130 {lab=stack0}
N -180 -70 -180 0 {lab=bottom0}
N -220 0 -180 0 {lab=bottom0}
N -180 0 -80 0 {lab=bottom0}
N -80 0 40 0 {lab=bottom0}
N -220 0 -220 30 {lab=bottom0}
N -80 0 -80 30 {lab=bottom0}
N 40 -70 40 0 {lab=bottom0}
N 40 -300 40 -130 {lab=top1}
N -280 -200 -220 -200 {lab=trim0}
N -280 -200 -280 60 {lab=trim0}
N -280 60 -260 60 {lab=trim0}
N 320 -170 320 -130 {lab=stack1}
N 320 -70 320 0 {lab=bottom1}
N 280 0 320 0 {lab=bottom1}
N 320 0 420 0 {lab=bottom1}
N 420 0 540 0 {lab=bottom1}
N 280 0 280 30 {lab=bottom1}
N 420 0 420 30 {lab=bottom1}
N 540 -70 540 0 {lab=bottom1}
N 540 -300 540 -130 {lab=top1}
N 40 -300 540 -300 {lab=top1}
N 220 -200 280 -200 {lab=trim1}
N 220 -200 220 60 {lab=trim1}
N 220 60 240 60 {lab=trim1}
N 820 -170 820 -130 {lab=stack2}
N 820 -70 820 0 {lab=bottom2}
N 780 0 820 0 {lab=bottom2}
N 820 0 920 0 {lab=bottom2}
N 920 0 1040 0 {lab=bottom2}
N 780 0 780 30 {lab=bottom2}
N 920 0 920 30 {lab=bottom2}
N 1040 -70 1040 0 {lab=bottom2}
N 1040 -300 1040 -130 {lab=top1}
N 540 -300 1040 -300 {lab=top1}
N 720 -200 780 -200 {lab=trim2}
N 720 -200 720 60 {lab=trim2}
N 720 60 740 60 {lab=trim2}
N 1320 -170 1320 -130 {lab=stack3}
N 1320 -70 1320 0 {lab=bottom3}
N 1280 0 1320 0 {lab=bottom3}
N 1320 0 1420 0 {lab=bottom3}
N 1420 0 1540 0 {lab=bottom3}
N 1280 0 1280 30 {lab=bottom3}
N 1420 0 1420 30 {lab=bottom3}
N 1540 -70 1540 0 {lab=bottom3}
N 1540 -300 1540 -130 {lab=top1}
N 1040 -300 1540 -300 {lab=top1}
N 1220 -200 1280 -200 {lab=trim3}
N 1220 -200 1220 60 {lab=trim3}
N 1220 60 1240 60 {lab=trim3}
N 1800 -300 1800 -130 {lab=top1}
N 1540 -300 1800 -300 {lab=top1}
N 1800 -300 2000 -300 {lab=top1}
N 2200 -380 2200 -130 {lab=top2}
N 2200 -380 2400 -380 {lab=top2}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p2 lab=vss}
C {iopin.sym} 2000 -300 0 0 {name=p3 lab=top1}
C {iopin.sym} 2400 -380 0 0 {name=p4 lab=top2}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=phx}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=trim3}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=trim2}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=trim1}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=trim0}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 60 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 60 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -100 0 0 {name=C3 model=cap_mim_m3_1 W=1.83 L=1.83 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} -280 -200 0 0 {name=l1 lab=trim0}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=phx}
C {lab_pin.sym} -120 60 0 0 {name=l3 lab=phx}
C {lab_pin.sym} -180 -230 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -180 -200 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -180 -100 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -220 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -220 60 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -80 90 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -80 60 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -100 0 0 {name=C4 model=cap_mim_m3_1 W=1.83 L=1.83 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 220 -200 0 0 {name=l11 lab=trim1}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=phx}
C {lab_pin.sym} 380 60 0 0 {name=l13 lab=phx}
C {lab_pin.sym} 320 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 280 90 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 280 60 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 420 90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 60 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -100 0 0 {name=C5 model=cap_mim_m3_1 W=1.83 L=1.83 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 720 -200 0 0 {name=l21 lab=trim2}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=phx}
C {lab_pin.sym} 880 60 0 0 {name=l23 lab=phx}
C {lab_pin.sym} 820 -230 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 820 -200 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 820 -100 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 780 90 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 780 60 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 920 90 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 920 60 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 60 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -100 0 0 {name=C6 model=cap_mim_m3_1 W=1.83 L=1.83 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 1220 -200 0 0 {name=l31 lab=trim3}
C {lab_pin.sym} 1280 -100 0 0 {name=l32 lab=phx}
C {lab_pin.sym} 1380 60 0 0 {name=l33 lab=phx}
C {lab_pin.sym} 1320 -230 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1320 -200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1320 -100 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1280 90 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1280 60 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1420 90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 60 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=C1 model=cap_mim_m3_1 W=1.83 L=1.83 MF=56 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 1800 -70 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -100 0 0 {name=C2 model=cap_mim_m3_1 W=1.83 L=1.83 MF=133 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 2200 -70 0 1 {name=l42 lab=vss}
