unchopped chain, input noise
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
noise v(outp, outn) vd lin 1 5k 5k 1
setplot noise1
let en_nv = inoise_spectrum * 1e9
echo "en_nv = $&en_nv"
print all > noise_devices.txt
.endc
.end
