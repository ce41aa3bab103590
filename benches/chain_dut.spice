xdut inp inn outp outn ph1 ph2 range ibias supply 0 verchop
cloadp outp 0 2p
cloadn outn 0 2p
