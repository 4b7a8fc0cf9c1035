v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p3 lab=top1}
C {iopin.sym} -400 60 0 0 {name=p4 lab=top2}
C {ipin.sym} -400 80 0 0 {name=p5 lab=trim3}
C {ipin.sym} -400 100 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 120 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 140 0 0 {name=p8 lab=trim0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.83 L=1.83 MF=71 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=top1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
T {Cc1 fixed part: with switch junctions, a = 0.31 at code 1000} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 model=cap_mim_m3_1 W=1.83 L=1.83 MF=172 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 700 -30 0 1 {name=l3 lab=top2}
C {lab_pin.sym} 700 30 0 1 {name=l4 lab=vss}
T {Cc2 fixed part: sets one code to 0.42% of the whole pair} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C3 model=cap_mim_m3_1 W=1.83 L=1.83 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 0 130 0 1 {name=l5 lab=unit0}
C {lab_pin.sym} 0 190 0 1 {name=l6 lab=vss}
T {trim group of 1 unit} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l7 lab=unit0}
C {lab_pin.sym} 680 160 0 0 {name=l8 lab=trim0}
C {lab_pin.sym} 720 190 0 1 {name=l9 lab=top1}
C {lab_pin.sym} 720 160 0 1 {name=l10 lab=vss}
T {steers the group to Cc1; width follows the weight so that junctions scale with it} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=unit0}
C {lab_pin.sym} -20 320 0 0 {name=l12 lab=trimb0}
C {lab_pin.sym} 20 290 0 1 {name=l13 lab=top1}
C {lab_pin.sym} 20 320 0 1 {name=l14 lab=vdd}
T {passes vdd while Cc1 precharges} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l15 lab=unit0}
C {lab_pin.sym} 680 320 0 0 {name=l16 lab=trimb0}
C {lab_pin.sym} 720 350 0 1 {name=l17 lab=top2}
C {lab_pin.sym} 720 320 0 1 {name=l18 lab=vss}
T {steers the group to Cc2} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l19 lab=trimb0}
C {lab_pin.sym} -20 480 0 0 {name=l20 lab=trim0}
C {lab_pin.sym} 20 510 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l22 lab=vss}
T {trim inverter} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l23 lab=trimb0}
C {lab_pin.sym} 680 480 0 0 {name=l24 lab=trim0}
C {lab_pin.sym} 720 450 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 720 480 0 1 {name=l26 lab=vdd}
T {trim inverter} 820 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=C4 model=cap_mim_m3_1 W=1.83 L=1.83 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 0 610 0 1 {name=l27 lab=unit1}
C {lab_pin.sym} 0 670 0 1 {name=l28 lab=vss}
T {trim group of 2 units} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l29 lab=unit1}
C {lab_pin.sym} 680 640 0 0 {name=l30 lab=trim1}
C {lab_pin.sym} 720 670 0 1 {name=l31 lab=top1}
C {lab_pin.sym} 720 640 0 1 {name=l32 lab=vss}
T {steers the group to Cc1; width follows the weight so that junctions scale with it} 820 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l33 lab=unit1}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=trimb1}
C {lab_pin.sym} 20 770 0 1 {name=l35 lab=top1}
C {lab_pin.sym} 20 800 0 1 {name=l36 lab=vdd}
T {passes vdd while Cc1 precharges} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l37 lab=unit1}
C {lab_pin.sym} 680 800 0 0 {name=l38 lab=trimb1}
C {lab_pin.sym} 720 830 0 1 {name=l39 lab=top2}
C {lab_pin.sym} 720 800 0 1 {name=l40 lab=vss}
T {steers the group to Cc2} 820 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l41 lab=trimb1}
C {lab_pin.sym} -20 960 0 0 {name=l42 lab=trim1}
C {lab_pin.sym} 20 990 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l44 lab=vss}
T {trim inverter} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 960 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 990 0 1 {name=l45 lab=trimb1}
C {lab_pin.sym} 680 960 0 0 {name=l46 lab=trim1}
C {lab_pin.sym} 720 930 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 720 960 0 1 {name=l48 lab=vdd}
T {trim inverter} 820 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1120 0 0 {name=C5 model=cap_mim_m3_1 W=1.83 L=1.83 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 0 1090 0 1 {name=l49 lab=unit2}
C {lab_pin.sym} 0 1150 0 1 {name=l50 lab=vss}
T {trim group of 4 units} 120 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=M9 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1090 0 1 {name=l51 lab=unit2}
C {lab_pin.sym} 680 1120 0 0 {name=l52 lab=trim2}
C {lab_pin.sym} 720 1150 0 1 {name=l53 lab=top1}
C {lab_pin.sym} 720 1120 0 1 {name=l54 lab=vss}
T {steers the group to Cc1; width follows the weight so that junctions scale with it} 820 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M10 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l55 lab=unit2}
C {lab_pin.sym} -20 1280 0 0 {name=l56 lab=trimb2}
C {lab_pin.sym} 20 1250 0 1 {name=l57 lab=top1}
C {lab_pin.sym} 20 1280 0 1 {name=l58 lab=vdd}
T {passes vdd while Cc1 precharges} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1280 0 0 {name=M11 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1250 0 1 {name=l59 lab=unit2}
C {lab_pin.sym} 680 1280 0 0 {name=l60 lab=trimb2}
C {lab_pin.sym} 720 1310 0 1 {name=l61 lab=top2}
C {lab_pin.sym} 720 1280 0 1 {name=l62 lab=vss}
T {steers the group to Cc2} 820 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l63 lab=trimb2}
C {lab_pin.sym} -20 1440 0 0 {name=l64 lab=trim2}
C {lab_pin.sym} 20 1470 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l66 lab=vss}
T {trim inverter} 120 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1440 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l67 lab=trimb2}
C {lab_pin.sym} 680 1440 0 0 {name=l68 lab=trim2}
C {lab_pin.sym} 720 1410 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 720 1440 0 1 {name=l70 lab=vdd}
T {trim inverter} 820 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=C6 model=cap_mim_m3_1 W=1.83 L=1.83 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 0 1570 0 1 {name=l71 lab=unit3}
C {lab_pin.sym} 0 1630 0 1 {name=l72 lab=vss}
T {trim group of 8 units} 120 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=M13 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l73 lab=unit3}
C {lab_pin.sym} 680 1600 0 0 {name=l74 lab=trim3}
C {lab_pin.sym} 720 1630 0 1 {name=l75 lab=top1}
C {lab_pin.sym} 720 1600 0 1 {name=l76 lab=vss}
T {steers the group to Cc1; width follows the weight so that junctions scale with it} 820 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M14 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l77 lab=unit3}
C {lab_pin.sym} -20 1760 0 0 {name=l78 lab=trimb3}
C {lab_pin.sym} 20 1730 0 1 {name=l79 lab=top1}
C {lab_pin.sym} 20 1760 0 1 {name=l80 lab=vdd}
T {passes vdd while Cc1 precharges} 120 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1760 0 0 {name=M15 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l81 lab=unit3}
C {lab_pin.sym} 680 1760 0 0 {name=l82 lab=trimb3}
C {lab_pin.sym} 720 1790 0 1 {name=l83 lab=top2}
C {lab_pin.sym} 720 1760 0 1 {name=l84 lab=vss}
T {steers the group to Cc2} 820 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l85 lab=trimb3}
C {lab_pin.sym} -20 1920 0 0 {name=l86 lab=trim3}
C {lab_pin.sym} 20 1950 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l88 lab=vss}
T {trim inverter} 120 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1920 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1950 0 1 {name=l89 lab=trimb3}
C {lab_pin.sym} 680 1920 0 0 {name=l90 lab=trim3}
C {lab_pin.sym} 720 1890 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 720 1920 0 1 {name=l92 lab=vdd}
T {trim inverter} 820 1910 0 0 0.2 0.2 {}
