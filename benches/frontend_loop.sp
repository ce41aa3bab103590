drawn front end, OTA loop gain in its feedback network
* The loop is broken between the OTA's outputs (otap, otan) and all that they drive. The load is the
* VGA's input array with its far plates on a held virtual ground.
.param range_level={vdd} cm_shift=0 cm_step=0 supply_start={vdd}
.include static_fixture.spice

xbias ibias ife ivga vcm_fe vcm_vga prb supply 0 bias
xfe inp inn outp outn otap otan ph1 ph2 0 vcm_fe vcm_vga ife prb supply 0 frontend
xload outp outn vcm_vga vcm_vga vcm_vga vcm_vga vcm_vga vcm_vga 0 vga_caps
rivga supply ivga 100k

.nodeset v(xfe.xota.stage1_p)={0.3 * vdd} v(xfe.xota.stage1_n)={0.3 * vdd} v(xfe.xota.tail)={0.33 * vdd + 0.6}
.nodeset v(outp)={0.33 * vdd} v(outn)={0.33 * vdd} v(otap)={0.33 * vdd} v(otan)={0.33 * vdd}

.include loop_injection.spice

* virtual grounds at the operating point
.control
setplot op1
echo "levels: xfe_vgp=$&v(xfe.vgp) xfe_vgn=$&v(xfe.vgn) vcm_fe=$&v(vcm_fe)"
.endc
.end
