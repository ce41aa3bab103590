# verchop

verchop is a chopper-stabilized, capacitively coupled differential front end for resistive bridge
sensors, built at transistor level on SKY130 for a 1.62 V to 1.98 V supply and -40 C to 85 C. An
input chopper turns the bridge voltage into a 5 kHz square wave. A front end with a capacitive gain
of 100 and a VGA with a gain of 100 or 10 amplify it, and a demodulator turns it back into DC
behind a 1 kHz RC low-pass. The gain is 80 dB on the high range and 60 dB on the low range. The
offset and 1/f noise of both OTAs stay at DC ahead of the demodulator and leave the chain as a
5 kHz ripple, and their DC offsets see a gain of one behind the input capacitors. A power-up reset
starts each OTA as a unity-gain buffer and releases the front end before the VGA. Each stage has a
recovery cell of its own (fe_recover, vga_recover) that brings its virtual grounds back after an
ordinary event: a slow supply ramp, phases that start late, a step of the bridge common mode, an
overload or a range change. It watches the input pair's tail against a replica of the pair's
fingers; when the tail leaves a window of about +-50 mV it closes that stage's reset switches
until the tail is back (at most about 0.4 ms), and then runs the stage's DC elements boosted for
a settle interval that fades over about 1 ms. At rest the windows are closed and the cells draw
about 10 uA together; at DC the window reaches the reset switches only through a capacitor, so
the operating point has no loop through them.

```
             ph1 ph2                                                    ph1 ph2
               |                                                          |
 inp --->+-----------+   +------------ frontend ------------+   +-- vga ----------------+   +-------------+   +---------+
         |  input    |-->| Cin 10p --+-- frontend_ota --+   |-->| Cin2 5p --+- vga_ota  |-->| demodulator |-->| lowpass |--> outp
 inn --->|  chopper  |-->| Cin 10p --+  Cf 0.1p || pseudo-R |-->| Cin2 5p --+  Cf2 bank |-->|             |-->| 1 kHz   |--> outn
         +-----------+   +----------------------------------+   +------- range ---------+   +-------------+   +---------+
 ibias --> bias (mirrors, vcm dividers)      powerup_reset --> reset switches across Cf and Cf2
                                            fe_recover, vga_recover --> each stage's own reset switches and DC elements
```

## Ports

The subcircuit `verchop` (spice/verchop.spice) takes its ports in this order.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Bridge output, 1 kOhm differential source, common mode VDD/2 +- 0.15 V |
| outp, outn | output | Low-pass outputs, 0.8 V differential at full scale, common mode 0.45 VDD, 2 pF load each |
| ph1, ph2 | input | Non-overlapping 5 kHz phases, rail to rail. ph1 passes inp to the positive side |
| range | input | Static. High selects 80 dB, low selects 60 dB |
| ibias | input | 10 uA reference current into the pin |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Results

Figures from the run of `.ci/run` on a clean clone of 2026-12-25 (`make test`:
`signoff run signoff/verchop.toml`, then `signoff run signoff/frontend.toml`), with ngspice's gmin
at 1e-14 S. In every verchop bench the front end is its extracted layout
(build/extracted/frontend.spice, with the parallel fingers of each transistor merged into one
instance by scripts/merge_parallel.tcl); the bias, VGA, demodulator, low-pass and power-up reset
are schematics. signoff's table calls such a row "met on the schematic", since not every cell is
drawn. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V,
85 C, res and cap low). Worst is the value over the row's corners and samples nearest its limit;
the margin is its distance to that limit, negative where missed.

| Row | Limit | Worst | Margin | Where | Front end |
|---|---|---|---|---|---|
| gain_high_typ, chopped gain, high range | 79 to 81 dB | 79.49 dB | 0.49 dB | tt | extracted |
| gain_low_typ, chopped gain, low range | 59 to 61 dB | 59.68 dB | 0.68 dB | tt | extracted |
| gain_high | 79 to 81 dB | 79.40 dB | 0.40 dB | ff_hot | extracted |
| gain_low | 59 to 61 dB | 59.62 dB | 0.62 dB | ff_hot | extracted |
| startup_high, gain from a supply ramp | 79 to 81 dB | 79.31 dB | 0.31 dB | ff_hot | extracted |
| noise, 5 kHz, 1 kOhm bridge (.noise estimate) | at most 30 nV/rtHz | 19.79 nV/rtHz | 10.2 nV/rtHz | ff_hot | extracted |
| noise_stretch | at most 20 nV/rtHz | 19.79 nV/rtHz | 0.21 nV/rtHz | ff_hot | extracted |
| offset, mean +- 3 sigma, 20 samples | within +-15 uV | 0.29 uV | 14.7 uV | tt | extracted |
| offset_stretch | within +-5 uV | 0.29 uV | 4.7 uV | tt | extracted |
| pm_fe_high, pm_fe_low | at least 55 deg | 91.59, 91.31 deg | 36.3 deg | tt | extracted |
| pm_vga_high | at least 55 deg | 90.52 deg | 35.5 deg | tt | extracted |
| pm_vga_low | at least 55 deg | 86.35 deg | 31.3 deg | ff_hot | extracted |
| pm_cm_fe | at least 55 deg | 60.40 deg | 5.4 deg | tt | extracted |
| pm_cm_vga | at least 55 deg | 83.25 deg | 28.2 deg | ff_hot | extracted |
| bw_fe, unchopped | at least 200 kHz | 262 kHz | 62 kHz | ff_hot | extracted |
| bw_vga, unchopped | at least 200 kHz | 334 kHz | 134 kHz | ff_hot | extracted |
| hp_hot, chain high-pass at 85 C | at most 250 Hz | 50.9 Hz | 199 Hz | ff_hot | extracted |
| supply_current | at most 600 uA | 535 uA | 65 uA | tt | extracted |
| model_gain, model against its chopped transistor run | within +-0.3 dB | -0.21 dB | 0.09 dB | tt | model and extracted |
| thd, full scale, worse range | at most -54 dB | -83.84 dB | 29.8 dB | ff_hot | model |
| pm_fe_drawn (signoff/frontend.toml, `signoff sim` at each corner) | at least 55 deg | 91.33 deg | 36.3 deg | tt | extracted, Magic's own netlist |

The model rows compare the real-number model with the model bench's own chopped transistor run
at each corner: model_gain reads -0.21 dB at tt, -0.06 dB at ss_cold and +0.09 dB at ff_hot, and
THD at full scale reads -94.8 dB, -88.9 dB and -83.8 dB, the high range being the worse at every
corner. Model and transistor run differ most at tt. The model's single-pole stages lose about 2 %
(0.18 dB) of the unchopped gain to settling at the chopping edges, while at tt the transistor
chain's chopped gain (79.49 dB) stands 0.03 dB above its unchopped .ac gain at 5 kHz (79.46 dB,
bench ac), so the transistors lose less than their -3 dB bandwidths predict. The full datasheet with its curves is [doc/datasheet.md](doc/datasheet.md).

The front-end layout passes DRC and LVS in signoff/frontend.toml, whose planted layout fault (a
missing via from the DC elements to the virtual grounds) fails LVS as it should. In
signoff/verchop.toml the planted range-switch fault fails gain_high_typ, and the planted slip of
the VGA's output current sources drawn at minimum length (tests/faults/vga_output_sources_length.patch)
fails thd through the model, which reads -38.8 dB at ss_cold and -42.8 dB at ff_hot in a patched
copy (`signoff sim` of the model bench, front end extracted). The noise row on
the schematic with estimated wire loads (`make noise-schematic`, 2026-12-25, default gmin) reads
16.96 nV/rtHz at tt, 14.28 at ss_cold and 19.64 at ff_hot; with the front end extracted it reads
17.13, 14.45 and 19.78 (the run above).

The project adds rows of its own, from the same run. Met: startup_mismatch (five samples at tt
and at ss_cold, worst 79.44 dB), startup_cm_ends (79.55 dB), startup_fast_low_supply (ff_hot at
1.62 V, 79.05 dB), cm_step_up (79.32 dB), hold_vg and hold_offset at every corner (0.017 V and
4 uV), hold_vg_mismatch and hold_offset_mismatch over 20 samples at tt and at ss_cold (0.092 V at
ss_cold, 8 mV inside the row, and 0.016 V), rectify_fe and rectify_vga (0.92 mV and 0.49 mV
against 20 mV) and gain_high_mismatch (20 samples, 79.39 dB). Missed, and listed in
signoff/pending with what was seen: cm_step_down (77.78 dB at ff_hot), startup_slow_ramp and
startup_slow_ramp_low_supply (the reset lets go during a 1 ms supply ramp: 48.6 dB and 41.6 dB at
ff_hot). doc/failures.rst and doc/design_review.rst give the attempts. Two of the 20 chain_high
samples at tt found no operating point at this gmin and started from ngspice's transient
fallback; their logs show the front-end virtual grounds at 0.35 V at 1 us and at 0.63 V to
0.66 V by 7.75 ms, and they read 79.39 dB and 79.45 dB. In the hold bench the same samples 11 and
14 found no operating point either, so their start "from the operating point" is that fallback;
after 2 s both starts of each sample end within 1.3 mV of each other (departures 0.063 V and
0.031 V), and sample 9's explicit op fell back while its transient found one by source stepping.

The offset figure is an estimate of the residual offset from mismatch alone; the layout's coupling
of the phases into the virtual grounds is in the extraction, its mismatch is not.

`.ci/run` on a clean clone (CI=true, an empty HOME) took 28 min 51 s on 8 cores in the last run,
2026-12-25 (30 min 1 s in the run before), with the model bench and its planted fault at three corners each, and gave the same
verchop figures as `make test` in the working tree, row by row. Before the model bench it took
22 min to 26 min.

## Model

model/verchop.sv is a timed real-number SystemVerilog model of the chain for chip-level
simulation, in Icarus (`iverilog -g2012`) or Verilator 5 (`--binary --timing`). It has the
subcircuit's ports, with real inp, inn, outp, outn, ibias (A), vdd and vss, and logic ph1, ph2 and
range. It steps every 10 ns (parameter STEP_NS) through the chopper's sign, each stage's gain with
a first-order high-pass and low-pass, a static nonlinearity at the VGA output, the demodulator and
the 1 kHz low-pass. While neither phase is high the chopper holds its input and the demodulator
leaves the low-pass alone. The outputs sit at vss unless vdd - vss is at least 1.5 V and ibias at
least 5 uA. Input noise is seeded white noise of the density that .noise gives, from a generator
of its own so that Icarus and Verilator draw the same numbers, and the residual offset is added at
the input.

The model reads a parameter file, named by the module parameter PARAMS or by the plusarg
+verchop_params=FILE, with one `key value` line for each of these.

| Key | Meaning | Block simulation in the model bench |
|---|---|---|
| fe_gain, fe_bw_hz, fe_hp_hz | front-end gain (V/V) and its -3 dB corners | .ac, ph1 held high |
| vga_gain_high, vga_bw_high_hz, vga_hp_high_hz | the same for the VGA on the high range | .ac, range high |
| vga_gain_low, vga_bw_low_hz, vga_hp_low_hz | the same on the low range | .ac, range low |
| nl_high_a3, nl_high_a5, nl_high_umax_v | y = u + a3 u^3 + a5 u^5 at the VGA output (u in V), linear beyond +-umax | VGA transfer, range high |
| nl_low_a3, nl_low_a5, nl_low_umax_v | the same on the low range | VGA transfer, range low |
| lp_hz | corner of the demodulator and low-pass | .ac |
| out_cm_v | output common mode | operating point |
| noise_nv | input noise density, nV/rtHz | .noise at 5 kHz |
| offset_uv | residual input offset, uV | chopped run of chain_high |
| seed, noise_on | noise seed, and 1 or 0 (plusargs +verchop_seed and +verchop_noise override) | |

The model bench (`model` in signoff/verchop.toml, tcl/model_bench.tcl) runs these block
simulations at its corner through the extracted front end and the other blocks' schematics. The
VGA is AC-coupled, so its transfer comes from a 5 kHz square at ten amplitudes up to 1.25 times
full scale, each half period averaged, with the VGA loaded by the demodulator and the low-pass.
The bench writes params.txt, builds model/model_run.sv (a driver that feeds the model as the chain
benches feed the transistors) with Verilator, and runs the model with its noise off. gain_err_db
is the model's chopped gain at +-40 uV minus the transistor run's, and thd_db is the worse of the
two ranges' THD at full scale (80 uV and 0.8 mV peak) on a coherent record of 2^14 samples over
0.1024 s. model/verchop_tb.sv checks the model against a hand-written parameter file
(tests/cases/model_params.txt) in both simulators.

## Layout

![front end](doc/frontend_layout.png)

frontend (layout/frontend.tcl and layout/frontend_ota.tcl, drawn by Magic with the kit's device
generators) is 261 um wide and about 414 um tall: 108,106 um2 by signoff's frontend.area_um2.
From the top: the input chopper, the Cin and Cf unit arrays (common centroid inside a ring of
dummy units), a row with the DC elements and the reset switches mirrored about the axis, the
OTA below it, with its cross-quad input pair, matched loads and CMFB pair, second stage, Miller
capacitors and common-mode sense resistors, and at the bottom the recovery cell fe_recover
(layout/fe_recover.tcl: a row of PMOS over a channel of metal2 tracks over a row of NMOS), whose
tail input comes down from the OTA's axis. The picture is drawn from the extracted GDS by
scripts/layout_picture.py (KLayout's Python module, $PYTHON_EXE).

## Use

```
make typ      # main job: draws and extracts the front end, then chain_high and chain_low at tt
make test     # measurement tests, then signoff run on signoff/verchop.toml and signoff/frontend.toml
```

`make core` draws the front end with Magic in batch (the kit's magicrc) into build/layout, runs
`signoff extract`, and writes the merged-finger netlist that the chain benches simulate.
`make corners` runs every bench at every corner, `make mc SEEDS=20` draws the residual offset over
fixed mismatch seeds, and `make noise-schematic` gives the noise row on the schematic with the
estimated wire loads. `make netlist` writes the leaf netlists into build/xschem, and `make caps`
types out the capacitor arrays again.

`make model` runs the model bench at tt and prints its parameters after its figures. `make
model-check` runs the model's self-checking testbench in Icarus and in Verilator, and `make test`
runs it before signoff. `make thd-long` runs the model on a full-scale sine of 2^18 samples
(1.64 s) on both ranges at each corner, and `make noise-long` runs a seeded quiet record of 2^20
samples (13.1 s) at tt. Both take the parameters of the last `make test` run's model bench, or run
the model bench with `signoff sim` where there is none, and add their results to
doc/long_records.rst. `make datasheet` writes [doc/datasheet.md](doc/datasheet.md) and its plots
from the last `make test` run.

The project needs these tools on the path: `signoff` (the sign-off command; only a run whose last
line is SIGNOFF PASS is signed off), ngspice, xschem and Magic with the SKY130A kit under
`$PDK_ROOT`, Icarus Verilog 13 and Verilator 5, tclsh with tcllib, gnuplot (Debian's
gnuplot-nox) and make. `.ci/run` installs the Debian packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, with the reasons for the sizes beside the devices |
| spice/ | the levels frontend, vga and verchop, and the capacitor arrays typed out by scripts/gen_caps.tcl |
| benches/ | plain ngspice decks, each printing its figures as name = value, and the model bench's deck pieces in benches/model |
| tcl/ | measurement procedures (averages over whole periods, corners, loop gain and phase margin) and the scripts that run after each bench |
| tests/ | tcltest suites, their inputs in tests/cases, and planted faults in tests/faults |
| signoff/ | the project's configuration, the locked limits and the pending list |
| layout/ | Magic Tcl scripts that draw the front end and its OTA |
| model/ | the real-number SystemVerilog model, its driver, its self-checking testbench and their make rules |
| scripts/ | capacitor-array writer, finger merge for the extraction, layout picture, test runner, long records, datasheet generator and its gnuplot scripts |
| doc/ | datasheet and its plots, long records, design review, design failures and the layout picture |
