v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -200 0 0 {name=p9 lab=senp}
C {devices/iopin.sym} -400 -180 0 0 {name=p10 lab=senn}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 -310 0 0 {name=p11 lab=vesc}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -400 -290 0 0 {name=p12 lab=tail}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
T {The lower devices of each stack run in triode, so a stack acts as one device of three times the length.} -400 -240 0 0 0.3 0.3 {}
T {The CMFB steers only the slices, so the large load gates stay out of the common-mode loop.} -400 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=800 L=2 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=tail}
T {gm/Id 17 at 25 uA, 1600 um2 of gate for a 1/f corner near 3.5 kHz, well on tail for headroom} 40 -60 0 0 0.2 0.2 {}
T {INPUT PAIR} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=800 L=2 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=50 L=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=load_bias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=load_mid_p1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {L = 60, flicker noise, gm/Id 7 on top} 840 -60 0 0 0.2 0.2 {}
T {FIRST-STAGE LOADS} 760 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=50 L=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=load_mid_p1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=load_bias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=load_mid_p2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 W=50 L=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=load_mid_p2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=load_bias}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 W=50 L=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=load_bias}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=load_mid_n1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 W=50 L=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=load_mid_n1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=load_bias}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=load_mid_n2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M8 W=50 L=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l29 sig_type=std_logic lab=load_mid_n2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=load_bias}
C {devices/lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M9 W=5.85 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 sig_type=std_logic lab=load_bias}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=load_bias}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 sig_type=std_logic lab=load_bias_mid1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2.5 uA, one load in 8.5} 840 140 0 0 0.2 0.2 {}
T {LOAD BIAS} 760 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M10 W=5.85 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=load_bias_mid1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=load_bias}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=load_bias_mid2}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M11 W=5.85 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l41 sig_type=std_logic lab=load_bias_mid2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 sig_type=std_logic lab=load_bias}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M12 W=4.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l45 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=slice_bias}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {3.3 uA slice, L = 20 for flicker noise} 2040 140 0 0 0.2 0.2 {}
T {CMFB} 1960 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 W=4.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=slice_bias}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M14 W=6.4 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=slice_bias}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=slice_bias}
C {devices/lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {short L keeps the slice-gate pole near 5 MHz} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M15 W=6.4 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=cm_ref}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=cm_ref}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {balances the error pair} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M16 W=20 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l61 sig_type=std_logic lab=slice_bias}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l63 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=cm_tail}
T {lvt for headroom at ss_cold, gm/Id 12 at 10 uA} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=M17 W=20 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l65 sig_type=std_logic lab=cm_ref}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l67 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l68 sig_type=std_logic lab=cm_tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=M18 W=120 L=1 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l70 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {gm2 2.6 mS at 160 uA, gm/Id 16. lvt puts the first-stage nodes at 0.56 V, 0.11 V under nfet_01v8, for the pair's drain headroom at low input common mode} 2040 340 0 0 0.2 0.2 {}
T {SECOND STAGE} 1960 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M19 W=120 L=1 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M20 W=40 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 630 0 0 {name=l77 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 570 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {10 uA, units of 5 uA} 440 540 0 0 0.2 0.2 {}
T {BIAS MIRROR} 360 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M21 W=200 L=2 nf=20 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 630 0 0 {name=l81 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 570 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {tail 50 uA} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M22 W=640 L=2 nf=64 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l85 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {160 uA, regular Vt for its output resistance} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M23 W=640 L=2 nf=64 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l89 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M24 W=80 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l93 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l94 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {CMFB 20 uA} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M25 W=10 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 830 0 0 {name=l97 sig_type=std_logic lab=load_bias}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 770 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {2.5 uA for the load bias} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R1 W=1.41 L=7.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l101 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 400 830 0 0 {name=l102 sig_type=std_logic lab=zero_p}
C {devices/lab_pin.sym} 380 800 0 0 {name=l103 sig_type=std_logic lab=vss}
T {about 1.6 kOhm, zero near p2} 440 740 0 0 0.2 0.2 {}
T {COMPENSATION} 360 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=R2 W=1.41 L=7.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l104 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 800 830 0 0 {name=l105 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 780 800 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l107 sig_type=std_logic lab=zero_p}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l108 sig_type=std_logic lab=outp}
T {Cc 1.6 pF, GBW = gm1/Cc, MIM tracks the input caps} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l109 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l110 sig_type=std_logic lab=outn}
C {sky130_fd_pr/res_high_po.sym} 2000 800 0 0 {name=R3 W=0.35 L=320 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l111 sig_type=std_logic lab=senp}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l112 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l113 sig_type=std_logic lab=vss}
T {0.6 MOhm a side, ten times the output resistance} 2040 740 0 0 0.2 0.2 {}
T {COMMON-MODE SENSE} 1960 700 0 0 0.3 0.3 {}
T {senp and senn join outp and outn one level up, so a loop bench can break the CM loop there} 1960 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R4 W=0.35 L=320 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l114 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l115 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=R5 W=0.35 L=320 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 970 0 0 {name=l117 sig_type=std_logic lab=senn}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l118 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=R6 W=0.35 L=320 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l120 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l121 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l123 sig_type=std_logic lab=senp}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l124 sig_type=std_logic lab=cm_sense}
T {0.4 pF feedforward past the sense pole} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=C4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l125 sig_type=std_logic lab=senn}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l126 sig_type=std_logic lab=cm_sense}
T {LATCH-UP ESCAPE} 800 -400 0 0 0.3 0.3 {}
T {With the inputs pulled high through the DC elements the pair is off, the second stage is off and
the outputs hold the inputs high. These devices then take the tail into the first stage and pull the
outputs down. Their gate sits 0.12 VDD above vcm, so at the operating point they are 0.25 V below the
pair's Vsg and carry 0.2 percent of the tail, and on a latch-up they still get 0.3 V more overdrive
than the pair has in normal operation (ss_cold, 1.62 V).} 800 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -200 0 0 {name=M1S W=50 L=1 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -170 0 1 {name=l901 sig_type=std_logic lab=stage1_p}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l902 sig_type=std_logic lab=vesc}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l903 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l904 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -200 0 0 {name=M2S W=50 L=1 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l905 sig_type=std_logic lab=stage1_n}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l906 sig_type=std_logic lab=vesc}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l907 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l908 sig_type=std_logic lab=tail}
