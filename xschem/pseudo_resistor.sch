v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=ga}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=boost}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
T {ELEMENT} -400 -250 0 0 0.3 0.3 {}
T {Back to back, each device with its well on its own source and its gate a replica's Vsg below it,
so the current saturates at the same value in either direction and a square across the element
is not rectified. The a side is referred to vcm, where the virtual ground sits. The two cells
of a stage share ga, so the noise of its replica and sink reaches both virtual grounds alike.} -400 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA W=0.42 L=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=a}
T {1/15 of a replica finger, about 1/10 of its current} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MB W=0.42 L=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=b}
T {REPLICAS} -400 150 0 0 0.3 0.3 {}
T {Single fingers repeated, as the kit models a narrow nf device unlike its single fingers} -400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MRA1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MRA2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 330 0 1 {name=l13 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 180 300 0 0 {name=l14 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 220 270 0 1 {name=l15 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 300 0 1 {name=l16 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MRA3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 330 0 1 {name=l17 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 380 300 0 0 {name=l18 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 420 270 0 1 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 300 0 1 {name=l20 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MRA4 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 330 0 1 {name=l21 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 620 270 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 300 0 1 {name=l24 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MRA5 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 330 0 1 {name=l25 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 820 270 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MRA6 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l29 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 980 300 0 0 {name=l30 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l32 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MRA7 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l33 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l36 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MRA8 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l37 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l38 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l40 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MRB1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 530 0 1 {name=l41 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 470 0 1 {name=l43 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MRB2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 530 0 1 {name=l45 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 180 500 0 0 {name=l46 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 220 470 0 1 {name=l47 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 500 0 1 {name=l48 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MRB3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 530 0 1 {name=l49 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 380 500 0 0 {name=l50 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 420 470 0 1 {name=l51 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 500 0 1 {name=l52 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MRB4 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 530 0 1 {name=l53 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 580 500 0 0 {name=l54 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 620 470 0 1 {name=l55 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 620 500 0 1 {name=l56 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MRB5 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 530 0 1 {name=l57 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 780 500 0 0 {name=l58 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 820 470 0 1 {name=l59 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 820 500 0 1 {name=l60 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MRB6 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l61 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 980 500 0 0 {name=l62 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l63 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l64 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MRB7 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l65 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l66 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l67 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l68 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MRB8 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l69 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l70 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l71 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l72 sig_type=std_logic lab=b}
T {SINKS} -400 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MSA W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 720 0 1 {name=l73 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -20 750 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 780 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 750 0 1 {name=l76 sig_type=std_logic lab=vss}
T {25 pA from the bias cell} 40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MSB W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 720 0 1 {name=l77 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 380 750 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 780 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 750 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MBA W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 720 0 1 {name=lMBA1 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 780 750 0 0 {name=lMBA2 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 820 780 0 1 {name=lMBA3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 750 0 1 {name=lMBA4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MBB W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 720 0 1 {name=lMBB1 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1180 750 0 0 {name=lMBB2 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1220 780 0 1 {name=lMBB3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 750 0 1 {name=lMBB4 sig_type=std_logic lab=vss}
T {boost sinks, off at rest: the stage's recovery cell raises boost} 800 800 0 0 0.2 0.2 {}
