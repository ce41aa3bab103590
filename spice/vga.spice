.subckt vga inp inn outp outn range rst rec vcm ib prb vdd vss
xnetwork inp inn vgp vgn outp outn tapp tapn range reset boost vcm prb vdd vss vga_network
xota vgp vgn outp outn outp outn tapp tapn tail vcm ib vdd vss vga_ota

* RECOVERY
* The reset switches close on the power-up reset, and for a pulse each time the pair's tail
* leaves its window, until it is back. After each re-arm and each range edge, boost runs the DC
* elements hard for about 0.6 ms and then fades, so that Cf2 settles to the mean of the chopped
* signal. While the front end re-arms (rec) and for about 0.3 ms after, this stage neither re-arms
* nor boosts: either would store the front end's excursion as output DC.
xrecover tail rst rec range reset boost vcm ib vdd vss vga_recover
.ends vga

* FEEDBACK NETWORK
* Cf2 alone on range high; range low joins the 9-unit bank across it.
.subckt vga_network inp inn vgp vgn outp outn tapp tapn range rst boost vcm prb vdd vss
xcaps inp inn vgp vgn outn outp bankp bankn vss vga_caps
xrsp bankp outn vcm range vdd vss range_switch
xrsn bankn outp vcm range vdd vss range_switch
* The DC elements take an eighth of the output swing from taps on the CMFB sense string, which
* leaves their replica gates headroom at 1.62 V when cold. The tap gives the stage a DC gain of 8.
xprp vgp tapn prga vcm prb boost vss pseudo_resistor
xprn vgn tapp prga vcm prb boost vss pseudo_resistor

* RESET
* The power-up reset is released after the front end's, so this stage absorbs the front end's
* release step; the recovery's window closes the switches again while it is out.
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
