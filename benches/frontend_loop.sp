drawn front end alone, OTA loop gain in its feedback network
* The loop is broken between the OTA's outputs (otap, otan) and all that they drive. Only the front
* end is a cell here, so the row judges its extraction alone. Its feeds stand for the bias cell's
* outputs: a 10 uA sink on ib (the cascoded mirror of ibias), vcm_fe and vesc from res_high_po
* dividers of vdd in the bias cell's ratios, and prb from 100 pA into four 0.42/8 diodes, as
* there. The load is the VGA's input array, 100 units of 4.85 um a side, with its far plates on a
* held virtual ground.
.param range_level={vdd} cm_shift=0 cm_step=0 supply_start={vdd}
.include static_fixture.spice

xfe inp inn outp outn otap otan ph1 ph2 0 rec vcm_fe vesc ife prb supply 0 frontend

* BIAS FEEDS
iife ife 0 10u
* vcm_fe = VDD/3: 16 of 24 units above, 8 below
xrf1 vcm_fe supply 0 sky130_fd_pr__res_high_po W=0.35 L=320
xrf2 0 vcm_fe 0 sky130_fd_pr__res_high_po W=0.35 L=160
xcf vcm_fe 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=2 m=2
* vesc = vcm_vga = 0.45 VDD: 11 of 20 units above, 9 below
xre1 vesc supply 0 sky130_fd_pr__res_high_po W=0.35 L=220
xre2 0 vesc 0 sky130_fd_pr__res_high_po W=0.35 L=180
xce vesc 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=2 m=2
iprb supply prb 100p
xprb prb prb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 mult=4 m=4

* LOAD: the VGA's input capacitors, far plates held at vcm_vga
xlp vgl_p outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 mult=100 m=100
xln vgl_n outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 mult=100 m=100
vgl_p vgl_p vesc 0
vgl_n vgl_n vesc 0

.include loop_injection.spice

* levels at the two operating points (range low, then high): the virtual grounds, the references, the element bias, and the
* recovery window's tail against its replica (ref) with its output (rec, low while closed)
.control
foreach plot op1 op2
  setplot $plot
  echo "levels in $plot: range=$&v(range) xfe_vgp=$&v(xfe.vgp) xfe_vgn=$&v(xfe.vgn) vcm_fe=$&v(vcm_fe) vesc=$&v(vesc) prb=$&v(prb) outp=$&v(outp) outn=$&v(outn) tail=$&v(xfe.tail) ref=$&v(xfe.xrec_ref) rec=$&v(rec)"
end
.endc
.end
