v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=rst}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
T {T SWITCH} -400 -250 0 0 0.3 0.3 {}
T {Node a is a virtual ground behind a pseudo-resistor of up to 1e15 Ohm, so no junction on it may leak.
When open, mid is clamped to vcm, where a also sits, so the a-side junction and channel see no bias.
A plain NMOS here moved the VGA virtual grounds to 0.12 V at tt.} -400 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=mid}
T {minimum size, well on mid} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=b}
T {Well on b, so an output at vdd cannot forward-bias a junction into the clamp and lift vcm.
The clamp feeds the mid junction when the output swings below vcm.} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l9 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 100 0 0 {name=l10 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 320 130 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 320 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {clamp, on while the switch is open} 340 90 0 0 0.2 0.2 {}
T {INVERTER} 600 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l17 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 620 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l20 sig_type=std_logic lab=vss}
