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
C {devices/iopin.sym} -400 -160 0 0 {name=p11 lab=tapp}
C {devices/iopin.sym} -400 -140 0 0 {name=p12 lab=tapn}
C {devices/iopin.sym} -400 -240 0 0 {name=p13 lab=tail}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
T {M1R and M2R feed the load reference from the tail, so the fixed loads starve together with the pair.} -400 -200 0 0 0.3 0.3 {}
T {With M1S and M2S this removes the latched state in which the outputs and the inputs sit at vdd.} -400 -170 0 0 0.3 0.3 {}
T {The CMFB carries most of the load current. With the inputs and outputs near vss the replicas starve,
and the CMFB alone must still out-sink the pair to pull the first stage down (seen at ff_hot, 1.62 V).} -400 -140 0 0 0.3 0.3 {}
T {BIAS} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M0 W=40 L=3 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode, 10 uA, gm/Id 10} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=M5 W=50 L=3 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tail 12.5 uA, Vsd 0.19 V at ss cold} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M13 W=2 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {load reference, 1 uA} 500 50 0 0 0.2 0.2 {}
T {INPUT STAGE} 0 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=M1 W=120 L=3 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l13 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 220 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 190 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 220 0 1 {name=l16 sig_type=std_logic lab=tail}
T {gm/Id 15 to 19, 5.8 uA, Cgg 0.5 pF} -20 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 220 0 0 {name=M2 W=120 L=3 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 1 {name=l17 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 240 220 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 280 190 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 220 0 1 {name=l20 sig_type=std_logic lab=tail}
T {gm/Id 15 to 19, 5.8 uA, Cgg 0.5 pF} 240 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 220 0 0 {name=M1R W=10 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 1 {name=l21 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 220 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 190 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 220 0 1 {name=l24 sig_type=std_logic lab=tail}
T {0.5 uA into load reference} 500 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 220 0 0 {name=M2R W=10 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 250 0 1 {name=l25 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 760 220 0 0 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 800 190 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 220 0 1 {name=l28 sig_type=std_logic lab=tail}
T {0.5 uA into load reference} 760 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 220 0 0 {name=M1S W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l29 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l32 sig_type=std_logic lab=tail}
T {start-up, 0.6 percent of the tail in operation} 1020 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 220 0 0 {name=M2S W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l33 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l34 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l36 sig_type=std_logic lab=tail}
T {start-up, 0.6 percent of the tail in operation} 1280 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=M3 W=2 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l37 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1 uA, L 4 for first-stage gain} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 220 0 0 {name=M4 W=2 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l41 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1840 250 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {1 uA, L 4 for first-stage gain} 1800 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 220 0 0 {name=M3C W=2 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l45 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l46 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l48 sig_type=std_logic lab=vss}
T {CMFB share, 4.8 uA} 2060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 220 0 0 {name=M4C W=2 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 190 0 1 {name=l49 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l50 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2360 250 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 220 0 1 {name=l52 sig_type=std_logic lab=vss}
T {CMFB share, 4.8 uA} 2320 270 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M6 W=45 L=1.5 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l54 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l56 sig_type=std_logic lab=vss}
T {gm/Id 16, 40 uA, gm2 0.65 mS for p2} -20 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=M7 W=45 L=1.5 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 1 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 240 440 0 0 {name=l58 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 280 470 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 440 0 1 {name=l60 sig_type=std_logic lab=vss}
T {gm/Id 16, 40 uA, gm2 0.65 mS for p2} 240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 440 0 0 {name=M8 W=160 L=3 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l61 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 440 0 0 {name=l62 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 540 410 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 440 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {40 uA, saturated at 1.13 V out, ss cold} 500 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 440 0 0 {name=M9 W=160 L=3 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 1 {name=l65 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 760 440 0 0 {name=l66 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 800 410 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 440 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {40 uA, saturated at 1.13 V out, ss cold} 760 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 440 0 0 {name=RZ1 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 410 0 0 {name=l69 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l70 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l71 sig_type=std_logic lab=vss}
T {4 kOhm, zero above p2} 1020 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 440 0 0 {name=RZ2 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l72 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l73 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l74 sig_type=std_logic lab=vss}
T {4 kOhm, zero above p2} 1280 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 440 0 0 {name=CC1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 410 0 0 {name=l75 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l76 sig_type=std_logic lab=outp}
T {0.3 pF, GBW = gm1/Cc} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 440 0 0 {name=CC2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l77 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l78 sig_type=std_logic lab=outn}
T {0.3 pF, GBW = gm1/Cc} 1800 490 0 0 0.2 0.2 {}
T {CMFB} 0 600 0 0 0.4 0.4 {}
T {senp and senn join outp and outn one level up, so a loop bench can break the CM loop there} 0 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RS11 W=0.35 L=2800 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l79 sig_type=std_logic lab=senp}
C {devices/lab_pin.sym} 0 690 0 0 {name=l80 sig_type=std_logic lab=tapp}
C {devices/lab_pin.sym} -20 660 0 0 {name=l81 sig_type=std_logic lab=vss}
T {2.6 MOhm, 10x ro with the tap section} -20 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 660 0 0 {name=RS12 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 630 0 0 {name=l82 sig_type=std_logic lab=tapp}
C {devices/lab_pin.sym} 260 690 0 0 {name=l83 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 240 660 0 0 {name=l84 sig_type=std_logic lab=vss}
T {tap at an eighth of the swing for the DC element} 240 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 660 0 0 {name=RS21 W=0.35 L=2800 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 630 0 0 {name=l85 sig_type=std_logic lab=senn}
C {devices/lab_pin.sym} 520 690 0 0 {name=l86 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 500 660 0 0 {name=l87 sig_type=std_logic lab=vss}
T {2.6 MOhm} 500 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 660 0 0 {name=RS22 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 630 0 0 {name=l88 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 780 690 0 0 {name=l89 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 760 660 0 0 {name=l90 sig_type=std_logic lab=vss}
T {0.37 MOhm} 760 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 660 0 0 {name=CS1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l91 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 1040 690 0 0 {name=l92 sig_type=std_logic lab=senp}
T {53 fF, sense pole out of CM loop} 1020 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 660 0 0 {name=CS2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l93 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l94 sig_type=std_logic lab=senn}
T {53 fF, sense pole out of CM loop} 1280 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 660 0 0 {name=M10 W=40 L=3 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l95 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l96 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {10 uA} 1540 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 660 0 0 {name=M14 W=10 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 690 0 1 {name=l99 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 1800 660 0 0 {name=l100 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l101 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1840 660 0 1 {name=l102 sig_type=std_logic lab=ctail}
T {error pair, 5 uA} 1800 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 660 0 0 {name=M15 W=10 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 690 0 1 {name=l103 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2060 660 0 0 {name=l104 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l105 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 2100 660 0 1 {name=l106 sig_type=std_logic lab=ctail}
T {error pair, 5 uA} 2060 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 660 0 0 {name=M16 W=2 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 630 0 1 {name=l107 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2320 660 0 0 {name=l108 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2360 690 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 660 0 1 {name=l110 sig_type=std_logic lab=vss}
T {CMFB share reference, 4.8 uA} 2320 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 660 0 0 {name=M17 W=2 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l111 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l112 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2620 690 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 660 0 1 {name=l114 sig_type=std_logic lab=vss}
T {matches M16 drain voltage} 2580 710 0 0 0.2 0.2 {}
