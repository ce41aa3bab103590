* The OTA's outputs (otap, otan) leave the cell apart from the nets that they drive (outp, outn,
* the CMFB sense among them), so a loop bench can break the loop on the extracted layout.
.subckt frontend inp inn outp outn otap otan ph1 ph2 rst rec vcm vesc ib prb vdd vss
xchop inp inn chp chn ph1 ph2 vdd vss input_chopper
xota vgp vgn otap otan outp outn vcm vesc ib tail vdd vss frontend_ota

* FEEDBACK NETWORK
* Cin from each chopper output onto one OTA input, Cf back from the opposite output,
* so outp - outn = +100 (chp - chn).
xcaps chp chn vgp vgn outn outp vss frontend_caps
xprp vgp outn prga vcm prb boost vss pseudo_resistor
xprn vgn outp prga vcm prb boost vss pseudo_resistor

* RECOVERY
* The stage resets itself while its input pair's tail is out of window, and the elements run
* boosted for a settle interval after it. rec carries the window to the VGA.
xrec tail vcm ib rst reset rec boost vdd vss fe_recover

* RESET
* closed across Cf by the power-up reset or the window, so the OTA becomes a unity-gain buffer
* with its inputs at vcm
xrstp vgp outn vcm reset vdd vss reset_switch
xrstn vgn outp vcm reset vdd vss reset_switch
.ends frontend
