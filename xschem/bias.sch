v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=ife}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=ivga}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=vcm_fe}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=vcm_vga}
C {devices/iopin.sym} -400 -240 0 0 {name=p8 lab=prbias}
C {devices/iopin.sym} -400 -280 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p7 lab=vss}
T {REFERENCE AND MIRRORS} -200 -580 0 0 0.2 0.2 {}
T {DIVIDERS} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -450 0 0 {name=RC W=0.35 L=29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -480 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -200 -420 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l3 sig_type=std_logic lab=vss}
T {IR puts the mirror drains at 0.3 V} -180 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MC0 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l4 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l6 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l7 sig_type=std_logic lab=vss}
T {gm/Id 16, within 0.5 % down to 0.36 V out} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MM0 W=8 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l8 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l9 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
T {L 4 for matching, gm/Id 10} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MC1 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l12 sig_type=std_logic lab=ife}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l14 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MM1 W=8 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l16 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l17 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MC2 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l20 sig_type=std_logic lab=ivga}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l22 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MM2 W=8 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l24 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l25 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l27 sig_type=std_logic lab=vss}
T {VDD/3, 8 of 24 units to vss, 3.6 uA} 20 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=R1_2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 230 0 0 {name=l32 sig_type=std_logic lab=vcm_fe_2}
C {devices/lab_pin.sym} 80 200 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R1_3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l34 sig_type=std_logic lab=vcm_fe_2}
C {devices/lab_pin.sym} 200 230 0 0 {name=l35 sig_type=std_logic lab=vcm_fe_3}
C {devices/lab_pin.sym} 180 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R1_4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l37 sig_type=std_logic lab=vcm_fe_3}
C {devices/lab_pin.sym} 300 230 0 0 {name=l38 sig_type=std_logic lab=vcm_fe_4}
C {devices/lab_pin.sym} 280 200 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R1_5 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l40 sig_type=std_logic lab=vcm_fe_4}
C {devices/lab_pin.sym} 400 230 0 0 {name=l41 sig_type=std_logic lab=vcm_fe_5}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=R1_6 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l43 sig_type=std_logic lab=vcm_fe_5}
C {devices/lab_pin.sym} 500 230 0 0 {name=l44 sig_type=std_logic lab=vcm_fe_6}
C {devices/lab_pin.sym} 480 200 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R1_7 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l46 sig_type=std_logic lab=vcm_fe_6}
C {devices/lab_pin.sym} 600 230 0 0 {name=l47 sig_type=std_logic lab=vcm_fe_7}
C {devices/lab_pin.sym} 580 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=R1_8 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=l49 sig_type=std_logic lab=vcm_fe_7}
C {devices/lab_pin.sym} 700 230 0 0 {name=l50 sig_type=std_logic lab=vcm_fe_8}
C {devices/lab_pin.sym} 680 200 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R1_9 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l52 sig_type=std_logic lab=vcm_fe_8}
C {devices/lab_pin.sym} 800 230 0 0 {name=l53 sig_type=std_logic lab=vcm_fe_9}
C {devices/lab_pin.sym} 780 200 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=R1_10 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l55 sig_type=std_logic lab=vcm_fe_9}
C {devices/lab_pin.sym} 900 230 0 0 {name=l56 sig_type=std_logic lab=vcm_fe_10}
C {devices/lab_pin.sym} 880 200 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R1_11 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l58 sig_type=std_logic lab=vcm_fe_10}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l59 sig_type=std_logic lab=vcm_fe_11}
C {devices/lab_pin.sym} 980 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 200 0 0 {name=R1_12 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l61 sig_type=std_logic lab=vcm_fe_11}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l62 sig_type=std_logic lab=vcm_fe_12}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R1_13 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l64 sig_type=std_logic lab=vcm_fe_12}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l65 sig_type=std_logic lab=vcm_fe_13}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=R1_14 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l67 sig_type=std_logic lab=vcm_fe_13}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l68 sig_type=std_logic lab=vcm_fe_14}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R1_15 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l70 sig_type=std_logic lab=vcm_fe_14}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l71 sig_type=std_logic lab=vcm_fe_15}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=R1_16 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l73 sig_type=std_logic lab=vcm_fe_15}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l74 sig_type=std_logic lab=vcm_fe_16}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R1_17 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l76 sig_type=std_logic lab=vcm_fe_16}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l77 sig_type=std_logic lab=vcm_fe}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 200 0 0 {name=R1_18 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l79 sig_type=std_logic lab=vcm_fe}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l80 sig_type=std_logic lab=vcm_fe_18}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=R1_19 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l82 sig_type=std_logic lab=vcm_fe_18}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l83 sig_type=std_logic lab=vcm_fe_19}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 200 0 0 {name=R1_20 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l85 sig_type=std_logic lab=vcm_fe_19}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l86 sig_type=std_logic lab=vcm_fe_20}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R1_21 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l88 sig_type=std_logic lab=vcm_fe_20}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l89 sig_type=std_logic lab=vcm_fe_21}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 200 0 0 {name=R1_22 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l91 sig_type=std_logic lab=vcm_fe_21}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l92 sig_type=std_logic lab=vcm_fe_22}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=R1_23 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l94 sig_type=std_logic lab=vcm_fe_22}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l95 sig_type=std_logic lab=vcm_fe_23}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 200 0 0 {name=R1_24 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 170 0 0 {name=l97 sig_type=std_logic lab=vcm_fe_23}
C {devices/lab_pin.sym} 2300 230 0 0 {name=l98 sig_type=std_logic lab=vcm_fe_24}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=R1_25 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l100 sig_type=std_logic lab=vcm_fe_24}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 200 0 0 {name=CF1_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 170 0 0 {name=l103 sig_type=std_logic lab=vcm_fe}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l104 sig_type=std_logic lab=vss}
T {3.6 pF, divider noise rolls off at 350 kHz} 2620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 200 0 0 {name=CF1_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l105 sig_type=std_logic lab=vcm_fe}
C {devices/lab_pin.sym} 2700 230 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=R2_1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 420 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 480 0 0 {name=l108 sig_type=std_logic lab=vcm_vga_1}
C {devices/lab_pin.sym} -20 450 0 0 {name=l109 sig_type=std_logic lab=vss}
T {0.45 VDD, 9 of 20 units to vss, 4.3 uA} 20 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 450 0 0 {name=R2_2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 420 0 0 {name=l110 sig_type=std_logic lab=vcm_vga_1}
C {devices/lab_pin.sym} 100 480 0 0 {name=l111 sig_type=std_logic lab=vcm_vga_2}
C {devices/lab_pin.sym} 80 450 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 450 0 0 {name=R2_3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 420 0 0 {name=l113 sig_type=std_logic lab=vcm_vga_2}
C {devices/lab_pin.sym} 200 480 0 0 {name=l114 sig_type=std_logic lab=vcm_vga_3}
C {devices/lab_pin.sym} 180 450 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 450 0 0 {name=R2_4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 420 0 0 {name=l116 sig_type=std_logic lab=vcm_vga_3}
C {devices/lab_pin.sym} 300 480 0 0 {name=l117 sig_type=std_logic lab=vcm_vga_4}
C {devices/lab_pin.sym} 280 450 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 450 0 0 {name=R2_5 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 420 0 0 {name=l119 sig_type=std_logic lab=vcm_vga_4}
C {devices/lab_pin.sym} 400 480 0 0 {name=l120 sig_type=std_logic lab=vcm_vga_5}
C {devices/lab_pin.sym} 380 450 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 450 0 0 {name=R2_6 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 420 0 0 {name=l122 sig_type=std_logic lab=vcm_vga_5}
C {devices/lab_pin.sym} 500 480 0 0 {name=l123 sig_type=std_logic lab=vcm_vga_6}
C {devices/lab_pin.sym} 480 450 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=R2_7 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 420 0 0 {name=l125 sig_type=std_logic lab=vcm_vga_6}
C {devices/lab_pin.sym} 600 480 0 0 {name=l126 sig_type=std_logic lab=vcm_vga_7}
C {devices/lab_pin.sym} 580 450 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 450 0 0 {name=R2_8 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 420 0 0 {name=l128 sig_type=std_logic lab=vcm_vga_7}
C {devices/lab_pin.sym} 700 480 0 0 {name=l129 sig_type=std_logic lab=vcm_vga_8}
C {devices/lab_pin.sym} 680 450 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 450 0 0 {name=R2_9 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 420 0 0 {name=l131 sig_type=std_logic lab=vcm_vga_8}
C {devices/lab_pin.sym} 800 480 0 0 {name=l132 sig_type=std_logic lab=vcm_vga_9}
C {devices/lab_pin.sym} 780 450 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 450 0 0 {name=R2_10 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 420 0 0 {name=l134 sig_type=std_logic lab=vcm_vga_9}
C {devices/lab_pin.sym} 900 480 0 0 {name=l135 sig_type=std_logic lab=vcm_vga_10}
C {devices/lab_pin.sym} 880 450 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=R2_11 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l137 sig_type=std_logic lab=vcm_vga_10}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l138 sig_type=std_logic lab=vcm_vga}
C {devices/lab_pin.sym} 980 450 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 450 0 0 {name=R2_12 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l140 sig_type=std_logic lab=vcm_vga}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l141 sig_type=std_logic lab=vcm_vga_12}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 450 0 0 {name=R2_13 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l143 sig_type=std_logic lab=vcm_vga_12}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l144 sig_type=std_logic lab=vcm_vga_13}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 450 0 0 {name=R2_14 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l146 sig_type=std_logic lab=vcm_vga_13}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l147 sig_type=std_logic lab=vcm_vga_14}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 450 0 0 {name=R2_15 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l149 sig_type=std_logic lab=vcm_vga_14}
C {devices/lab_pin.sym} 1400 480 0 0 {name=l150 sig_type=std_logic lab=vcm_vga_15}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 450 0 0 {name=R2_16 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l152 sig_type=std_logic lab=vcm_vga_15}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l153 sig_type=std_logic lab=vcm_vga_16}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 450 0 0 {name=R2_17 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 420 0 0 {name=l155 sig_type=std_logic lab=vcm_vga_16}
C {devices/lab_pin.sym} 1600 480 0 0 {name=l156 sig_type=std_logic lab=vcm_vga_17}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 450 0 0 {name=R2_18 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 420 0 0 {name=l158 sig_type=std_logic lab=vcm_vga_17}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l159 sig_type=std_logic lab=vcm_vga_18}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 450 0 0 {name=R2_19 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 420 0 0 {name=l161 sig_type=std_logic lab=vcm_vga_18}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l162 sig_type=std_logic lab=vcm_vga_19}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 450 0 0 {name=R2_20 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l164 sig_type=std_logic lab=vcm_vga_19}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 450 0 0 {name=CF2_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 420 0 0 {name=l167 sig_type=std_logic lab=vcm_vga}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l168 sig_type=std_logic lab=vss}
T {3.6 pF, divider noise rolls off at 430 kHz} 2120 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 450 0 0 {name=CF2_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 420 0 0 {name=l169 sig_type=std_logic lab=vcm_vga}
C {devices/lab_pin.sym} 2200 480 0 0 {name=l170 sig_type=std_logic lab=vss}
T {PSEUDO-RESISTOR SINK BIAS} 1000 -580 0 0 0.2 0.2 {}
T {Three 1/16 to 1/20 steps of one 0.42/8 unit take 0.5 uA down to 25 pA a sink.
mult is kept to these bias diodes, whose units need no mismatch of their own.} 1000 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MR0 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l901 sig_type=std_logic lab=pr1}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l902 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l903 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l904 sig_type=std_logic lab=vss}
T {1/19 of MM0, 0.5 uA} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MR1 W=0.42 L=8 nf=1 mult=20 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l905 sig_type=std_logic lab=pr1}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l906 sig_type=std_logic lab=pr1}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l907 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l908 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MR2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l909 sig_type=std_logic lab=pr2}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l910 sig_type=std_logic lab=pr1}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l911 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l912 sig_type=std_logic lab=vdd}
T {26 nA} 1340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MR3 W=0.42 L=8 nf=1 mult=16 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l913 sig_type=std_logic lab=pr2}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l914 sig_type=std_logic lab=pr2}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l915 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l916 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MR4 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l917 sig_type=std_logic lab=pr3}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l918 sig_type=std_logic lab=pr2}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l919 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l920 sig_type=std_logic lab=vss}
T {1.6 nA} 1640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MR5 W=0.42 L=8 nf=1 mult=16 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l921 sig_type=std_logic lab=pr3}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l922 sig_type=std_logic lab=pr3}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l923 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l924 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MR6 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l925 sig_type=std_logic lab=prbias}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l926 sig_type=std_logic lab=pr3}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l927 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l928 sig_type=std_logic lab=vdd}
T {100 pA} 1940 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MR7 W=0.42 L=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l929 sig_type=std_logic lab=prbias}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l930 sig_type=std_logic lab=prbias}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l931 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l932 sig_type=std_logic lab=vss}
T {25 pA in each 0.42/8 sink, 3e10 Ohm an element at ff_hot} 1940 -50 0 0 0.2 0.2 {}
