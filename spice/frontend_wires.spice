* ESTIMATED WIRE LOADS
* Cin bottom plates on met3 over field, about 5,000 um2 a side, and the chopper's wiring
cwchp chp vss 150f
cwchn chn vss 150f
* top-plate straps and the run to the input pair's gates
cwvgp vgp vss 40f
cwvgn vgn vss 40f
* phase lines pass the array edge, with equal coupling into both sides
cwph1p ph1 vgp 0.02f
cwph1n ph1 vgn 0.02f
cwph2p ph2 vgp 0.02f
cwph2n ph2 vgn 0.02f
* outputs run to the VGA input array
cwop outp vss 80f
cwon outn vss 80f
* output strap beside the virtual-ground strap, across Cf
cwfp vgp outn 0.5f
cwfn vgn outp 0.5f
