unchopped chain, closed-loop responses
.param range_level={vdd} cm_shift=0 cm_step=0 supply_start={vdd}
.include ../spice/frontend.spice
.include ../spice/vga.spice
.include ../spice/verchop.spice
.include static_fixture.spice
.include chain_dut.spice
.control
set num_threads=1
* An explicit op first: the analysis then starts from it, where its own operating point has
* been seen to settle in a wrong state of the front-end OTA.
op
echo "levels: fe_vgp=$&v(xdut.xfe.vgp) fe_vgn=$&v(xdut.xfe.vgn) vcm_fe=$&v(xdut.vcm_fe) vga_vgp=$&v(xdut.xvga.vgp) vga_vgn=$&v(xdut.xvga.vgn) vcm_vga=$&v(xdut.vcm_vga)"
ac dec 20 1m 100meg
let front_end = db((v(xdut.feop) - v(xdut.feon)) / (v(xdut.xfe.chp) - v(xdut.xfe.chn)))
let vga = db((v(xdut.vgop) - v(xdut.vgon)) / (v(xdut.feop) - v(xdut.feon)))
let chain = db(v(xdut.vgop) - v(xdut.vgon))
wrdata ac.dat front_end vga chain
.endc
.end
