.subckt verchop inp inn outp outn ph1 ph2 range ibias vdd vss
xbias ibias ife ivga vcm_fe vcm_vga prb vdd vss bias
xpor rst_fe rst_vga vdd vss powerup_reset
xfe inp inn feop feon feop feon ph1 ph2 rst_fe rec_fe vcm_fe vcm_vga ife prb vdd vss frontend
xvga feop feon vgop vgon range rst_vga rec_fe vcm_vga ivga prb vdd vss vga
xdemod vgop vgon dmp dmn ph1 ph2 vdd vss demodulator
xlp dmp dmn outp outn vss lowpass

* ESTIMATED WIRE LOADS
* phase lines run the length of the chain to the demodulator
cwph1 ph1 vss 150f
cwph2 ph2 vss 150f
cwfep feop vss 20f
cwfen feon vss 20f
cwvgp vgop vss 40f
cwvgn vgon vss 40f
cwdmp dmp vss 20f
cwdmn dmn vss 20f
cwrfe rst_fe vss 50f
cwrvga rst_vga vss 50f
.ends verchop
