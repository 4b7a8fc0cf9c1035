v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode, first of four 8/20 um in series (M1, M84, M85, M2): the stack stays out of weak inversion inside the ss bins, and its area sets most of tx's match} -1160 -640 0 0 0.2 0.2 {}
T {reference diode, last of the stack} -1160 -410 0 0 0.2 0.2 {}
T {eight times the unit: in weak inversion it leaves n VT ln 8, about 68 mV, across the resistor} -1160 -290 0 0 0.2 0.2 {}
T {sets the reference current to about 63 nA at 27 C, rising with temperature: fourteen fixed units of 51.2 um and seven of the coarse section at coarse code 1000} -2560 -620 0 0 0.2 0.2 {}
T {coarse section at the source end, in the proportions of Rd's: parts of 8, 4, 2 and 1 units} -2560 -300 0 0 0.2 0.2 {}
T {bypass switches as in Rd; within 70 mV of vss they are far below 2 % of a unit} -1840 -440 0 0 0.2 0.2 {}
T {mirror of the reference diode: two 4/20 um in series, the stack's width over length on a quarter of its area; its match enters tx only through the PTAT voltage, and with four 8/20 um the pg node's load held the first full period at slow_cold late} -640 -620 0 0 0.2 0.2 {}
T {unit diode of the pair: 10/5 um, weak inversion at the reference current; a larger pair couples n1 to the PTAT node and slowed the start-up at slow_cold by 20 us} -640 -240 0 0 0.2 0.2 {}
T {start-up pull-up, three narrow devices in series: about 8 nA} -360 -620 0 0 0.2 0.2 {}
T {turns the start-up off once the reference runs: twice the unit's width over length} -360 -140 0 0 0.2 0.2 {}
T {start-up: pulls the PMOS gates down into the resistor while st is high; its current raises the wide device's share of the pair, so it can only push the reference above its operating point, never hold it below (into n1 it held a 31 mV state at ss and -40 C)} -200 -460 0 0 0.2 0.2 {}
T {charge current Ix, about ten times the reference: as long as the stack's devices, so that little of tx's spread is its own, and as wide as tx's share needs} 60 -580 0 0 0.2 0.2 {}
T {passes Ix only while in and out differ} 60 -440 0 0 0.2 0.2 {}
T {clears Cx once out has followed in} -160 -230 0 0 0.2 0.2 {}
T {Cx fixed part: with the detector gate and the 8-unit capacitor, tx follows the code a little less than ln(1/a), which keeps slow_cold's steps inside their row} 60 -100 0 0 0.2 0.2 {}
T {takes back the charge that ix brings from vdd at each start: eight units split tx's supply change between slow_cold and fast_hot} 60 -70 0 0 0.2 0.2 {}
T {trim group of 2 units, joined to Cx while its bit is low; the switch width follows the weight} 300 10 0 0 0.2 0.2 {}
T {trim group of 4 units} 450 40 0 0 0.2 0.2 {}
T {trim group of 8 units} 600 70 0 0 0.2 0.2 {}
T {trim group of 16 units; an idle group is held at vss} 750 100 0 0 0.2 0.2 {}
T {threshold detector: wide, so that its gate-source voltage falls with temperature; 40 um2 for offset} 880 -290 0 0 0.2 0.2 {}
T {detector load from the host bias: it sets the trip point only through a logarithm, and its slow recovery of det holds the latch open until out has settled} 880 -640 0 0 0.2 0.2 {}
T {long: small crowbar current while det falls} 1150 -640 0 0 0.2 0.2 {}
T {latch enable, both senses} 1260 -580 0 0 0.2 0.2 {}
T {latch: passes in while the detector has tripped} 1400 -620 0 0 0.2 0.2 {}
T {keeper: holds out while the detector is idle} 1560 -620 0 0 0.2 0.2 {}
T {output driver for the toggle input} 1700 -480 0 0 0.2 0.2 {}
T {complement of in for the comparison} 1280 -40 0 0 0.2 0.2 {}
T {buffer: the TG output alone cannot drive the capacitor on xb without kicking out} 1800 -40 0 0 0.2 0.2 {}
T {trim inverter} -1120 20 0 0 0.2 0.2 {}
T {trim inverter} -1120 270 0 0 0.2 0.2 {}
T {trim inverter} -1120 520 0 0 0.2 0.2 {}
T {trim inverter} -1120 770 0 0 0.2 0.2 {}
T {six units on each latch node hold it through the comparator edge; two were not enough at 85 C} 1400 -10 0 0 0.2 0.2 {}
T {static comparison of in and out: eq is high while they agree; gates only, so it never loads the latch} 1560 -80 0 0 0.2 0.2 {}
T {mirror, lower half} -555 -392 0 0 0.15 0.15 {}
T {start-up pull-up} -355 -392 0 0 0.15 0.15 {}
T {start-up pull-up} -355 -292 0 0 0.15 0.15 {}
T {long, as its PMOS} 1215 -352 0 0 0.15 0.15 {}
T {minimum: logic} 1345 -352 0 0 0.15 0.15 {}
T {enable, minimum} 1495 -392 0 0 0.15 0.15 {}
T {enable, minimum} 1495 -272 0 0 0.15 0.15 {}
T {data, minimum} 1495 -172 0 0 0.15 0.15 {}
T {keeper enable} 1645 -392 0 0 0.15 0.15 {}
T {keeper enable} 1645 -272 0 0 0.15 0.15 {}
T {keeper data} 1645 -172 0 0 0.15 0.15 {}
T {driver pull-down} 1765 -272 0 0 0.15 0.15 {}
T {minimum: logic} 1495 168 0 0 0.15 0.15 {}
T {minimum: logic} 1895 168 0 0 0.15 0.15 {}
T {half the PMOS width} 2015 168 0 0 0.15 0.15 {}
T {drives xb with its 8-unit capacitor} 2015 48 0 0 0.15 0.15 {}
T {trim inverter} -1155 168 0 0 0.15 0.15 {}
T {trim inverter} -1155 418 0 0 0.15 0.15 {}
T {trim inverter} -1155 668 0 0 0.15 0.15 {}
T {trim inverter} -1155 918 0 0 0.15 0.15 {}
T {holds an idle group at vss} 425 -52 0 0 0.15 0.15 {}
T {holds an idle group at vss} 575 -52 0 0 0.15 0.15 {}
T {holds an idle group at vss} 725 -52 0 0 0.15 0.15 {}
T {comparison, minimum} 1645 28 0 0 0.15 0.15 {}
T {comparison, minimum} 1745 28 0 0 0.15 0.15 {}
T {comparison, minimum} 1645 128 0 0 0.15 0.15 {}
T {comparison, minimum} 1745 128 0 0 0.15 0.15 {}
T {comparison, minimum} 1645 248 0 0 0.15 0.15 {}
T {comparison, minimum} 1645 348 0 0 0.15 0.15 {}
T {comparison, minimum} 1745 248 0 0 0.15 0.15 {}
T {comparison, minimum} 1745 348 0 0 0.15 0.15 {}
T {2 units: one step of ln(1/a)} 385 -152 0 0 0.15 0.15 {}
T {4 units} 535 -152 0 0 0.15 0.15 {}
T {8 units} 685 -152 0 0 0.15 0.15 {}
T {16 units} 835 -152 0 0 0.15 0.15 {}
T {joins 2 units} 365 -242 0 0 0.15 0.15 {}
T {joins 4 units} 515 -242 0 0 0.15 0.15 {}
T {joins 8 units} 665 -242 0 0 0.15 0.15 {}
T {joins 16 units} 815 -242 0 0 0.15 0.15 {}
T {stop: the reference is self-biased and would keep running with pbias at vdd, so its gate nodes go to the rails} -2400 1200 0 0 0.2 0.2 {}
T {inverter; L = 0.5 um for leakage} -2180 1400 0 0 0.2 0.2 {}
T {pg to vdd; L = 2 um, since its leakage while running takes current from the diode} -1480 1310 0 0 0.2 0.2 {}
T {n1 to vss, as long} -1480 1470 0 0 0.2 0.2 {}
T {start-up switch off, so that the reference starts from zero current as after the supply rises} -1480 1630 0 0 0.2 0.2 {}
T {Cx empty: with Ix off it would float while the latch waits for an edge, and the detector would draw current} -480 1310 0 0 0.2 0.2 {}
T {detector output to vdd: its load is off with pbias at vdd; L = 2 um, since its leakage while running adds to the load} -480 1470 0 0 0.2 0.2 {}
N -780 -370 -780 -340 {lab=pg}
N -780 -340 -780 -310 {lab=pg}
N -580 -370 -580 -340 {lab=n1}
N -580 -340 -580 -310 {lab=n1}
N -620 -340 -620 -280 {lab=n1}
N -620 -340 -580 -340 {lab=n1}
N -380 -470 -380 -430 {lab=#net1}
N -380 -370 -380 -330 {lab=#net2}
N -380 -270 -380 -240 {lab=st}
N -380 -240 -380 -210 {lab=st}
N 20 -470 20 -450 {lab=ix}
N 20 -450 20 -430 {lab=ix}
N 20 -370 20 -340 {lab=cx}
N 20 -340 20 -310 {lab=cx}
N 20 -340 150 -340 {lab=cx}
N 150 -340 250 -340 {lab=cx}
N 250 -340 340 -340 {lab=cx}
N 340 -340 490 -340 {lab=cx}
N 490 -340 640 -340 {lab=cx}
N 640 -340 790 -340 {lab=cx}
N 790 -340 880 -340 {lab=cx}
N 150 -340 150 -310 {lab=cx}
N 250 -340 250 -310 {lab=cx}
N 340 -340 340 -280 {lab=cx}
N 490 -340 490 -280 {lab=cx}
N 640 -340 640 -280 {lab=cx}
N 790 -340 790 -280 {lab=cx}
N 340 -220 340 -190 {lab=g0}
N 490 -220 490 -190 {lab=g1}
N 640 -220 640 -190 {lab=g2}
N 790 -220 790 -190 {lab=g3}
N 920 -490 920 -430 {lab=det}
N 920 -430 920 -370 {lab=det}
N 920 -430 1070 -430 {lab=det}
N 1070 -430 1150 -430 {lab=det}
N 1150 -500 1150 -430 {lab=det}
N 1150 -430 1150 -360 {lab=det}
N 1190 -470 1190 -430 {lab=en}
N 1190 -430 1190 -390 {lab=en}
N 1190 -430 1280 -430 {lab=en}
N 1280 -500 1280 -430 {lab=en}
N 1280 -430 1280 -360 {lab=en}
N 1320 -470 1320 -430 {lab=enb}
N 1320 -430 1320 -390 {lab=enb}
N 1470 -470 1470 -430 {lab=#net3}
N 1470 -370 1470 -340 {lab=nq}
N 1470 -340 1470 -310 {lab=nq}
N 1470 -250 1470 -210 {lab=#net4}
N 1620 -470 1620 -430 {lab=#net5}
N 1620 -370 1620 -340 {lab=nq}
N 1620 -340 1620 -310 {lab=nq}
N 1620 -250 1620 -210 {lab=#net6}
N 1470 -340 1620 -340 {lab=nq}
N 1620 -340 1700 -340 {lab=nq}
N 1700 -400 1700 -340 {lab=nq}
N 1700 -340 1700 -280 {lab=nq}
N 1740 -370 1740 -340 {lab=out}
N 1740 -340 1740 -310 {lab=out}
N 1740 -340 1900 -340 {lab=out}
N 1430 40 1430 100 {lab=in}
N 1430 100 1430 160 {lab=in}
N 1470 70 1470 100 {lab=inb}
N 1470 100 1470 130 {lab=inb}
N 1830 40 1830 100 {lab=eq}
N 1830 100 1830 160 {lab=eq}
N 1870 70 1870 100 {lab=x}
N 1870 100 1870 130 {lab=x}
N 1870 100 1950 100 {lab=x}
N 1950 40 1950 100 {lab=x}
N 1950 100 1950 160 {lab=x}
N 1990 70 1990 100 {lab=xb}
N 1990 100 1990 130 {lab=xb}
N -1180 70 -1180 100 {lab=tb0}
N -1180 100 -1180 130 {lab=tb0}
N -1220 40 -1220 100 {lab=trim0}
N -1220 100 -1220 160 {lab=trim0}
N -1300 100 -1220 100 {lab=trim0}
N -1180 100 -1100 100 {lab=tb0}
N -1180 320 -1180 350 {lab=tb1}
N -1180 350 -1180 380 {lab=tb1}
N -1220 290 -1220 350 {lab=trim1}
N -1220 350 -1220 410 {lab=trim1}
N -1300 350 -1220 350 {lab=trim1}
N -1180 350 -1100 350 {lab=tb1}
N -1180 570 -1180 600 {lab=tb2}
N -1180 600 -1180 630 {lab=tb2}
N -1220 540 -1220 600 {lab=trim2}
N -1220 600 -1220 660 {lab=trim2}
N -1300 600 -1220 600 {lab=trim2}
N -1180 600 -1100 600 {lab=tb2}
N -1180 820 -1180 850 {lab=tb3}
N -1180 850 -1180 880 {lab=tb3}
N -1220 790 -1220 850 {lab=trim3}
N -1220 850 -1220 910 {lab=trim3}
N -1300 850 -1220 850 {lab=trim3}
N -1180 850 -1100 850 {lab=tb3}
N 1620 50 1620 70 {lab=#net7}
N 1620 70 1620 90 {lab=#net7}
N 1720 50 1720 70 {lab=#net7}
N 1720 70 1720 90 {lab=#net7}
N 1620 70 1720 70 {lab=#net7}
N 1620 150 1620 180 {lab=eq}
N 1720 150 1720 180 {lab=eq}
N 1620 180 1720 180 {lab=eq}
N 1620 180 1620 210 {lab=eq}
N 1720 180 1720 210 {lab=eq}
N 1620 270 1620 310 {lab=#net8}
N 1720 270 1720 310 {lab=#net9}
N -580 -470 -580 -430 {lab=#net10}
C {iopin.sym} -1400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 1000 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -600 0 0 {name=p3 lab=in}
C {opin.sym} 1900 -340 0 0 {name=p4 lab=out}
C {ipin.sym} -1400 -520 0 0 {name=p5 lab=pbias}
C {ipin.sym} -1300 850 0 0 {name=p6 lab=trim3}
C {ipin.sym} -1300 600 0 0 {name=p7 lab=trim2}
C {ipin.sym} -1300 350 0 0 {name=p8 lab=trim1}
C {ipin.sym} -1300 100 0 0 {name=p9 lab=trim0}
C {ipin.sym} -2400 -380 0 0 {name=p10 lab=ctrim3}
C {ipin.sym} -2400 -260 0 0 {name=p11 lab=ctrim2}
C {ipin.sym} -2400 -140 0 0 {name=p12 lab=ctrim1}
C {ipin.sym} -2400 -20 0 0 {name=p13 lab=ctrim0}
C {sky130_fd_pr/pfet_01v8.sym} -800 -500 0 0 {name=M1 W=8 L=20 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -500 0 0 {name=l2 lab=pg}
C {lab_pin.sym} -780 -500 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -800 -400 0 0 {name=M2 W=8 L=20 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 -400 0 0 {name=l4 lab=pg}
C {lab_pin.sym} -780 -400 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -780 -340 0 1 {name=l6 lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} -800 -280 0 0 {name=M3 W=10 L=5 nf=1 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 -280 0 0 {name=l7 lab=n1}
C {lab_pin.sym} -780 -280 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -780 -250 0 1 {name=l9 lab=ptat}
C {lab_pin.sym} -780 -220 0 1 {name=l10 lab=ptat}
C {sky130_fd_pr/res_high_po.sym} -2200 -500 0 0 {name=R1 W=0.35 L=716.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -2200 -530 0 1 {name=l11 lab=ptat}
C {lab_pin.sym} -2220 -500 0 0 {name=l300 lab=vss}
C {lab_pin.sym} -2200 -470 0 1 {name=l301 lab=rc8}
C {sky130_fd_pr/res_high_po.sym} -2200 -380 0 0 {name=R2 W=0.35 L=409.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -2200 -410 0 1 {name=l302 lab=rc8}
C {lab_pin.sym} -2220 -380 0 0 {name=l303 lab=vss}
C {lab_pin.sym} -2200 -350 0 1 {name=l304 lab=rc4}
C {sky130_fd_pr/res_high_po.sym} -2200 -260 0 0 {name=R3 W=0.35 L=204.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -2200 -290 0 1 {name=l305 lab=rc4}
C {lab_pin.sym} -2220 -260 0 0 {name=l306 lab=vss}
C {lab_pin.sym} -2200 -230 0 1 {name=l307 lab=rc2}
C {sky130_fd_pr/res_high_po.sym} -2200 -140 0 0 {name=R4 W=0.35 L=102.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -2200 -170 0 1 {name=l308 lab=rc2}
C {lab_pin.sym} -2220 -140 0 0 {name=l309 lab=vss}
C {lab_pin.sym} -2200 -110 0 1 {name=l310 lab=rc1}
C {sky130_fd_pr/res_high_po.sym} -2200 -20 0 0 {name=R5 W=0.35 L=51.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -2200 -50 0 1 {name=l311 lab=rc1}
C {lab_pin.sym} -2220 -20 0 0 {name=l312 lab=vss}
C {lab_pin.sym} -2200 10 0 1 {name=l313 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1900 -380 0 0 {name=M80 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1880 -410 0 1 {name=l314 lab=rc8}
C {lab_pin.sym} -1920 -380 0 0 {name=l315 lab=ctrim3}
C {lab_pin.sym} -1880 -350 0 1 {name=l316 lab=rc4}
C {lab_pin.sym} -1880 -380 0 1 {name=l317 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1900 -260 0 0 {name=M81 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1880 -290 0 1 {name=l318 lab=rc4}
C {lab_pin.sym} -1920 -260 0 0 {name=l319 lab=ctrim2}
C {lab_pin.sym} -1880 -230 0 1 {name=l320 lab=rc2}
C {lab_pin.sym} -1880 -260 0 1 {name=l321 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1900 -140 0 0 {name=M82 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1880 -170 0 1 {name=l322 lab=rc2}
C {lab_pin.sym} -1920 -140 0 0 {name=l323 lab=ctrim1}
C {lab_pin.sym} -1880 -110 0 1 {name=l324 lab=rc1}
C {lab_pin.sym} -1880 -140 0 1 {name=l325 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1900 -20 0 0 {name=M83 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1880 -50 0 1 {name=l326 lab=rc1}
C {lab_pin.sym} -1920 -20 0 0 {name=l327 lab=ctrim0}
C {lab_pin.sym} -1880 10 0 1 {name=l328 lab=vss}
C {lab_pin.sym} -1880 -20 0 1 {name=l329 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=M4 W=4 L=20 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -530 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -620 -500 0 0 {name=l13 lab=pg}
C {lab_pin.sym} -580 -500 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 -400 0 0 {name=M5 W=4 L=20 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -400 0 0 {name=l15 lab=pg}
C {lab_pin.sym} -580 -400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -280 0 0 {name=M6 W=10 L=5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -280 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -580 -250 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -620 -340 0 0 {name=l19 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=M7 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -420 -500 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} -380 -500 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=M8 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -400 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} -380 -400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=M9 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -300 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} -380 -300 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -180 0 0 {name=M10 W=10 L=5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -180 0 0 {name=l27 lab=n1}
C {lab_pin.sym} -380 -180 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -380 -150 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -380 -240 0 1 {name=l30 lab=st}
C {sky130_fd_pr/nfet_01v8.sym} -250 -400 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -430 0 1 {name=l31 lab=pg}
C {lab_pin.sym} -270 -400 0 0 {name=l32 lab=st}
C {lab_pin.sym} -230 -370 0 1 {name=l33 lab=ptat}
C {lab_pin.sym} -230 -400 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M12 W=15.3 L=20 nf=1 mult=1 ad=4.437 as=4.437 pd=31.18 ps=31.18 nrd=0.01895 nrs=0.01895 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l36 lab=pg}
C {lab_pin.sym} 20 -500 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l38 lab=xb}
C {lab_pin.sym} 20 -400 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l40 lab=xb}
C {lab_pin.sym} 20 -280 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -280 0 0 {name=C1 model=cap_mim_m3_1 W=1.83 L=1.83 MF=140 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 150 -250 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -280 0 0 {name=C2 model=cap_mim_m3_1 W=1.83 L=1.83 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 250 -250 0 1 {name=l44 lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} 320 -250 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -250 0 0 {name=l45 lab=tb0}
C {lab_pin.sym} 340 -250 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 340 -220 0 1 {name=l47 lab=g0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -160 0 0 {name=C3 model=cap_mim_m3_1 W=1.83 L=1.83 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 340 -130 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -90 0 1 {name=l49 lab=g0}
C {lab_pin.sym} 360 -60 0 0 {name=l50 lab=trim0}
C {lab_pin.sym} 400 -30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 400 -60 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 470 -250 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 -250 0 0 {name=l53 lab=tb1}
C {lab_pin.sym} 490 -250 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 490 -220 0 1 {name=l55 lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 490 -160 0 0 {name=C4 model=cap_mim_m3_1 W=1.83 L=1.83 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 490 -130 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 530 -60 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 550 -90 0 1 {name=l57 lab=g1}
C {lab_pin.sym} 510 -60 0 0 {name=l58 lab=trim1}
C {lab_pin.sym} 550 -30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 550 -60 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -250 0 0 {name=M19 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -250 0 0 {name=l61 lab=tb2}
C {lab_pin.sym} 640 -250 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 640 -220 0 1 {name=l63 lab=g2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -160 0 0 {name=C5 model=cap_mim_m3_1 W=1.83 L=1.83 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 640 -130 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -60 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -90 0 1 {name=l65 lab=g2}
C {lab_pin.sym} 660 -60 0 0 {name=l66 lab=trim2}
C {lab_pin.sym} 700 -30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 700 -60 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 770 -250 0 0 {name=M21 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 -250 0 0 {name=l69 lab=tb3}
C {lab_pin.sym} 790 -250 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 790 -220 0 1 {name=l71 lab=g3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 790 -160 0 0 {name=C6 model=cap_mim_m3_1 W=1.83 L=1.83 MF=16 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 790 -130 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 830 -60 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 850 -90 0 1 {name=l73 lab=g3}
C {lab_pin.sym} 810 -60 0 0 {name=l74 lab=trim3}
C {lab_pin.sym} 850 -30 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 850 -60 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -340 0 0 {name=M23 W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 920 -340 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -520 0 0 {name=M24 W=0.42 L=8 nf=1 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -550 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 880 -520 0 0 {name=l80 lab=pbias}
C {lab_pin.sym} 920 -520 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 920 -430 0 1 {name=l85 lab=det}
C {sky130_fd_pr/pfet_01v8.sym} 1170 -500 0 0 {name=M26 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1190 -530 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1190 -500 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1170 -360 0 0 {name=M27 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1190 -330 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1190 -360 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1320 -500 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -360 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1320 -360 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1190 -430 0 1 {name=l94 lab=en}
C {lab_pin.sym} 1320 -430 0 1 {name=l95 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -500 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -530 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1430 -500 0 0 {name=l97 lab=in}
C {lab_pin.sym} 1470 -500 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -400 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -400 0 0 {name=l99 lab=enb}
C {lab_pin.sym} 1470 -400 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -280 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -280 0 0 {name=l101 lab=en}
C {lab_pin.sym} 1470 -280 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -180 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -180 0 0 {name=l103 lab=in}
C {lab_pin.sym} 1470 -180 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1470 -150 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1470 -340 0 0 {name=l106 lab=nq}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1580 -500 0 0 {name=l108 lab=out}
C {lab_pin.sym} 1620 -500 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1620 -400 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -280 0 0 {name=l112 lab=enb}
C {lab_pin.sym} 1620 -280 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -180 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -180 0 0 {name=l114 lab=out}
C {lab_pin.sym} 1620 -180 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1620 -150 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -400 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -430 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1740 -400 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -280 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -250 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1740 -280 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 40 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 10 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1470 40 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 160 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 190 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1470 160 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1430 100 0 0 {name=l125 lab=in}
C {lab_pin.sym} 1470 100 0 1 {name=l126 lab=inb}
C {lab_pin.sym} 790 -340 0 1 {name=l166 lab=cx}
C {lab_pin.sym} 20 -450 0 0 {name=l167 lab=ix}
C {sky130_fd_pr/pfet_01v8.sym} 1850 40 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 10 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1870 40 0 1 {name=l141 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1850 160 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 190 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1870 160 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1870 100 0 1 {name=l144 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 1970 40 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1990 10 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 1990 40 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1970 160 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1990 190 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1990 160 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1990 100 0 1 {name=l172 lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} -1200 40 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 10 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} -1180 40 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1200 160 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 190 0 1 {name=l147 lab=vss}
C {lab_pin.sym} -1180 160 0 1 {name=l148 lab=vss}
C {lab_pin.sym} -1100 100 0 1 {name=l149 lab=tb0}
C {sky130_fd_pr/pfet_01v8.sym} -1200 290 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 260 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} -1180 290 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1200 410 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 440 0 1 {name=l152 lab=vss}
C {lab_pin.sym} -1180 410 0 1 {name=l153 lab=vss}
C {lab_pin.sym} -1100 350 0 1 {name=l154 lab=tb1}
C {sky130_fd_pr/pfet_01v8.sym} -1200 540 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 510 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} -1180 540 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1200 660 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 690 0 1 {name=l157 lab=vss}
C {lab_pin.sym} -1180 660 0 1 {name=l158 lab=vss}
C {lab_pin.sym} -1100 600 0 1 {name=l159 lab=tb2}
C {sky130_fd_pr/pfet_01v8.sym} -1200 790 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 760 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} -1180 790 0 1 {name=l161 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1200 910 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 940 0 1 {name=l162 lab=vss}
C {lab_pin.sym} -1180 910 0 1 {name=l163 lab=vss}
C {lab_pin.sym} -1100 850 0 1 {name=l164 lab=tb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -60 0 0 {name=C7 model=cap_mim_m3_1 W=1.83 L=1.83 MF=6 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 1540 -90 0 1 {name=l173 lab=nq}
C {lab_pin.sym} 1540 -30 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -200 0 0 {name=C8 model=cap_mim_m3_1 W=1.83 L=1.83 MF=6 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 1820 -230 0 1 {name=l175 lab=out}
C {lab_pin.sym} 1820 -170 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 20 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -10 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 1580 20 0 0 {name=l201 lab=in}
C {lab_pin.sym} 1620 20 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 20 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -10 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1680 20 0 0 {name=l204 lab=nq}
C {lab_pin.sym} 1720 20 0 1 {name=l205 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 120 0 0 {name=l206 lab=inb}
C {lab_pin.sym} 1620 120 0 1 {name=l207 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 120 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 120 0 0 {name=l208 lab=out}
C {lab_pin.sym} 1720 120 0 1 {name=l209 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 240 0 0 {name=l210 lab=in}
C {lab_pin.sym} 1620 240 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 340 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 340 0 0 {name=l212 lab=nq}
C {lab_pin.sym} 1620 370 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1620 340 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=l215 lab=inb}
C {lab_pin.sym} 1720 240 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 340 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 340 0 0 {name=l217 lab=out}
C {lab_pin.sym} 1720 370 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1720 340 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1620 180 0 0 {name=l220 lab=eq}
C {lab_pin.sym} 1830 100 0 0 {name=l221 lab=eq}
C {lab_pin.sym} -780 -470 0 1 {name=l400 lab=diode1}
C {lab_pin.sym} -780 -430 0 1 {name=l401 lab=diode3}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -900 0 0 {name=M84 W=8 L=20 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -930 0 1 {name=l404 lab=diode1}
C {lab_pin.sym} -980 -870 0 1 {name=l405 lab=diode2}
C {lab_pin.sym} -1020 -900 0 0 {name=l406 lab=pg}
C {lab_pin.sym} -980 -900 0 1 {name=l407 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -800 0 0 {name=M85 W=8 L=20 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -830 0 1 {name=l408 lab=diode2}
C {lab_pin.sym} -980 -770 0 1 {name=l409 lab=diode3}
C {lab_pin.sym} -1020 -800 0 0 {name=l410 lab=pg}
C {lab_pin.sym} -980 -800 0 1 {name=l411 lab=vdd}
C {ipin.sym} -1400 -440 0 0 {name=p14 lab=run}
C {sky130_fd_pr/pfet_01v8.sym} -2300 1320 0 0 {name=M90 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -2280 1290 0 1 {name=lx901 lab=vdd}
C {lab_pin.sym} -2320 1320 0 0 {name=lx902 lab=run}
C {lab_pin.sym} -2280 1350 0 1 {name=lx903 lab=runb}
C {lab_pin.sym} -2280 1320 0 1 {name=lx904 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -2300 1480 0 0 {name=M91 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -2280 1450 0 1 {name=lx905 lab=runb}
C {lab_pin.sym} -2320 1480 0 0 {name=lx906 lab=run}
C {lab_pin.sym} -2280 1510 0 1 {name=lx907 lab=vss}
C {lab_pin.sym} -2280 1480 0 1 {name=lx908 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1600 1320 0 0 {name=M92 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1580 1290 0 1 {name=lx909 lab=vdd}
C {lab_pin.sym} -1620 1320 0 0 {name=lx910 lab=run}
C {lab_pin.sym} -1580 1350 0 1 {name=lx911 lab=pg}
C {lab_pin.sym} -1580 1320 0 1 {name=lx912 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1600 1480 0 0 {name=M93 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1580 1450 0 1 {name=lx913 lab=n1}
C {lab_pin.sym} -1620 1480 0 0 {name=lx914 lab=runb}
C {lab_pin.sym} -1580 1510 0 1 {name=lx915 lab=vss}
C {lab_pin.sym} -1580 1480 0 1 {name=lx916 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1600 1640 0 0 {name=M94 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1580 1610 0 1 {name=lx917 lab=st}
C {lab_pin.sym} -1620 1640 0 0 {name=lx918 lab=runb}
C {lab_pin.sym} -1580 1670 0 1 {name=lx919 lab=vss}
C {lab_pin.sym} -1580 1640 0 1 {name=lx920 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 1320 0 0 {name=M95 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1290 0 1 {name=lx921 lab=cx}
C {lab_pin.sym} -620 1320 0 0 {name=lx922 lab=runb}
C {lab_pin.sym} -580 1350 0 1 {name=lx923 lab=vss}
C {lab_pin.sym} -580 1320 0 1 {name=lx924 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 1480 0 0 {name=M96 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1450 0 1 {name=lx925 lab=vdd}
C {lab_pin.sym} -620 1480 0 0 {name=lx926 lab=run}
C {lab_pin.sym} -580 1510 0 1 {name=lx927 lab=det}
C {lab_pin.sym} -580 1480 0 1 {name=lx928 lab=vdd}
