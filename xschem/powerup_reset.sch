v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=rst_fe}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=rst_vga}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
T {Mirror ratios use repeated unit devices because wide multi-finger devices of this kit do not scale with W.} -400 -300 0 0 0.2 0.2 {}
T {On a supply ramp every node starts at 0 V, so both ramps start low and both outputs follow vdd.} -400 -275 0 0 0.2 0.2 {}
T {From a steady supply the ramps sit at vdd and both outputs are low.} -400 -250 0 0 0.2 0.2 {}
T {DELAY CURRENT} -400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -300 -100 0 0 {name=RREF1 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l2 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {1.26 MOhm in six, 0.9 uA at tt} -260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -100 0 0 {name=RREF2 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l4 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l5 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -100 0 0 {name=RREF3 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l7 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l8 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=RREF4 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l10 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l11 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 100 0 0 {name=RREF5 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 70 0 0 {name=l13 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} -300 130 0 0 {name=l14 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} -320 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=RREF6 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=l16 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 100 130 0 0 {name=l17 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 80 100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN0A W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l19 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 480 100 0 0 {name=l20 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 520 130 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l22 sig_type=std_logic lab=vss}
T {four units, L 4 for matching} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN0B W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l23 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 880 100 0 0 {name=l24 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 920 130 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MN0C W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 0 {name=l27 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -320 300 0 0 {name=l28 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -280 330 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MN0D W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l31 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 80 300 0 0 {name=l32 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 120 330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l35 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 480 300 0 0 {name=l36 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 520 330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {1:4 down, 0.23 uA} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MP1A W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l40 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 920 330 0 0 {name=l41 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 920 300 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {eight units} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 500 0 0 {name=MP1B W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 500 0 0 {name=l44 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -280 530 0 0 {name=l45 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -280 500 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MP1C W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 500 0 0 {name=l48 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 120 530 0 0 {name=l49 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 120 500 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MP1D W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 500 0 0 {name=l52 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 520 530 0 0 {name=l53 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 520 500 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MP1E W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 500 0 0 {name=l56 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 920 530 0 0 {name=l57 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 920 500 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 700 0 0 {name=MP1F W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 670 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 700 0 0 {name=l60 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -280 730 0 0 {name=l61 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -280 700 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MP1G W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 700 0 0 {name=l64 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 120 730 0 0 {name=l65 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 120 700 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MP1H W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 700 0 0 {name=l68 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 520 730 0 0 {name=l69 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 520 700 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MP2 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l72 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 920 730 0 0 {name=l73 sig_type=std_logic lab=ramp_fe}
C {devices/lab_pin.sym} 920 700 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {1:8 down, 29 nA at tt} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 900 0 0 {name=MP3 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 870 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 900 0 0 {name=l76 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -280 930 0 0 {name=l77 sig_type=std_logic lab=ramp_vga}
C {devices/lab_pin.sym} -280 900 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {TIMING CAPACITORS} -400 1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1250 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 1220 0 0 {name=l79 sig_type=std_logic lab=ramp_fe}
C {devices/lab_pin.sym} -300 1280 0 0 {name=l80 sig_type=std_logic lab=vss}
T {2 pF, release at 96 us at tt} -260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1250 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1220 0 0 {name=l81 sig_type=std_logic lab=ramp_vga}
C {devices/lab_pin.sym} 100 1280 0 0 {name=l82 sig_type=std_logic lab=vss}
T {1.6 pF, 63 us after the front end at tt} 140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=MNH W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1220 0 0 {name=l83 sig_type=std_logic lab=ramp_vga}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l84 sig_type=std_logic lab=trip_fe}
C {devices/lab_pin.sym} 520 1280 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l86 sig_type=std_logic lab=vss}
T {holds the VGA ramp until the front end trips} 540 1190 0 0 0.2 0.2 {}
T {FRONT-END RELEASE} -400 1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1600 0 0 {name=MPA1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1570 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 1600 0 0 {name=l88 sig_type=std_logic lab=ramp_fe}
C {devices/lab_pin.sym} -280 1630 0 0 {name=l89 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -280 1600 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {long L limits crossover current on the slow ramp} -260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1600 0 0 {name=MPB1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1570 0 0 {name=l91 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l92 sig_type=std_logic lab=ramp_fe}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l93 sig_type=std_logic lab=trip_fe}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=MNB1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l95 sig_type=std_logic lab=trip_fe}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l96 sig_type=std_logic lab=ramp_fe}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l97 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 520 1600 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MNA1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l99 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l100 sig_type=std_logic lab=ramp_fe}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 1800 0 0 {name=MNF1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1770 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 1800 0 0 {name=l104 sig_type=std_logic lab=trip_fe}
C {devices/lab_pin.sym} -280 1830 0 0 {name=l105 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} -280 1800 0 0 {name=l106 sig_type=std_logic lab=vss}
T {raises the trip point to 0.64 VDD} -260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1800 0 0 {name=MPF1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l107 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l108 sig_type=std_logic lab=trip_fe}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1800 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1800 0 0 {name=MPI1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l112 sig_type=std_logic lab=trip_fe}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l113 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l115 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l116 sig_type=std_logic lab=trip_fe}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 2000 0 0 {name=MPO1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1970 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 2000 0 0 {name=l120 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -280 2030 0 0 {name=l121 sig_type=std_logic lab=rst_fe}
C {devices/lab_pin.sym} -280 2000 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {4 switch gates and 50 fF} -260 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2000 0 0 {name=MNO1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1970 0 0 {name=l123 sig_type=std_logic lab=rst_fe}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l124 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 120 2030 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 2000 0 0 {name=l126 sig_type=std_logic lab=vss}
T {VGA RELEASE} -400 2250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 2350 0 0 {name=MPA2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 2320 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 2350 0 0 {name=l128 sig_type=std_logic lab=ramp_vga}
C {devices/lab_pin.sym} -280 2380 0 0 {name=l129 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -280 2350 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 2350 0 0 {name=MPB2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2320 0 0 {name=l131 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 80 2350 0 0 {name=l132 sig_type=std_logic lab=ramp_vga}
C {devices/lab_pin.sym} 120 2380 0 0 {name=l133 sig_type=std_logic lab=trip_vga}
C {devices/lab_pin.sym} 120 2350 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2350 0 0 {name=MNB2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2320 0 0 {name=l135 sig_type=std_logic lab=trip_vga}
C {devices/lab_pin.sym} 480 2350 0 0 {name=l136 sig_type=std_logic lab=ramp_vga}
C {devices/lab_pin.sym} 520 2380 0 0 {name=l137 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 520 2350 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2350 0 0 {name=MNA2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2320 0 0 {name=l139 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 880 2350 0 0 {name=l140 sig_type=std_logic lab=ramp_vga}
C {devices/lab_pin.sym} 920 2380 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2350 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 2550 0 0 {name=MNF2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 2520 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 2550 0 0 {name=l144 sig_type=std_logic lab=trip_vga}
C {devices/lab_pin.sym} -280 2580 0 0 {name=l145 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} -280 2550 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 2550 0 0 {name=MPF2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2520 0 0 {name=l147 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 80 2550 0 0 {name=l148 sig_type=std_logic lab=trip_vga}
C {devices/lab_pin.sym} 120 2580 0 0 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 2550 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 2550 0 0 {name=MPI2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2520 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 2550 0 0 {name=l152 sig_type=std_logic lab=trip_vga}
C {devices/lab_pin.sym} 520 2580 0 0 {name=l153 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 520 2550 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2550 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2520 0 0 {name=l155 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 880 2550 0 0 {name=l156 sig_type=std_logic lab=trip_vga}
C {devices/lab_pin.sym} 920 2580 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2550 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 2750 0 0 {name=MPO2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 2720 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 2750 0 0 {name=l160 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -280 2780 0 0 {name=l161 sig_type=std_logic lab=rst_vga}
C {devices/lab_pin.sym} -280 2750 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {4 switch gates and 50 fF} -260 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2750 0 0 {name=MNO2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2720 0 0 {name=l163 sig_type=std_logic lab=rst_vga}
C {devices/lab_pin.sym} 80 2750 0 0 {name=l164 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 120 2780 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 2750 0 0 {name=l166 sig_type=std_logic lab=vss}
