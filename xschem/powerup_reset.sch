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
T {The timer runs only while the detector sees vdd above its trip (1.47 V rising, 1.38 V falling), so the delays count from there whatever the ramp.} -400 -275 0 0 0.2 0.2 {}
T {From a steady supply the detector is released, the ramps sit at vdd and both outputs are low.} -400 -250 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1250 0 0 {name=C1 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 1220 0 0 {name=l79 sig_type=std_logic lab=ramp_fe}
C {devices/lab_pin.sym} -300 1280 0 0 {name=l80 sig_type=std_logic lab=vss}
T {3.5 pF, front end released 140 to 165 us after the trip at tt} -260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1250 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1220 0 0 {name=l81 sig_type=std_logic lab=ramp_vga}
C {devices/lab_pin.sym} 100 1280 0 0 {name=l82 sig_type=std_logic lab=vss}
T {1.6 pF, 63 us after the front end at tt} 140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=MNH W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1220 0 0 {name=l83 sig_type=std_logic lab=ramp_vga}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l84 sig_type=std_logic lab=rst_fe}
C {devices/lab_pin.sym} 520 1280 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l86 sig_type=std_logic lab=vss}
T {holds the VGA ramp while the front end is in reset} 540 1190 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 520 1770 0 0 {name=l111 sig_type=std_logic lab=ng1}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l112 sig_type=std_logic lab=trip_fe}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l113 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l115 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l116 sig_type=std_logic lab=trip_fe}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1800 0 0 {name=MPG1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1770 0 0 {name=l2001 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l2002 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1320 1830 0 0 {name=l2003 sig_type=std_logic lab=ng1}
C {devices/lab_pin.sym} 1320 1800 0 0 {name=l2004 sig_type=std_logic lab=vdd}
T {n1 = NOR(trip_fe, hold): the reset also stands while the detector holds,} 1340 1700 0 0 0.2 0.2 {}
T {so at a steady supply the outputs follow from the detector alone} 1340 1720 0 0 0.2 0.2 {}
T {2x wide, in series with MPI1} 1340 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1800 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1770 0 0 {name=l2005 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=l2006 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1720 1830 0 0 {name=l2007 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1800 0 0 {name=l2008 sig_type=std_logic lab=vss}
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
T {SUPPLY DETECTOR} -400 3000 0 0 0.3 0.3 {}
T {The branches carry equal currents where RPTAT drops the Vbe difference of one emitter and eight, a bandgap condition that the divider scales up to vdd.} -400 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 3100 0 0 {name=RHYST W=0.35 L=107 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 3070 0 0 {name=l1001 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 3130 0 0 {name=l1002 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -320 3100 0 0 {name=l1003 sig_type=std_logic lab=vss}
T {half unit, shorted above the trip for 90 mV of hysteresis} -260 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3100 0 0 {name=MPHYST W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3070 0 0 {name=l1004 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3100 0 0 {name=l1005 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 120 3130 0 0 {name=l1006 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 3100 0 0 {name=l1007 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 500 3100 0 0 {name=RTOP W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3070 0 0 {name=l1008 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 500 3130 0 0 {name=l1009 sig_type=std_logic lab=divider}
C {devices/lab_pin.sym} 480 3100 0 0 {name=l1010 sig_type=std_logic lab=vss}
T {ten units to vss lift the bandgap level at the divider to 1.47 V at vdd} -260 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 3300 0 0 {name=RDIV1 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 3270 0 0 {name=l1011 sig_type=std_logic lab=divider}
C {devices/lab_pin.sym} -300 3330 0 0 {name=l1012 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -320 3300 0 0 {name=l1013 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 3300 0 0 {name=RDIV2 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 3270 0 0 {name=l1014 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 100 3330 0 0 {name=l1015 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 80 3300 0 0 {name=l1016 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 3300 0 0 {name=RDIV3 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3270 0 0 {name=l1017 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 500 3330 0 0 {name=l1018 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 480 3300 0 0 {name=l1019 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 3300 0 0 {name=RDIV4 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 3270 0 0 {name=l1020 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 900 3330 0 0 {name=l1021 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 880 3300 0 0 {name=l1022 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 3300 0 0 {name=RDIV5 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 3270 0 0 {name=l1023 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1300 3330 0 0 {name=l1024 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1280 3300 0 0 {name=l1025 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 3500 0 0 {name=RDIV6 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 3470 0 0 {name=l1026 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} -300 3530 0 0 {name=l1027 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} -320 3500 0 0 {name=l1028 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 3500 0 0 {name=RDIV7 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 3470 0 0 {name=l1029 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 100 3530 0 0 {name=l1030 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 80 3500 0 0 {name=l1031 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 3500 0 0 {name=RDIV8 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3470 0 0 {name=l1032 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 500 3530 0 0 {name=l1033 sig_type=std_logic lab=g8}
C {devices/lab_pin.sym} 480 3500 0 0 {name=l1034 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 3500 0 0 {name=RDIV9 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 3470 0 0 {name=l1035 sig_type=std_logic lab=g8}
C {devices/lab_pin.sym} 900 3530 0 0 {name=l1036 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 880 3500 0 0 {name=l1037 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 3500 0 0 {name=RDIV10 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 3470 0 0 {name=l1038 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 1300 3530 0 0 {name=l1039 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 3500 0 0 {name=l1040 sig_type=std_logic lab=vss}
T {eight units a branch, 0.27 uA at the trip} -260 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 3700 0 0 {name=RA1 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 3670 0 0 {name=l1041 sig_type=std_logic lab=divider}
C {devices/lab_pin.sym} -300 3730 0 0 {name=l1042 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -320 3700 0 0 {name=l1043 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 3700 0 0 {name=RA2 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 3670 0 0 {name=l1044 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 100 3730 0 0 {name=l1045 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 80 3700 0 0 {name=l1046 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 3700 0 0 {name=RA3 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3670 0 0 {name=l1047 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 500 3730 0 0 {name=l1048 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 480 3700 0 0 {name=l1049 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 3700 0 0 {name=RA4 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 3670 0 0 {name=l1050 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 900 3730 0 0 {name=l1051 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 880 3700 0 0 {name=l1052 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 3900 0 0 {name=RA5 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 3870 0 0 {name=l1053 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} -300 3930 0 0 {name=l1054 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} -320 3900 0 0 {name=l1055 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 3900 0 0 {name=RA6 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 3870 0 0 {name=l1056 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 100 3930 0 0 {name=l1057 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 80 3900 0 0 {name=l1058 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 3900 0 0 {name=RA7 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 3870 0 0 {name=l1059 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 500 3930 0 0 {name=l1060 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 480 3900 0 0 {name=l1061 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 3900 0 0 {name=RA8 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 3870 0 0 {name=l1062 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 900 3930 0 0 {name=l1063 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 880 3900 0 0 {name=l1064 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 4100 0 0 {name=RB1 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 4070 0 0 {name=l1065 sig_type=std_logic lab=divider}
C {devices/lab_pin.sym} -300 4130 0 0 {name=l1066 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -320 4100 0 0 {name=l1067 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 4100 0 0 {name=RB2 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 4070 0 0 {name=l1068 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 100 4130 0 0 {name=l1069 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 80 4100 0 0 {name=l1070 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 4100 0 0 {name=RB3 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 4070 0 0 {name=l1071 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 500 4130 0 0 {name=l1072 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 480 4100 0 0 {name=l1073 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 4100 0 0 {name=RB4 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 4070 0 0 {name=l1074 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 900 4130 0 0 {name=l1075 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 880 4100 0 0 {name=l1076 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 4300 0 0 {name=RB5 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 4270 0 0 {name=l1077 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} -300 4330 0 0 {name=l1078 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} -320 4300 0 0 {name=l1079 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 4300 0 0 {name=RB6 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 4270 0 0 {name=l1080 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 100 4330 0 0 {name=l1081 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 80 4300 0 0 {name=l1082 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 4300 0 0 {name=RB7 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 4270 0 0 {name=l1083 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 500 4330 0 0 {name=l1084 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 480 4300 0 0 {name=l1085 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 4300 0 0 {name=RB8 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 4270 0 0 {name=l1086 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 900 4330 0 0 {name=l1087 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 880 4300 0 0 {name=l1088 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 4500 0 0 {name=RPTAT W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 4470 0 0 {name=l1089 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} -300 4530 0 0 {name=l1090 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} -320 4500 0 0 {name=l1091 sig_type=std_logic lab=vss}
T {ln 8 VT across one unit sets the trip current} -260 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 100 4500 0 0 {name=Q1 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 4470 0 0 {name=l1092 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 80 4500 0 0 {name=l1093 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 4530 0 0 {name=l1094 sig_type=std_logic lab=vss}
T {one emitter} 140 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} -300 4700 0 0 {name=Q2A model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 4670 0 0 {name=l1095 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} -320 4700 0 0 {name=l1096 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 4730 0 0 {name=l1097 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 100 4700 0 0 {name=Q2B model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 4670 0 0 {name=l1098 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 80 4700 0 0 {name=l1099 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 4730 0 0 {name=l1100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 500 4700 0 0 {name=Q2C model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 4670 0 0 {name=l1101 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 480 4700 0 0 {name=l1102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 4730 0 0 {name=l1103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 900 4700 0 0 {name=Q2D model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 4670 0 0 {name=l1104 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 880 4700 0 0 {name=l1105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 4730 0 0 {name=l1106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} -300 4900 0 0 {name=Q2E model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 4870 0 0 {name=l1107 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} -320 4900 0 0 {name=l1108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 4930 0 0 {name=l1109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 100 4900 0 0 {name=Q2F model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 4870 0 0 {name=l1110 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 80 4900 0 0 {name=l1111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 4930 0 0 {name=l1112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 500 4900 0 0 {name=Q2G model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 4870 0 0 {name=l1113 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 480 4900 0 0 {name=l1114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 4930 0 0 {name=l1115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 900 4900 0 0 {name=Q2H model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 4870 0 0 {name=l1116 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 880 4900 0 0 {name=l1117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 4930 0 0 {name=l1118 sig_type=std_logic lab=vss}
T {eight emitters, repeated for their own mismatch draws} -260 4640 0 0 0.2 0.2 {}
T {COMPARATOR} -400 5100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 5200 0 0 {name=MTAIL W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 5170 0 0 {name=l1119 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -320 5200 0 0 {name=l1120 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -280 5230 0 0 {name=l1121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 5200 0 0 {name=l1122 sig_type=std_logic lab=vss}
T {one unit of nref, 0.23 uA} -260 5140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 5200 0 0 {name=MCA W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 5170 0 0 {name=l1123 sig_type=std_logic lab=supply_ok}
C {devices/lab_pin.sym} 80 5200 0 0 {name=l1124 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 120 5230 0 0 {name=l1125 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 5200 0 0 {name=l1126 sig_type=std_logic lab=vss}
T {offset reaches vdd about eight times larger, so 64 um2 a side} 140 5140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 5200 0 0 {name=MCB W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 5170 0 0 {name=l1127 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 480 5200 0 0 {name=l1128 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 520 5230 0 0 {name=l1129 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 5200 0 0 {name=l1130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 5400 0 0 {name=MLA W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 5370 0 0 {name=l1131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 5400 0 0 {name=l1132 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -280 5430 0 0 {name=l1133 sig_type=std_logic lab=supply_ok}
C {devices/lab_pin.sym} -280 5400 0 0 {name=l1134 sig_type=std_logic lab=vdd}
T {lvt for headroom at low vdd, long for matching} -260 5340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 5400 0 0 {name=MLB W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 5370 0 0 {name=l1135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 5400 0 0 {name=l1136 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 120 5430 0 0 {name=l1137 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 120 5400 0 0 {name=l1138 sig_type=std_logic lab=vdd}
T {Below the trip, and below the supply at which the mirror conducts, supply_ok sits at the tail level, so the cell defaults to reset.} -400 5480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 5650 0 0 {name=MPHOLD W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 5620 0 0 {name=l1139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 5650 0 0 {name=l1140 sig_type=std_logic lab=supply_ok}
C {devices/lab_pin.sym} -280 5680 0 0 {name=l1141 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -280 5650 0 0 {name=l1142 sig_type=std_logic lab=vdd}
T {lvt, holds the timer from 0.5 V of vdd} -260 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 5650 0 0 {name=MNHOLD W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 5620 0 0 {name=l1143 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 80 5650 0 0 {name=l1144 sig_type=std_logic lab=supply_ok}
C {devices/lab_pin.sym} 120 5680 0 0 {name=l1145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 5650 0 0 {name=l1146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 5650 0 0 {name=MNCLR W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 5620 0 0 {name=l1147 sig_type=std_logic lab=ramp_fe}
C {devices/lab_pin.sym} 480 5650 0 0 {name=l1148 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 520 5680 0 0 {name=l1149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 5650 0 0 {name=l1150 sig_type=std_logic lab=vss}
T {empties C1 below the trip} 540 5590 0 0 0.2 0.2 {}
