xdut inp inn outp outn ph1 ph2 range ibias supply 0 verchop
cloadp outp 0 2p
cloadn outn 0 2p

* OPERATING POINT
* Start the stage outputs and the VGA OTA's inner nodes at their reference levels. The virtual
* grounds get no nodeset: their DC elements must set them.
.nodeset v(xdut.feop)={0.33 * vdd} v(xdut.feon)={0.33 * vdd}
.nodeset v(xdut.vgop)={0.45 * vdd} v(xdut.vgon)={0.45 * vdd}
.nodeset v(xdut.xvga.xota.xp)={0.36 * vdd} v(xdut.xvga.xota.xn)={0.36 * vdd} v(xdut.xvga.xota.tail)={0.45 * vdd + 0.5} v(xdut.xvga.xota.nbias)={0.37 * vdd} v(xdut.xvga.xota.cmfb)={0.47 * vdd}
