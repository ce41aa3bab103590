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
ordinary event: phases that start late, a step of the bridge common mode, an overload or a range
change. It watches the input pair's tail against a replica of the pair's fingers; when the tail
leaves a window of about +-50 mV it closes that stage's reset switches until the tail is back (at
most about 0.4 ms), and then runs the stage's DC elements boosted for a settle interval that fades
over about 1 ms. At rest the windows are closed and the cells draw about 10 uA together; at DC the
window reaches the reset switches only through a capacitor, so the operating point has no loop
through them.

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
| vdd, vss | supply | 1.62 V to 1.98 V, rising from 0 V to VDD within 1 ms at start-up |

Start-up is shown for a 1 ms ramp by the recover run at tt, ss_cold and ff_hot, with the phases
held low until 1 ms after it (Recovery), and with the phases running by
startup_slow_ramp_low_supply at ff_hot and 1.62 V. A slower ramp can fail, and so does a 1 ms ramp
when fast and cold at 1.98 V, because the VGA is left saturated after the ramp (Recovery).

## Results

Figures from the run of `.ci/run` on a clean clone of 2026-12-26 at commit 11a0532 (`make test`:
`signoff run signoff/verchop.toml`, then `signoff run signoff/frontend.toml`), with ngspice's gmin
at 1e-14 S and no `.nodeset` in any bench. In every verchop bench the front end is its extracted
layout (build/extracted/frontend.spice, with the parallel fingers of each transistor merged into
one instance by scripts/merge_parallel.tcl); the bias, VGA and its recovery cell, demodulator,
low-pass and power-up reset are schematics. signoff's table calls such a row "met on the
schematic", since not every cell is drawn. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C,
res and cap high) and ff_hot (1.98 V, 85 C, res and cap low). Worst is the value over the row's
corners and samples nearest its limit; the margin is its distance to that limit, negative where
missed.

| Row | Limit | Worst | Margin | Where | Front end |
|---|---|---|---|---|---|
| gain_high_typ, chopped gain, high range | 79 to 81 dB | 79.49 dB | 0.49 dB | tt | extracted |
| gain_low_typ, chopped gain, low range | 59 to 61 dB | 59.68 dB | 0.68 dB | tt | extracted |
| gain_high | 79 to 81 dB | 79.41 dB | 0.41 dB | ff_hot | extracted |
| gain_low | 59 to 61 dB | 59.62 dB | 0.62 dB | ff_hot | extracted |
| startup_high, gain from a 20 us supply ramp | 79 to 81 dB | 79.33 dB | 0.33 dB | ff_hot | extracted |
| noise, 5 kHz, 1 kOhm bridge (.noise estimate) | at most 30 nV/rtHz | 19.79 nV/rtHz | 10.2 nV/rtHz | ff_hot | extracted |
| noise_stretch | at most 20 nV/rtHz | 19.79 nV/rtHz | 0.21 nV/rtHz | ff_hot | extracted |
| offset, mean +- 3 sigma, 20 samples | within +-15 uV | 0.28 uV | 14.7 uV | tt | extracted |
| offset_stretch | within +-5 uV | 0.28 uV | 4.7 uV | tt | extracted |
| pm_fe_high, pm_fe_low | at least 55 deg | 91.55, 91.31 deg | 36.3 deg | tt | extracted |
| pm_vga_high | at least 55 deg | 90.50 deg | 35.5 deg | tt | extracted |
| pm_vga_low | at least 55 deg | 86.35 deg | 31.4 deg | ff_hot | extracted |
| pm_cm_fe | at least 55 deg | 60.55 deg | 5.6 deg | tt | extracted |
| pm_cm_vga | at least 55 deg | 83.37 deg | 28.4 deg | ff_hot | extracted |
| bw_fe, unchopped | at least 200 kHz | 262 kHz | 62 kHz | ff_hot | extracted |
| bw_vga, unchopped | at least 200 kHz | 334 kHz | 134 kHz | ff_hot | extracted |
| hp_hot, chain high-pass at 85 C | at most 250 Hz | 52.5 Hz | 197 Hz | ff_hot | extracted |
| supply_current | at most 600 uA | 547 uA | 53 uA | tt | extracted |
| model_gain, model against its chopped transistor run | within +-0.3 dB | -0.21 dB | 0.09 dB | tt | model and extracted |
| thd, full scale, worse range: the model's VGA-output nonlinearity alone, not the chain's distortion on transistors, which no run measures | at most -54 dB | -83.93 dB | 29.9 dB | ff_hot | model |
| pm_fe_drawn (signoff/frontend.toml, `signoff sim` at each corner) | at least 55 deg | 91.29 deg | 36.3 deg | tt | extracted, Magic's own netlist |

The model rows compare the real-number model with the model bench's own chopped transistor run
at each corner: model_gain reads -0.21 dB at tt, -0.06 dB at ss_cold and +0.08 dB at ff_hot, and
THD at full scale reads -94.5 dB, -88.7 dB and -83.9 dB, the high range being the worse at every
corner. The model's single-pole stages lose about 2 % (0.18 dB) of the unchopped gain to settling
at the chopping edges, which the transistors do not. The full datasheet with its curves is
[doc/datasheet.md](doc/datasheet.md). In an earlier clean-clone run of this work (commit a68d64b)
the model bench failed at every corner because its list of cells in signoff/verchop.toml lacked
vga_recover; the list is mended.

The supply current rose from 535 uA to 547 uA at tt with the two recovery cells (541 uA at
ss_cold, 553 uA at ff_hot), within the 20 uA they may take. The front-end common-mode loop keeps
60.55 deg at tt (60.40 deg before).

The front-end layout passes DRC and LVS in signoff/frontend.toml, whose planted layout fault (a
missing via from the DC elements to the virtual grounds) fails LVS as it should. In
signoff/verchop.toml the planted range-switch fault fails gain_high_typ. The planted slip of
the VGA's output current sources drawn at minimum length (tests/faults/vga_output_sources_length.patch)
makes thd fail through the model at tt (-31.4 dB) and ss_cold (-38.8 dB), but in the patched copy
the model bench at ff_hot lost its operating point to ngspice's transient start and gave no value,
so signoff reads the item as an error rather than caught; it is listed in signoff/pending. The noise row on the schematic with estimated wire loads (`make
noise-schematic`, 2026-12-25, default gmin, before the recovery cells) read 16.96 nV/rtHz at tt,
14.28 at ss_cold and 19.64 at ff_hot; with the front end extracted the run above reads 17.13,
14.45 and 19.79.

### Recovery

The recover bench (benches/recover.sp) is one chained chopped run a corner on range high with no
nodesets and no operating point (it starts from zero at t = 0): the supply and the bridge ramp over
1 ms with both phases held low until 2 ms, the bridge common mode at VDD/2 - 0.15 V; then the phases
start, the bridge common mode steps up by 0.3 V over 50 us and back down, the input overloads at
ten times full scale (800 uV) for 2 ms, and the range goes low and high again. Each event comes
with -40 uV at the input and is followed by 2 ms of recovery and a pair of +-40 uV plateaus. From
the run above:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| recover_gain, each of five pairs on range high | 79 to 81 dB | 79.51 to 79.55 dB | 79.53 to 79.53 dB | 79.24 to 79.47 dB |
| recover_gain_low, the pair on range low | 59 to 61 dB | 59.70 dB | 59.71 dB | 59.45 dB |
| recover_vg, worst departure of a virtual ground from its vcm 2 ms after each event | at most 0.1 V | 0.086 V | 0.055 V | 0.110 V (missed) |

recover_vg misses at ff_hot after the supply ramp: the VGA's virtual grounds sit 0.11 V above
vcm_vga at 2 ms and at 4 ms. The VGA's window opened while the power-up reset held, and its re-arm
pulse comes only from an edge of the window, so none followed the release; the front end has a
pulse at that release and the VGA does not yet. The row is listed in signoff/pending. Its other
17 departures are 0.017 V to 0.087 V. The bench also prints vga_dc_mv, the VGA output's DC over
the last chopping period before each pair, which a re-arm during a chopped signal leaves behind
(no row): 0.7 mV to 346 mV. The rows cm_step_down and startup_slow_ramp are folded into the recover
rows, so CI runs no separate bench for them: the recover run holds the falling step at every
corner, and the 1 ms ramp with the phases held low until 1 ms after it, where startup_slow_ramp
ran them from the start. startup_slow_ramp_low_supply (1 ms ramp, ff_hot at 1.62 V, phases
running) stays and is met.

recover_gain holds for this sequence and its timing. A front-end re-arm while the phases run,
after a common-mode step or a supply ramp, leaves a decaying DC at the front end's output whose
size depends on where the re-arm falls in the chopped signal, and the AC-coupled VGA can multiply
it into saturation. The VGA's window watches only its tail, which is common mode, and its re-arm
is held off while the front end re-arms, so the chain then reads far below its gain until the
VGA's DC elements drain the charge.

### Operating points

No bench has a `.nodeset`. Each post script prints how ngspice reached each operating point of its
run. In the run above every operating point of the chain, ac, noise, rectify and loop benches was
found by gmin stepping or directly; a small-signal bench (ac, loop, noise, rectify) fails on a
start from ngspice's transient fallback, and a chain bench accepts one only if its virtual grounds
are within 0.1 V of vcm 2 ms after the start (the levels at 1 us, 2 ms and 7.75 ms are in each
chain log). Hold samples 10 and 19 at ss_cold took the transient fallback for their start from the
operating point; the hold bench prints each start's levels 2 ms in, where their front-end virtual
grounds were 0.012 V and 0.040 V from vcm_fe and the VGA's within 0.013 V of vcm_vga, and
hold_vg_mismatch reads 0.044 V over the 40 samples. The loop benches solve their range-low operating point first (Design
failures, "Loop benches lost their operating point without nodesets").

The chain benches print ripple_pp_mv, the output's peak-to-peak over the last three chopping
periods of the zero plateau (2.0 ms to 2.6 ms), with no row yet, for the ripple-reduction loop that
comes next. chain_high in the run above: 2.60 mV at tt, 2.20 mV at ss_cold, 4.40 mV at ff_hot,
and 13.85 mV at worst over the 20 mismatch samples at tt (sample 19). None of the 20 samples
started from the transient fallback.

The project adds rows of its own, from the same run. Met: startup_mismatch (five samples at tt
and at ss_cold, worst 79.44 dB), startup_cm_ends (79.55 dB), startup_fast_low_supply (ff_hot at
1.62 V, 79.27 dB), cm_step_up (79.46 dB), startup_slow_ramp_low_supply (79.23 dB), hold_vg and
hold_offset at every corner (0.017 V and 7 uV), hold_vg_mismatch and hold_offset_mismatch over 20
samples at tt and at ss_cold (0.044 V and 0.018 V), rectify_fe and rectify_vga (0.92 mV and
0.38 mV against 20 mV), gain_high_mismatch (20 samples, 79.48 dB), recover_gain and
recover_gain_low. Missed, and listed in signoff/pending with what was seen: recover_vg.
doc/failures.rst and doc/design_review.rst give the attempts.

The offset figure is an estimate of the residual offset from mismatch alone; the layout's coupling
of the phases into the virtual grounds is in the extraction, its mismatch is not.

`.ci/run` on a clean clone (CI=true, an empty HOME) of commit f3d229d, which differs from 11a0532
in documents and comments alone, took 30 min 0 s on 8 cores, 2026-12-26, and printed 174 passed
and 0 failed: SIGNOFF OPEN for signoff/verchop.toml on its two items in signoff/pending
(recover_vg, and the planted THD fault that its patched copy could not judge at ff_hot) and
SIGNOFF PASS for signoff/frontend.toml. Every figure of the tables above, the recover table and
ripple_pp_mv came out as in the run of 11a0532, read from its values.csv and bench logs. signoff
started the recover bench 17 minutes in, and it took 6 to 9 minutes a corner; in the run of
11a0532 (61 min 52 s) it started after 36 minutes and took 15 to 25.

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
generators) is 261 um wide and about 473 um tall: 123,420 um2 by signoff's frontend.area_um2 (the
clean-clone run above; 108,106 um2 before the recovery cell).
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
`make corners` runs every bench at every corner (the recover bench took 6 to 25 minutes a
corner in the clean-clone runs under Results), `make mc SEEDS=20` draws the residual offset over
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
