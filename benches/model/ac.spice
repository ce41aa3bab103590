* UNCHOPPED RESPONSES
* The deck sets record, the file that takes frequency and the four responses in dB.
.control
set num_threads=1
set wr_singlescale
* An explicit op first: the analysis then starts from it, where its own operating point has
* been seen to settle in a wrong state of the front-end OTA.
op
echo "levels: fe_vgp=$&v(xdut.xfe.vgp) fe_vgn=$&v(xdut.xfe.vgn) vcm_fe=$&v(xdut.vcm_fe) vga_vgp=$&v(xdut.xvga.vgp) vga_vgn=$&v(xdut.xvga.vgn) vcm_vga=$&v(xdut.vcm_vga)"
echo "outputs: outp=$&v(outp) outn=$&v(outn)"
ac dec 20 1m 100meg
let front_end = db((v(xdut.feop) - v(xdut.feon)) / (v(xdut.xfe.chp) - v(xdut.xfe.chn)))
let vga = db((v(xdut.vgop) - v(xdut.vgon)) / (v(xdut.feop) - v(xdut.feon)))
let lowpass = db((v(outp) - v(outn)) / (v(xdut.vgop) - v(xdut.vgon)))
let chain = db(v(xdut.vgop) - v(xdut.vgon))
wrdata $record front_end vga lowpass chain
.endc
