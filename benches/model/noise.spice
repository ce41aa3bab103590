* INPUT NOISE
* at 5 kHz, then swept into noise.dat as frequency and nV/rtHz
.control
set num_threads=1
set wr_singlescale
op
echo "levels: fe_vgp=$&v(xdut.xfe.vgp) fe_vgn=$&v(xdut.xfe.vgn) vcm_fe=$&v(xdut.vcm_fe) vga_vgp=$&v(xdut.xvga.vgp) vga_vgn=$&v(xdut.xvga.vgn) vcm_vga=$&v(xdut.vcm_vga)"
noise v(outp, outn) vd lin 1 5k 5k 1
setplot noise1
let en_nv = inoise_spectrum * 1e9
echo "noise at 5 kHz: $&en_nv nV/rtHz"
noise v(outp, outn) vd dec 10 10 1meg
setplot noise2
let en_nv = inoise_spectrum * 1e9
wrdata noise.dat en_nv
.endc
