virtual grounds held for 2 s, unchopped chain
* The DC elements hold the virtual grounds at a few pA, so a wrong level or a slow drift shows only
* over seconds. The chain is held from its operating point and again from a supply ramp.
.param range_level={vdd} cm_shift=0 cm_step=0 supply_start={vdd}
.include ../spice/frontend.spice
.include ../spice/vga.spice
.include ../spice/verchop.spice
.include static_fixture.spice
.include chain_dut.spice
.control
set num_threads=1
foreach run 1 2
  if $run = 2
    set start = ramp
    alterparam supply_start=0
    reset
    tran 1m 2 0 2m uic
  else
    set start = op
    op
    print v(xdut.xfe.vgp) v(xdut.xfe.vgn) v(xdut.vcm_fe) v(xdut.xvga.vgp) v(xdut.xvga.vgn) v(xdut.vcm_vga) v(xdut.xfe.prga) v(xdut.xvga.xnetwork.prga)
    tran 1m 2 0 2m
  end

  * levels 2 ms after the start, where a start from ngspice's transient fallback must already be
  * back within 0.1 V of vcm
  meas tran fe_p_2ms find v(xdut.xfe.vgp) at=2m
  meas tran fe_n_2ms find v(xdut.xfe.vgn) at=2m
  meas tran fe_cm_2ms find v(xdut.vcm_fe) at=2m
  meas tran vga_p_2ms find v(xdut.xvga.vgp) at=2m
  meas tran vga_n_2ms find v(xdut.xvga.vgn) at=2m
  meas tran vga_cm_2ms find v(xdut.vcm_vga) at=2m
  echo "levels_$start at 2 ms: fe_vgp=$&fe_p_2ms fe_vgn=$&fe_n_2ms vcm_fe=$&fe_cm_2ms vga_vgp=$&vga_p_2ms vga_vgn=$&vga_n_2ms vcm_vga=$&vga_cm_2ms"

  * levels at the end and half a second before
  meas tran fe_p find v(xdut.xfe.vgp) at=2
  meas tran fe_n find v(xdut.xfe.vgn) at=2
  meas tran fe_cm find v(xdut.vcm_fe) at=2
  meas tran fe_p_early find v(xdut.xfe.vgp) at=1.5
  meas tran fe_n_early find v(xdut.xfe.vgn) at=1.5
  meas tran vga_p find v(xdut.xvga.vgp) at=2
  meas tran vga_n find v(xdut.xvga.vgn) at=2
  meas tran vga_cm find v(xdut.vcm_vga) at=2
  meas tran vga_p_early find v(xdut.xvga.vgp) at=1.5
  meas tran vga_n_early find v(xdut.xvga.vgn) at=1.5
  meas tran out_p find v(xdut.vgop) at=2
  meas tran out_n find v(xdut.vgon) at=2
  meas tran fe_ga find v(xdut.xfe.prga) at=2
  meas tran vga_ga find v(xdut.xvga.xnetwork.prga) at=2
  echo "levels_$start fe_vgp=$&fe_p fe_vgn=$&fe_n vcm_fe=$&fe_cm fe_ga=$&fe_ga vga_vgp=$&vga_p vga_vgn=$&vga_n vcm_vga=$&vga_cm vga_ga=$&vga_ga"

  * worst of the two sides, as magnitudes
  let a = abs(fe_p - fe_cm)
  let b = abs(fe_n - fe_cm)
  let fe_dev = (a + b + abs(a - b)) / 2
  let a = abs(fe_p - fe_p_early)
  let b = abs(fe_n - fe_n_early)
  let fe_drift = (a + b + abs(a - b)) / 2
  let a = abs(vga_p - vga_cm)
  let b = abs(vga_n - vga_cm)
  let vga_dev = (a + b + abs(a - b)) / 2
  let a = abs(vga_p - vga_p_early)
  let b = abs(vga_n - vga_n_early)
  let vga_drift = (a + b + abs(a - b)) / 2
  let vga_offset = abs(out_p - out_n)
  echo "fe_dev_{$start}_v = $&fe_dev"
  echo "fe_drift_{$start}_v = $&fe_drift"
  echo "vga_dev_{$start}_v = $&vga_dev"
  echo "vga_drift_{$start}_v = $&vga_drift"
  echo "vga_offset_{$start}_v = $&vga_offset"
  let worst = (fe_dev + vga_dev + abs(fe_dev - vga_dev)) / 2
  set worst_dev_{$start} = "$&worst"
  set worst_offset_{$start} = "$&vga_offset"
end

* worst of both starts
let a = $worst_dev_op
let b = $worst_dev_ramp
let vg_dev = (a + b + abs(a - b)) / 2
let a = $worst_offset_op
let b = $worst_offset_ramp
let offset = (a + b + abs(a - b)) / 2
echo "vg_dev_v = $&vg_dev"
echo "vga_offset_v = $&offset"
.endc
.end
