* BRIDGE
* Thevenin bridge on a supply of its own that follows the IP's: 500 Ohm a line from VDD/2 + cm_shift +- vd/2,
* with the common mode moving by cm_step over 50 us at 0.5 ms
.param ramp=20u
vbridge brsup 0 pwl(0 {supply_start} {ramp} {vdd})
ebmid brmid 0 brsup 0 0.5
vbcm brcm brmid pwl(0 {cm_shift} 0.5m {cm_shift} 0.55m {cm_shift + cm_step})
ebp bp brcm vdn 0 0.5
ebn bn brcm vdn 0 -0.5
rbp bp inp 500
rbn bn inn 500

* PHASES
* driven through 100 Ohm
rph1 ph1src ph1 100
rph2 ph2src ph2 100

* SUPPLY, REFERENCE CURRENT AND RANGE
vsupply supply 0 pwl(0 {supply_start} {ramp} {vdd})
iref supply ibias 10u
vrange range 0 {range_level}
