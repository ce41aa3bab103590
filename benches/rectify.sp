DC elements with the full-scale 5 kHz square across them
* Each pair of virtual grounds is held at its vcm plus an offset while the stage's full-scale output
* square drives the far ends of its elements. The offset at which the elements drive no mean
* current is the common-mode shift that the square leaves on the floating virtual grounds.
.param swing_fe=4m swing_vga=0.4
vsupply supply 0 {vdd}
iref supply ibias 10u
xbias ibias ife ivga vcm_fe vcm_vga prb supply 0 bias
vsquare square 0 pulse(-1 1 0 5n 5n 99.995u 200u)
vshift shift 0 0

* FRONT END
* 80 uV full scale times 100 gives 8 mV differential, 4 mV a side
efep fe_outp vcm_fe square 0 {swing_fe}
efen fe_outn vcm_fe square 0 {-swing_fe}
efeh fe_hold vcm_fe shift 0 1
vfep fe_vgp fe_hold 0
vfen fe_vgn fe_hold 0
xfep fe_vgp fe_outn fe_ga vcm_fe prb 0 0 pseudo_resistor
xfen fe_vgn fe_outp fe_ga vcm_fe prb 0 0 pseudo_resistor

* VGA
* 0.4 V a side at the output; the elements hang from the eighth taps of the CMFB sense string
evgp vga_outp vcm_vga square 0 {swing_vga}
evgn vga_outn vcm_vga square 0 {-swing_vga}
xrsp1 tapp vga_outp 0 sky130_fd_pr__res_high_po w=0.35 l=2800
xrsp2 cms tapp 0 sky130_fd_pr__res_high_po w=0.35 l=400
xrsn1 tapn vga_outn 0 sky130_fd_pr__res_high_po w=0.35 l=2800
xrsn2 cms tapn 0 sky130_fd_pr__res_high_po w=0.35 l=400
evgh vga_hold vcm_vga shift 0 1
vvgp vga_vgp vga_hold 0
vvgn vga_vgn vga_hold 0
xvgp vga_vgp tapn vga_ga vcm_vga prb 0 0 pseudo_resistor
xvgn vga_vgn tapp vga_ga vcm_vga prb 0 0 pseudo_resistor

.control
set num_threads=1
shell rm -f rectify.dat
foreach offset -0.08 -0.04 -0.02 -0.01 0 0.01 0.02 0.04 0.08
  alter vshift dc = $offset
  tran 0.5u 1m 0 0.5u
  meas tran fe_p avg i(vfep) from=0.6m to=1m
  meas tran fe_n avg i(vfen) from=0.6m to=1m
  meas tran vga_p avg i(vvgp) from=0.6m to=1m
  meas tran vga_n avg i(vvgn) from=0.6m to=1m
  let fe_current = fe_p + fe_n
  let vga_current = vga_p + vga_n
  echo "$offset $&fe_current $&vga_current" >> rectify.dat
end
.endc
.end
