chopped chain, range high, from a supply ramp
* supply and bridge ramp from zero over ramp (20 us unless set), phases and ibias running from the start
.param range_level={vdd} cm_shift=0 cm_step=0 supply_start=0
.include ../spice/frontend.spice
.include ../spice/vga.spice
.include ../spice/verchop.spice
.tran 0.5u 7.801m 0 0.5u uic
.include chain_fixture.spice
.end
