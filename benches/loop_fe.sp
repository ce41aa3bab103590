front-end OTA loop gain in its feedback network
* The loop is broken between the OTA's outputs and everything they drive, the CMFB sense included.
.param range_level={vdd} cm_shift=0 cm_step=0 supply_start={vdd}
.include ../spice/frontend.spice
.include ../spice/vga.spice
.include ../spice/verchop.spice
.include static_fixture.spice

xbias ibias ife ivga vcm_fe vcm_vga prb supply 0 bias
xfe inp inn outp outn otap otan ph1 ph2 0 rec vcm_fe vcm_vga ife prb supply 0 frontend
xvga outp outn vgop vgon range 0 0 vcm_vga ivga prb supply 0 vga
xdemod vgop vgon dmp dmn ph1 ph2 supply 0 demodulator
xlowpass dmp dmn lpp lpn 0 lowpass
cloadp lpp 0 2p
cloadn lpn 0 2p

.include loop_injection.spice

* virtual grounds at the two operating points (range low, then high)
.control
foreach plot op1 op2
  setplot $plot
  echo "levels in $plot: range=$&v(range) xfe_vgp=$&v(xfe.vgp) xfe_vgn=$&v(xfe.vgn) vcm_fe=$&v(vcm_fe) xvga_vgp=$&v(xvga.vgp) xvga_vgn=$&v(xvga.vgn) vcm_vga=$&v(vcm_vga)"
end
.endc
.end
