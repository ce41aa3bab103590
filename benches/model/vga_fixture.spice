.include ../sources.spice

* PHASES
* as the chain fixture's
vph1 ph1src 0 pulse({vdd} 0 99.895u 5n 5n 100.1u 200u)
vph2 ph2src 0 pulse(0 {vdd} 100u 5n 5n 99.89u 200u)

* STEPPED SQUARE
* The bridge carries vd = stair times a unit square. The square's edges fall in the middle of the
* phase gaps, and the deck's stair source steps with its rising edges.
vsquare square 0 pulse(1 -1 99.945u 5n 5n 99.995u 200u)
bvd vdn 0 v = v(stair) * v(square)

* VGA
* out of reset, loaded by the demodulator and the low-pass
xbias ibias ife ivga vcm_fe vcm_vga prb supply 0 bias
xvga inp inn vgop vgon range 0 0 vcm_vga ivga prb supply 0 vga
xdemod vgop vgon dmp dmn ph1 ph2 supply 0 demodulator
xlowpass dmp dmn outp outn 0 lowpass
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
set wr_singlescale
run
foreach at 1u $last_level
  meas tran vgp_level find v(xvga.vgp) at=$at
  meas tran vgn_level find v(xvga.vgn) at=$at
  meas tran vcm_level find v(vcm_vga) at=$at
  echo "vga levels at $at: vga_vgp=$&vgp_level vga_vgn=$&vgn_level vcm_vga=$&vcm_level"
end
* The record keeps the simulator's own time points, with the breakpoints at every edge, so that
* half-period windows that start in the middle of an edge are not smeared by a linearized grid.
let vin = v(inp) - v(inn)
let vout = v(vgop) - v(vgon)
wrdata $record vin vout v(ph1)
.endc
