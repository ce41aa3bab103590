v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=tail}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=por}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=reset}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=window}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=boost}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
T {REFERENCE TAIL} -400 -200 0 0 0.3 0.3 {}
T {The replica is four fingers of the input pair at the tail current of four fingers, so its source sits where the tail sits with the virtual grounds at vcm.} -400 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MSR W=10 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2.5 uA, one finger of the OTA tail mirror} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MR W=80 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l5 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l8 sig_type=std_logic lab=ref}
T {four 20 um fingers of the pair, well on its source} 440 -160 0 0 0.2 0.2 {}
T {BIAS} -400 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MSN W=2.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 150 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 180 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 150 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {0.6 uA for the sinks} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 120 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 380 150 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 180 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l16 sig_type=std_logic lab=vss}
T {diode, two 2 um fingers} 440 90 0 0 0.2 0.2 {}
T {WINDOW PAIR} -400 300 0 0 0.3 0.3 {}
T {Each side is mirrored against 4/5 of the tail current, so a side trips once it carries 80 percent of it, about 50 mV of input in weak inversion. The node capacitors make the window wait a few microseconds, past the phase gaps.} -400 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MT W=10 L=2 nf=5 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 420 0 0 {name=l17 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} -20 450 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 480 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 450 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail, five fingers} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MA W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 620 0 0 {name=l21 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} -20 650 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 680 0 0 {name=l23 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 20 650 0 0 {name=l24 sig_type=std_logic lab=vss}
T {weak inversion at 0.8 uA} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=MB W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 620 0 0 {name=l25 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 380 650 0 0 {name=l26 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 680 0 0 {name=l27 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 420 650 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 650 0 0 {name=MLA W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 620 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 650 0 0 {name=l30 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 820 680 0 0 {name=l31 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 820 650 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {lvt keeps the pair out of triode at 1.62 V} 840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 650 0 0 {name=MLB W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l34 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l35 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 650 0 0 {name=MCA W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 620 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l38 sig_type=std_logic lab=sense_a}
C {devices/lab_pin.sym} 1620 680 0 0 {name=l39 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {copy of the tail side} 1640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 650 0 0 {name=MCB W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 620 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l42 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 2020 680 0 0 {name=l43 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 2020 650 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {copy of the reference side} 2040 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MKA W=8 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 820 0 0 {name=l45 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} -20 850 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 880 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 850 0 0 {name=l48 sig_type=std_logic lab=vss}
T {four fingers against five} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=MKB W=8 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 820 0 0 {name=l49 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 380 850 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 880 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 850 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 850 0 0 {name=CA W=4 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 820 0 0 {name=l53 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 3180 850 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 880 0 0 {name=l55 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 3220 850 0 0 {name=l56 sig_type=std_logic lab=high}
T {accumulation capacitor in a well of its own, about 0.35 pF} 3240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 850 0 0 {name=CB W=4 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 820 0 0 {name=l57 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 3580 850 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 880 0 0 {name=l59 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 3620 850 0 0 {name=l60 sig_type=std_logic lab=low}
T {WINDOW} -400 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MSO W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l62 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l63 sig_type=std_logic lab=inside_mid}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {NOR pull-up, on at rest} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MOA W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l65 sig_type=std_logic lab=inside}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l66 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MOB W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l69 sig_type=std_logic lab=inside}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l70 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MSW W=2.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l74 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l75 sig_type=std_logic lab=window_supply}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {starved, 0.6 uA} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=MPW W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l77 sig_type=std_logic lab=window_supply}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l78 sig_type=std_logic lab=inside}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l79 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MNW W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l81 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l82 sig_type=std_logic lab=inside}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l84 sig_type=std_logic lab=vss}
T {RESET LINE} -400 1250 0 0 0.3 0.3 {}
T {The stage reset is the power-up reset, or a pulse each time the window opens or the power-up reset lets go with the window open. The pulse lasts until the window closes, at most about 0.4 ms. While it lasts the stage is a buffer at vcm and its tail comes back into the window, so a window that opens again (a slow common-mode ramp) gives another pulse. The window reaches the reset only through CK, so at DC the reset is the power-up reset alone and the operating point has no loop through the switches. Each NOR node is driven to its resting level by an open device.} -400 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=MSQ W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l86 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l87 sig_type=std_logic lab=resetb_mid}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {NOR pull-up, on at rest} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1350 0 0 {name=MQP W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l89 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l90 sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1350 0 0 {name=MQW W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l93 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l94 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1350 0 0 {name=MSD W=2.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1350 0 0 {name=l98 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l99 sig_type=std_logic lab=reset_supply}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {starved, 0.6 uA into two switch inverters} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1350 0 0 {name=MPD W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1320 0 0 {name=l101 sig_type=std_logic lab=reset_supply}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l102 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1620 1380 0 0 {name=l103 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1620 1350 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1350 0 0 {name=MND W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1320 0 0 {name=l105 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1980 1350 0 0 {name=l106 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 2020 1380 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1350 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1100 0 0 {name=MSO2 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1070 0 0 {name=ln1 sig_type=std_logic lab=inside_mid}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=ln2 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 2420 1130 0 0 {name=ln3 sig_type=std_logic lab=inside}
C {devices/lab_pin.sym} 2420 1100 0 0 {name=ln4 sig_type=std_logic lab=vdd}
T {NOR pull-up, in series} 2440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1350 0 0 {name=MSQ2 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1320 0 0 {name=ln5 sig_type=std_logic lab=resetb_mid}
C {devices/lab_pin.sym} 2380 1350 0 0 {name=ln6 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2420 1380 0 0 {name=ln7 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 2420 1350 0 0 {name=ln8 sig_type=std_logic lab=vdd}
T {NOR pull-up, in series} 2440 1290 0 0 0.2 0.2 {}
T {SETTLE INTERVAL} -400 1500 0 0 0.3 0.3 {}
T {The re-arm pulse empties the stretch capacitor at once and a current of about 0.6 nA fills it again, so boost stays up for about 1.5 ms after the pulse. The window reaches the boost only through the pulse: a DC path from the window to the elements lost the operating point at ff_hot.} -400 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNS W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l109 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l112 sig_type=std_logic lab=vss}
T {0.42/8 copy of the bias diode} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MPS W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l114 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l115 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {two fingers, so the copy runs the interval to about 1.5 ms} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPC W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l118 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l119 sig_type=std_logic lab=stretch}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {a 1/600 copy of the diode, about 0.6 nA} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MDS W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l121 sig_type=std_logic lab=stretch}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l122 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=CS W=10 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l125 sig_type=std_logic lab=stretch}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l127 sig_type=std_logic lab=stretch}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l128 sig_type=std_logic lab=stretch}
T {accumulation capacitor in a well of its own, about 1.7 pF} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MSE W=2.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l130 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l131 sig_type=std_logic lab=active_supply}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {starved, 0.6 uA} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=MPE W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l133 sig_type=std_logic lab=active_supply}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l134 sig_type=std_logic lab=stretch}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l135 sig_type=std_logic lab=active}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MNE W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1570 0 0 {name=l137 sig_type=std_logic lab=active}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l138 sig_type=std_logic lab=stretch}
C {devices/lab_pin.sym} 2820 1630 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 1600 0 0 {name=l140 sig_type=std_logic lab=vss}
T {BOOST} -400 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1850 0 0 {name=MNB W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l141 sig_type=std_logic lab=boost_mirror}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l142 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l143 sig_type=std_logic lab=boost_switch}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l144 sig_type=std_logic lab=vss}
T {0.42/8 copy of the bias diode, on while active} 40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1850 0 0 {name=MNX W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1820 0 0 {name=l145 sig_type=std_logic lab=boost_switch}
C {devices/lab_pin.sym} 380 1850 0 0 {name=l146 sig_type=std_logic lab=active}
C {devices/lab_pin.sym} 420 1880 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1850 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1850 0 0 {name=MPB W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1850 0 0 {name=l150 sig_type=std_logic lab=boost_mirror}
C {devices/lab_pin.sym} 820 1880 0 0 {name=l151 sig_type=std_logic lab=boost_mirror}
C {devices/lab_pin.sym} 820 1850 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1850 0 0 {name=MPO W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1850 0 0 {name=l154 sig_type=std_logic lab=boost_mirror}
C {devices/lab_pin.sym} 1220 1880 0 0 {name=l155 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {a quarter of the copy into the boost diode} 1240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1850 0 0 {name=MBD W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1820 0 0 {name=l157 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1580 1850 0 0 {name=l158 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1620 1880 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1850 0 0 {name=l160 sig_type=std_logic lab=vss}
T {the sink itself, so each of the four sinks copies the boost current} 1640 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1850 0 0 {name=MBC W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 1820 0 0 {name=l161 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 3180 1850 0 0 {name=l162 sig_type=std_logic lab=stretch}
C {devices/lab_pin.sym} 3220 1880 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 1850 0 0 {name=l164 sig_type=std_logic lab=vss}
T {holds boost at vss at rest} 3240 1790 0 0 0.2 0.2 {}
T {RE-ARM PULSE} -400 2000 0 0 0.3 0.3 {}
T {drive = NOR(inside, por) rises when the window opens, or when the power-up reset lets go with the window open. kbias is a copy of the stretch current, about 0.6 nA.} -400 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MPK1 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2070 0 0 {name=lMPK1_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2100 0 0 {name=lMPK1_g sig_type=std_logic lab=inside}
C {devices/lab_pin.sym} 20 2130 0 0 {name=lMPK1_s sig_type=std_logic lab=drive_mid}
C {devices/lab_pin.sym} 20 2100 0 0 {name=lMPK1_b sig_type=std_logic lab=vdd}
T {NOR pull-up, on at rest} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=MPK2 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2070 0 0 {name=lMPK2_d sig_type=std_logic lab=drive_mid}
C {devices/lab_pin.sym} 380 2100 0 0 {name=lMPK2_g sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 420 2130 0 0 {name=lMPK2_s sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 420 2100 0 0 {name=lMPK2_b sig_type=std_logic lab=vdd}
T {NOR pull-up, in series} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MNK1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2070 0 0 {name=lMNK1_d sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 780 2100 0 0 {name=lMNK1_g sig_type=std_logic lab=inside}
C {devices/lab_pin.sym} 820 2130 0 0 {name=lMNK1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2100 0 0 {name=lMNK1_b sig_type=std_logic lab=vss}
T {window open} 840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MNK2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=lMNK2_d sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=lMNK2_g sig_type=std_logic lab=por}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=lMNK2_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=lMNK2_b sig_type=std_logic lab=vss}
T {power-up reset} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=CK W=8 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=lCK_d sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=lCK_g sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=lCK_s sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=lCK_b sig_type=std_logic lab=vss}
T {inversion capacitor, about 0.55 pF, from drive onto kick} 1640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=MNKS W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=lMNKS_d sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=lMNKS_g sig_type=std_logic lab=kbias}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=lMNKS_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=lMNKS_b sig_type=std_logic lab=vss}
T {an eighth of kbias, about 0.1 nA, which ends the pulse after about 0.4 ms: the reset switches barely conduct at vcm_fe when slow and cold, so the pulse is long enough for them to bring the virtual grounds back and for the window to close} 2040 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2100 0 0 {name=MPKS W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 2070 0 0 {name=lMPKS_t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=lMPKS_g sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 2420 2130 0 0 {name=lMPKS_u sig_type=std_logic lab=kbias}
C {devices/lab_pin.sym} 2420 2100 0 0 {name=lMPKS_b sig_type=std_logic lab=vdd}
T {as MPC, about 0.6 nA} 2440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2100 0 0 {name=MNKD W=0.84 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 2070 0 0 {name=lMNKD_t sig_type=std_logic lab=kbias}
C {devices/lab_pin.sym} 2780 2100 0 0 {name=lMNKD_g sig_type=std_logic lab=kbias}
C {devices/lab_pin.sym} 2820 2130 0 0 {name=lMNKD_u sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 2100 0 0 {name=lMNKD_b sig_type=std_logic lab=vss}
T {diode, eight times the sink} 2840 2040 0 0 0.2 0.2 {}
