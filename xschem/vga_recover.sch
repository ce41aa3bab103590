v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=tail}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=rst}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=rec}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=range}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=reset}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=boost}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=ib}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
T {REFERENCE} -400 -160 0 0 0.3 0.3 {}
T {The tail of vga_ota follows the virtual grounds' common mode by one Vsg of its pair (the lower gate when the pair is unbalanced).
The replica is five of the pair's own fingers at the pair's current density, so reference sits where the tail sits at rest.} -400 -130 0 0 0.2 0.2 {}
T {LOW-PASS} -400 160 0 0 0.3 0.3 {}
T {2 us: the chopper's 100 ns common-mode kicks do not reach the window} -400 190 0 0 0.2 0.2 {}
T {WINDOW} -400 380 0 0 0.3 0.3 {}
T {Each pair is one unit against four in weak inversion, so it trips at n Vt ln 4 from the reference, 49 mV when cold to 64 mV when hot.
The mirror sits on the four-unit side and the output on the single unit, so each output rests high and its second stage off.} -400 410 0 0 0.2 0.2 {}
T {RESET} -400 860 0 0 0.3 0.3 {}
T {reset = rst OR a pulse each time a side of the window trips, which lasts until the window closes (at most about 0.2 ms), a NOR with a current-source pull-up and a starved inverter.
The window reaches the reset only through CKH and CKL, so at DC the reset is rst alone and the operating point has no loop through the switches.} -400 890 0 0 0.2 0.2 {}
T {RANGE EDGES} -400 1080 0 0 0.3 0.3 {}
T {A range change steps the virtual grounds by the bank's charge, so each edge of range and of its complement
lifts rise or fall for about 1 us, and the falling edge of each is clamped by the sink's junction.} -400 1110 0 0 0.2 0.2 {}
T {STRETCH} -400 1320 0 0 0.3 0.3 {}
T {Either the reset or a range edge charges the stretch capacitor to vdd at once. The front end's re-arm does not: boosted while its input still moves, the stage would store the excursion and keep it as output DC.
The half-unit sink then takes it down to the boost threshold in 0.5 ms to 0.7 ms.} -400 1350 0 0 0.2 0.2 {}
T {BOOST} -400 1560 0 0 0.3 0.3 {}
T {While stretch is above the threshold of MNT1, boost is joined to boost_level, so each boost sink copies one unit of 5 nA to 7 nA.
After it, a quarter-unit sink takes boost down at 0.2 V/ms when cold to 0.4 V/ms when hot, a decade of the elements' current in two to three chopping periods.
A boost cut at once froze the droop of the chopped square on Cf2 and left up to half the square as output DC.} -400 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=10 L=3 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {two tail-mirror fingers, 2.5 uA} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MREP W=50 L=3 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=reference}
T {five pair fingers at the pair's 0.5 uA a finger; reads 5 mV below the tail} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP2 W=1 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {0.33 uA} 500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {starving bias for the pairs and limiters} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP3 W=0.42 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=boost_level}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {0.13 uA, 0.10 uA cold} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN3 W=0.42 L=8 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=boost_level}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=boost_level}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {20 units of the boost sinks, 5 to 7 nA a unit} 1280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MP4 W=0.42 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {0.13 uA, 0.10 uA cold} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MN4 W=0.42 L=8 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {20 units, apart from boost_level so that the boost switch cannot starve the discharge} 1800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=RLP W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 0 290 0 0 {name=l34 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -20 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {500 kOhm} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 260 0 0 {name=CLP model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 230 0 0 {name=l36 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 260 290 0 0 {name=l37 sig_type=std_logic lab=vss}
T {4 pF, 2 us with RLP} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNHS W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l38 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} -20 520 0 0 {name=l39 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 550 0 1 {name=l40 sig_type=std_logic lab=high_source}
C {devices/lab_pin.sym} 20 520 0 1 {name=l41 sig_type=std_logic lab=vss}
T {one unit, weak inversion} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MNHR W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 1 {name=l42 sig_type=std_logic lab=high_drain}
C {devices/lab_pin.sym} 240 520 0 0 {name=l43 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 280 550 0 1 {name=l44 sig_type=std_logic lab=high_source}
C {devices/lab_pin.sym} 280 520 0 1 {name=l45 sig_type=std_logic lab=vss}
T {four units} 240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MNHT W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l46 sig_type=std_logic lab=high_source}
C {devices/lab_pin.sym} 500 520 0 0 {name=l47 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 550 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 520 0 1 {name=l49 sig_type=std_logic lab=vss}
T {tail, 0.33 uA} 500 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 520 0 0 {name=MPHD W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 520 0 0 {name=l51 sig_type=std_logic lab=high_drain}
C {devices/lab_pin.sym} 800 550 0 1 {name=l52 sig_type=std_logic lab=high_drain}
C {devices/lab_pin.sym} 800 520 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {lvt for headroom at 1.62 V, cold} 760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 520 0 0 {name=MPHO W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l55 sig_type=std_logic lab=high_drain}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l56 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {mirror output} 1020 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 520 0 0 {name=MPH2 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l59 sig_type=std_logic lab=high_out}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l60 sig_type=std_logic lab=too_high}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {as the mirror, off while high_out rests high} 1280 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MNH2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l62 sig_type=std_logic lab=too_high}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l63 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l65 sig_type=std_logic lab=vss}
T {load, 0.13 uA} 1540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=MNLS W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 710 0 1 {name=l66 sig_type=std_logic lab=low_drain}
C {devices/lab_pin.sym} -20 740 0 0 {name=l67 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 770 0 1 {name=l68 sig_type=std_logic lab=low_source}
C {devices/lab_pin.sym} 20 740 0 1 {name=l69 sig_type=std_logic lab=vss}
T {four units} -20 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 740 0 0 {name=MNLR W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 710 0 1 {name=l70 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 240 740 0 0 {name=l71 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 280 770 0 1 {name=l72 sig_type=std_logic lab=low_source}
C {devices/lab_pin.sym} 280 740 0 1 {name=l73 sig_type=std_logic lab=vss}
T {one unit, weak inversion} 240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 740 0 0 {name=MNLT W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 710 0 1 {name=l74 sig_type=std_logic lab=low_source}
C {devices/lab_pin.sym} 500 740 0 0 {name=l75 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 770 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 740 0 1 {name=l77 sig_type=std_logic lab=vss}
T {tail, 0.33 uA} 500 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 740 0 0 {name=MPLD W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 710 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 740 0 0 {name=l79 sig_type=std_logic lab=low_drain}
C {devices/lab_pin.sym} 800 770 0 1 {name=l80 sig_type=std_logic lab=low_drain}
C {devices/lab_pin.sym} 800 740 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {lvt for headroom at 1.62 V, cold} 760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 740 0 0 {name=MPLO W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 710 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 740 0 0 {name=l83 sig_type=std_logic lab=low_drain}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l84 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 1060 740 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {mirror output} 1020 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 740 0 0 {name=MPL2 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 710 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l87 sig_type=std_logic lab=low_out}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l88 sig_type=std_logic lab=too_low}
C {devices/lab_pin.sym} 1320 740 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {as the mirror, off while low_out rests high} 1280 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 740 0 0 {name=MNL2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 710 0 1 {name=l90 sig_type=std_logic lab=too_low}
C {devices/lab_pin.sym} 1540 740 0 0 {name=l91 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 740 0 1 {name=l93 sig_type=std_logic lab=vss}
T {load, 0.13 uA} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MPR1 W=0.42 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 960 0 0 {name=l95 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 990 0 1 {name=l96 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 20 960 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {pull-up, 0.13 uA} -20 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 960 0 0 {name=MNR1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 1 {name=l98 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 240 960 0 0 {name=l99 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 280 990 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 960 0 1 {name=l101 sig_type=std_logic lab=vss}
T {power-up reset} 240 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=MNR2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l102 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 500 960 0 0 {name=l103 sig_type=std_logic lab=kick_high}
C {devices/lab_pin.sym} 540 990 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 960 0 1 {name=l105 sig_type=std_logic lab=vss}
T {pulse, high side} 500 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=MNR3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 1 {name=l106 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 760 960 0 0 {name=l107 sig_type=std_logic lab=kick_low}
C {devices/lab_pin.sym} 800 990 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 960 0 1 {name=l109 sig_type=std_logic lab=vss}
T {pulse, low side} 760 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 960 0 0 {name=MPR2 W=1 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l111 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l112 sig_type=std_logic lab=reset_top}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {limiter, 0.33 uA} 1020 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 960 0 0 {name=MPR3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l114 sig_type=std_logic lab=reset_top}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l115 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l116 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1320 960 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {minimum} 1280 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 960 0 0 {name=MNR4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l118 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l119 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 1580 990 0 1 {name=l120 sig_type=std_logic lab=reset_bottom}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l121 sig_type=std_logic lab=vss}
T {minimum} 1540 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 960 0 0 {name=MNR5 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 930 0 1 {name=l122 sig_type=std_logic lab=reset_bottom}
C {devices/lab_pin.sym} 1800 960 0 0 {name=l123 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1840 990 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l125 sig_type=std_logic lab=vss}
T {limiter, 0.33 uA} 1800 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MPE1 W=0.42 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l127 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l128 sig_type=std_logic lab=complement_top}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {limiter, 0.13 uA} -20 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=MPE2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l130 sig_type=std_logic lab=complement_top}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l131 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l132 sig_type=std_logic lab=complement}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {minimum} 240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MNE2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l134 sig_type=std_logic lab=complement}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l135 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l136 sig_type=std_logic lab=complement_bottom}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l137 sig_type=std_logic lab=vss}
T {minimum} 500 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MNE1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l138 sig_type=std_logic lab=complement_bottom}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l139 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l141 sig_type=std_logic lab=vss}
T {limiter, 0.13 uA} 760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1200 0 0 {name=CER model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l142 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l143 sig_type=std_logic lab=rise}
T {53 fF} 1020 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MNER W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l144 sig_type=std_logic lab=rise}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l145 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l147 sig_type=std_logic lab=vss}
T {sink, a pulse of about 1 us} 1280 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1200 0 0 {name=CEF model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1170 0 0 {name=l148 sig_type=std_logic lab=complement}
C {devices/lab_pin.sym} 1560 1230 0 0 {name=l149 sig_type=std_logic lab=fall}
T {53 fF} 1540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1200 0 0 {name=MNEF W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1170 0 1 {name=l150 sig_type=std_logic lab=fall}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l151 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1840 1230 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 1200 0 1 {name=l153 sig_type=std_logic lab=vss}
T {sink, a pulse of about 1 us} 1800 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MPC1 W=0.42 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l155 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l156 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {pull-up, 0.13 uA} -20 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1440 0 0 {name=MNC1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 1 {name=l158 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l159 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1440 0 1 {name=l161 sig_type=std_logic lab=vss}
T {re-arm} 240 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1440 0 0 {name=MNC3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l166 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l167 sig_type=std_logic lab=rise}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1440 0 1 {name=l169 sig_type=std_logic lab=vss}
T {range rises} 760 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1440 0 0 {name=MNC4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1410 0 1 {name=l170 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l171 sig_type=std_logic lab=fall}
C {devices/lab_pin.sym} 1060 1470 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1440 0 1 {name=l173 sig_type=std_logic lab=vss}
T {range falls} 1020 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1440 0 0 {name=MPC2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l175 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l176 sig_type=std_logic lab=stretch}
C {devices/lab_pin.sym} 1320 1440 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {charges 1.8 pF in 0.1 us, L 0.5 for leakage} 1280 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1440 0 0 {name=CST model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1410 0 0 {name=l178 sig_type=std_logic lab=stretch}
C {devices/lab_pin.sym} 1560 1470 0 0 {name=l179 sig_type=std_logic lab=vss}
T {1.8 pF} 1540 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1440 0 0 {name=MND1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1410 0 1 {name=l180 sig_type=std_logic lab=stretch}
C {devices/lab_pin.sym} 1800 1440 0 0 {name=l181 sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 1840 1470 0 1 {name=l182 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 1840 1440 0 1 {name=l183 sig_type=std_logic lab=vss}
T {two units in series, 2.5 nA} 1800 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1440 0 0 {name=MND2 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1410 0 1 {name=l184 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 2060 1440 0 0 {name=l185 sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 2100 1470 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 1440 0 1 {name=l187 sig_type=std_logic lab=vss}
T {second of the pair} 2060 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1700 0 0 {name=MPT1 W=0.42 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l189 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l190 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l191 sig_type=std_logic lab=vdd}
T {pull-up, 0.13 uA} -20 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1700 0 0 {name=MNT1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1670 0 1 {name=l192 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 240 1700 0 0 {name=l193 sig_type=std_logic lab=stretch}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1700 0 1 {name=l195 sig_type=std_logic lab=vss}
T {threshold, near Vth} 240 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1700 0 0 {name=MPT2 W=0.42 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1670 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l197 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l198 sig_type=std_logic lab=active_top}
C {devices/lab_pin.sym} 540 1700 0 1 {name=l199 sig_type=std_logic lab=vdd}
T {limiter, 0.13 uA} 500 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1700 0 0 {name=MPT3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1670 0 1 {name=l200 sig_type=std_logic lab=active_top}
C {devices/lab_pin.sym} 760 1700 0 0 {name=l201 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l202 sig_type=std_logic lab=active}
C {devices/lab_pin.sym} 800 1700 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {minimum} 760 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1700 0 0 {name=MNT3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1670 0 1 {name=l204 sig_type=std_logic lab=active}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l205 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l206 sig_type=std_logic lab=active_bottom}
C {devices/lab_pin.sym} 1060 1700 0 1 {name=l207 sig_type=std_logic lab=vss}
T {minimum} 1020 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1700 0 0 {name=MNT2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1670 0 1 {name=l208 sig_type=std_logic lab=active_bottom}
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l209 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1700 0 1 {name=l211 sig_type=std_logic lab=vss}
T {limiter, 0.13 uA} 1280 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1700 0 0 {name=MNON W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1670 0 1 {name=l212 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1540 1700 0 0 {name=l213 sig_type=std_logic lab=active}
C {devices/lab_pin.sym} 1580 1730 0 1 {name=l214 sig_type=std_logic lab=boost_level}
C {devices/lab_pin.sym} 1580 1700 0 1 {name=l215 sig_type=std_logic lab=vss}
T {pass, L 1 for leakage at rest} 1540 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1700 0 0 {name=CBST model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1670 0 0 {name=l216 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l217 sig_type=std_logic lab=vss}
T {6 pF} 1800 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MNF1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l218 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l219 sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l220 sig_type=std_logic lab=fade1}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l221 sig_type=std_logic lab=vss}
T {four units in series, 1.3 nA} -20 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1900 0 0 {name=MNF2 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1870 0 1 {name=l222 sig_type=std_logic lab=fade1}
C {devices/lab_pin.sym} 240 1900 0 0 {name=l223 sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 280 1930 0 1 {name=l224 sig_type=std_logic lab=fade2}
C {devices/lab_pin.sym} 280 1900 0 1 {name=l225 sig_type=std_logic lab=vss}
T {second unit} 240 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1900 0 0 {name=MNF3 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1870 0 1 {name=l226 sig_type=std_logic lab=fade2}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l227 sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 540 1930 0 1 {name=l228 sig_type=std_logic lab=fade3}
C {devices/lab_pin.sym} 540 1900 0 1 {name=l229 sig_type=std_logic lab=vss}
T {third unit} 500 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1900 0 0 {name=MNF4 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1870 0 1 {name=l230 sig_type=std_logic lab=fade3}
C {devices/lab_pin.sym} 760 1900 0 0 {name=l231 sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 800 1930 0 1 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1900 0 1 {name=l233 sig_type=std_logic lab=vss}
T {fourth unit} 760 1950 0 0 0.2 0.2 {}
T {RE-ARM PULSES} -400 2080 0 0 0.3 0.3 {}
T {Each side of the window lifts its kick node through a capacitor; the sink ends the pulse. The window reaches the stretch capacitor only through the reset that the pulse gives: a DC path from a window to the DC elements lost the operating point.} -400 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 2200 0 0 {name=CKH model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=lkh1 sig_type=std_logic lab=too_high}
C {devices/lab_pin.sym} 20 2230 0 0 {name=lkh2 sig_type=std_logic lab=kick_high}
T {0.83 pF} 0 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=MNKH W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2170 0 1 {name=lkh3 sig_type=std_logic lab=kick_high}
C {devices/lab_pin.sym} 280 2200 0 0 {name=lkh4 sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 320 2230 0 1 {name=lkh5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2200 0 1 {name=lkh6 sig_type=std_logic lab=vss}
T {one discharge unit, about 5 nA: a pulse of up to about 0.2 ms, which ends sooner when the window closes and takes kick down with it} 280 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2200 0 0 {name=CKL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 2170 0 0 {name=lkl1 sig_type=std_logic lab=too_low}
C {devices/lab_pin.sym} 560 2230 0 0 {name=lkl2 sig_type=std_logic lab=kick_low}
T {0.83 pF} 540 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2200 0 0 {name=MNKL W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2170 0 1 {name=lkl3 sig_type=std_logic lab=kick_low}
C {devices/lab_pin.sym} 820 2200 0 0 {name=lkl4 sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 860 2230 0 1 {name=lkl5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2200 0 1 {name=lkl6 sig_type=std_logic lab=vss}
T {one discharge unit, about 5 nA: a pulse of up to about 0.2 ms, which ends sooner when the window closes and takes kick down with it} 820 2250 0 0 0.2 0.2 {}
T {FRONT-END EVENTS} -400 2380 0 0 0.3 0.3 {}
T {While the front end re-arms (rec) and for about 0.3 ms after, busy holds both kick nodes at vss: the front end's output then still moves, and a re-arm here would store that excursion as output DC. Unlike a boost, the clamp moves no charge.} -400 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MNB1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 1 {name=lMNB1_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2500 0 0 {name=lMNB1_g sig_type=std_logic lab=rec}
C {devices/lab_pin.sym} 20 2530 0 1 {name=lMNB1_s sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 20 2500 0 1 {name=lMNB1_b sig_type=std_logic lab=vss}
T {follower, lifts busy to about 1 V while rec is high} -20 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2500 0 0 {name=MNB2 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2470 0 1 {name=lMNB2_d sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 580 2500 0 0 {name=lMNB2_g sig_type=std_logic lab=discharge_level}
C {devices/lab_pin.sym} 620 2530 0 1 {name=lMNB2_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2500 0 1 {name=lMNB2_b sig_type=std_logic lab=vss}
T {one discharge unit, about 5 nA} 580 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2500 0 0 {name=MNIH W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2470 0 1 {name=lMNIH_d sig_type=std_logic lab=kick_high}
C {devices/lab_pin.sym} 880 2500 0 0 {name=lMNIH_g sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 920 2530 0 1 {name=lMNIH_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2500 0 1 {name=lMNIH_b sig_type=std_logic lab=vss}
T {clamp, high side} 880 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2500 0 0 {name=MNIL W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2470 0 1 {name=lMNIL_d sig_type=std_logic lab=kick_low}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=lMNIL_g sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=lMNIL_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2500 0 1 {name=lMNIL_b sig_type=std_logic lab=vss}
T {clamp, low side} 1180 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 2500 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 2470 0 0 {name=lcb1 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 320 2530 0 0 {name=lcb2 sig_type=std_logic lab=vss}
T {1.9 pF: holds busy for about 0.3 ms (scratch recover deck at tt)} 300 2550 0 0 0.2 0.2 {}
