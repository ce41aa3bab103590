.include sources.spice

* PLATEAUS AND PHASES
* 0, +40 uV and -40 uV, 2.6 ms each; 5 kHz phases with 100 ns gaps and 5 ns edges, ph1 high at t = 0
vd vdn 0 dc 0 pwl(0 0 2.6m 0 2.601m 40u 5.2m 40u 5.201m -40u 8.8m -40u)
vph1 ph1src 0 pulse({vdd} 0 99.895u 5n 5n 100.1u 200u)
vph2 ph2src 0 pulse(0 {vdd} 100u 5n 5n 99.89u 200u)

.include chain_dut.spice

.control
set num_threads=1
run
meas tran supply_avg avg i(vsupply) from=1m to=2.6m
let idd_ua = -supply_avg * 1e6
echo "idd_ua = $&idd_ua"
let vga_headroom = v(supply) - v(xdut.xvga.tail)
meas tran vga_tail_headroom_v avg vga_headroom from=1m to=2.6m
echo "vga_tail_headroom_v = $&vga_tail_headroom_v"

* virtual grounds at the start, 2 ms on and at the end
foreach at 1u 2m 7.75m
  meas tran fe_vgp find v(xdut.xfe.vgp) at=$at
  meas tran fe_vgn find v(xdut.xfe.vgn) at=$at
  meas tran vga_vgp find v(xdut.xvga.vgp) at=$at
  meas tran vga_vgn find v(xdut.xvga.vgn) at=$at
  meas tran vcm_fe find v(xdut.vcm_fe) at=$at
  meas tran vcm_vga find v(xdut.vcm_vga) at=$at
  echo "levels at $at: fe_vgp=$&fe_vgp fe_vgn=$&fe_vgn vcm_fe=$&vcm_fe vga_vgp=$&vga_vgp vga_vgn=$&vga_vgn vcm_vga=$&vcm_vga"
end

* the stages' re-arms over the plateaus: the front-end window (rec_fe, high while open) and the
* VGA's reset line, each near 0 V unless a stage re-armed after 1 ms
meas tran rec_fe_max max v(xdut.rec_fe) from=1m to=7.75m
meas tran vga_reset_max max v(xdut.xvga.reset) from=1m to=7.75m
echo "re-arm levels after 1 ms: rec_fe_max=$&rec_fe_max vga_reset_max=$&vga_reset_max"
linearize v(outp) v(outn) v(vdn) v(ph1)
let vout = v(outp) - v(outn)
wrdata chain.dat vout v(vdn) v(ph1)
.endc
