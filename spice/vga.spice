.subckt vga inp inn outp outn range rst vcm ib prb vdd vss
xnetwork inp inn vgp vgn outp outn tapp tapn range rst vcm prb vdd vss vga_network
xota vgp vgn outp outn outp outn tapp tapn vcm ib vdd vss vga_ota
.ends vga

* FEEDBACK NETWORK
* Cf2 alone on range high; range low joins the 9-unit bank across it.
.subckt vga_network inp inn vgp vgn outp outn tapp tapn range rst vcm prb vdd vss
xcaps inp inn vgp vgn outn outp bankp bankn vss vga_caps
xrsp bankp outn vcm range vdd vss range_switch
xrsn bankn outp vcm range vdd vss range_switch
* The DC elements take an eighth of the output swing from taps on the CMFB sense string, which
* leaves their replica gates headroom at 1.62 V when cold. The tap gives the stage a DC gain of 8.
xprp vgp tapn prga vcm prb vss pseudo_resistor
xprn vgn tapp prga vcm prb vss pseudo_resistor

* POWER-UP RESET
* released after the front end's, so this stage absorbs the front end's release step
xrstp vgp outn vcm rst vdd vss reset_switch
xrstn vgn outp vcm rst vdd vss reset_switch

* ESTIMATED WIRE LOADS
cwvgp vgp vss 30f
cwvgn vgn vss 30f
cwop outp vss 60f
cwon outn vss 60f
cwbp bankp vss 10f
cwbn bankn vss 10f
* output strap beside the virtual-ground strap, held to 0.5 fF across Cf2
cwfp vgp outn 0.25f
cwfn vgn outp 0.25f
.ends vga_network
