chopped chain, range high, recovery from six events in one run
.param range_level={vdd} cm_shift=-0.15 cm_step=0.3 supply_start=0
.include ../spice/frontend.spice
.include ../spice/vga.spice
.include ../spice/verchop.spice
.include sources.spice
.include chain_dut.spice

* TIMELINE
* After each event, recovery at vd = -step, then a plateau at +step and one at -step, each of four
* chopping periods to settle and eight to average. The overload ends at its event. These times
* follow the include of sources.spice, whose defaults they replace.
.param recovery=2m plateau=2.4m span={recovery + 2 * plateau} overload=2m
.param step=40u overload_level=800u
.param ramp=1m
.param phases_at=2m
.param cm_step_at={phases_at + span}
.param cm_back_at={cm_step_at + span}
.param overload_at={cm_back_at + span + overload}
.param range_low_at={overload_at + span}
.param range_high_at={range_low_at + span}
* event times for the control section
.csparam ramp_at={phases_at} cm_up_at={cm_step_at} cm_down_at={cm_back_at} overload_at={overload_at}
.csparam range_low_at={range_low_at} range_high_at={range_high_at} recovery={recovery} span={span}

* PHASES
* both low until phases_at, then ph1 first, 100 ns gaps and 5 ns edges
vph1 ph1src 0 pulse(0 {vdd} {phases_at} 5n 5n 99.89u 200u)
vph2 ph2src 0 pulse(0 {vdd} {phases_at + 100u} 5n 5n 99.89u 200u)

* INPUT
* Each event comes with -step at the input, so that a stage re-armed in the middle of a chopped
* signal shows in the pair that follows. Each pair steps over 1 us.
.func plus(t) {t + recovery}
.func minus(t) {t + recovery + plateau}
.func back(t) {t + span}
vd vdn 0 dc 0 pwl(0 {-step}
+ {plus(phases_at)} {-step} {plus(phases_at) + 1u} {step} {minus(phases_at)} {step} {minus(phases_at) + 1u} {-step}
+ {plus(cm_step_at)} {-step} {plus(cm_step_at) + 1u} {step} {minus(cm_step_at)} {step} {minus(cm_step_at) + 1u} {-step}
+ {plus(cm_back_at)} {-step} {plus(cm_back_at) + 1u} {step} {minus(cm_back_at)} {step} {minus(cm_back_at) + 1u} {-step}
+ {back(cm_back_at)} {-step} {back(cm_back_at) + 1u} {overload_level} {overload_at} {overload_level} {overload_at + 1u} {-step}
+ {plus(overload_at)} {-step} {plus(overload_at) + 1u} {step} {minus(overload_at)} {step} {minus(overload_at) + 1u} {-step}
+ {plus(range_low_at)} {-step} {plus(range_low_at) + 1u} {step} {minus(range_low_at)} {step} {minus(range_low_at) + 1u} {-step}
+ {plus(range_high_at)} {-step} {plus(range_high_at) + 1u} {step} {minus(range_high_at)} {step} {minus(range_high_at) + 1u} {-step})

* RECORD
* Only the record's nodes are kept, since the run is long, and the step is held to 1 us (the
* chain benches take 0.5 us): each figure is an average over whole half periods of 100 us.
.save v(outp) v(outn) v(vdn) v(ph1) v(range) v(xdut.xfe.vgp) v(xdut.xfe.vgn) v(xdut.vcm_fe)
.save v(xdut.xvga.vgp) v(xdut.xvga.vgn) v(xdut.vcm_vga) v(xdut.vgop) v(xdut.vgon)
.tran 1u {back(range_high_at) + 1u} 0 1u uic

.control
set num_threads=1
run
linearize
let vout = v(outp) - v(outn)
set wr_singlescale
wrdata recover.dat vout v(vdn) v(ph1) v(range) v(xdut.xfe.vgp) v(xdut.xfe.vgn) v(xdut.vcm_fe) v(xdut.xvga.vgp) v(xdut.xvga.vgn) v(xdut.vcm_vga) v(xdut.vgop) v(xdut.vgon)

* events: name, time, the time its virtual grounds are read, the end of its pair
shell rm -f events.txt
foreach event ramp cm_up cm_down overload range_low range_high
  set name = "{$event}_at"
  let at = $name
  let settled = at + recovery
  let end = at + span
  echo "$event $&at $&settled $&end" >> events.txt
end
.endc
.end
