* EVENT TIMES
* A deck that moves an event sets its time after including this file, since the last .param wins.
* Unset events lie beyond any run.
.param ramp=20u cm_step_at=0.5m cm_back_at=1k range_low_at=2k range_high_at=3k

* BRIDGE
* Thevenin bridge on a supply of its own that follows the IP's: 500 Ohm a line from VDD/2 + cm_shift +- vd/2,
* with the common mode moving by cm_step over 50 us at cm_step_at and back over 50 us at cm_back_at
vbridge brsup 0 pwl(0 {supply_start} {ramp} {vdd})
ebmid brmid 0 brsup 0 0.5
vbcm brcm brmid pwl(0 {cm_shift} {cm_step_at} {cm_shift} {cm_step_at + 50u} {cm_shift + cm_step}
+ {cm_back_at} {cm_shift + cm_step} {cm_back_at + 50u} {cm_shift})
ebp bp brcm vdn 0 0.5
ebn bn brcm vdn 0 -0.5
rbp bp inp 500
rbn bn inn 500

* PHASES
* driven through 100 Ohm
rph1 ph1src ph1 100
rph2 ph2src ph2 100

* SUPPLY, REFERENCE CURRENT AND RANGE
* The range pin falls over 1 us at range_low_at and rises again at range_high_at.
vsupply supply 0 pwl(0 {supply_start} {ramp} {vdd})
iref supply ibias 10u
vrange range 0 pwl(0 {range_level} {range_low_at} {range_level} {range_low_at + 1u} 0
+ {range_high_at} 0 {range_high_at + 1u} {range_level})
