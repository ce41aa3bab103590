Design review
=============

The plan was reviewed before any circuit was drawn, and again later from the specification
alone. Each finding below is a failing case worked through the plan by hand. The table keeps the
case, its severity, the fix we took and the run that covers it. Runs named here are signoff
benches (signoff/verchop.toml) on the schematic netlists, unless stated otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - A pfet_01v8 input pair needs about 1.23 V of Vsg at 20 uA when slow and cold, which puts
       its tail above a 1.62 V rail. The CMFB error pair has the same problem.
     - serious
     - pfet_01v8_lvt for every PMOS input and CMFB error pair.
     - chain_high, chain_low, ac and loop benches at ss_cold, and the tail headroom that the chain
       benches print.
   * - After a supply ramp the virtual grounds sit at about Cin/(Cin + Cf + Cp) of the bridge
       common mode, and only the pseudo-resistors can move them. A reference of VDD/3 starves the
       pair for seconds.
     - serious
     - vcm_vga = 0.45 VDD, the VGA's landing point. The power-up reset of the second review puts
       the front-end virtual grounds at vcm_fe whatever the bridge common mode, so vcm_fe no longer
       has to be the landing point and is VDD/3, which centres the pair's input window.
     - startup (row startup_high) at every corner.
   * - The input pair's gate capacitance was left out of beta and the noise gain. At ff_hot with
       low caps, 1/beta grows to 118 to 135 and the stage bandwidth falls under 200 kHz.
     - serious
     - Cp counted in beta and the noise gain, GBW of at least 36 MHz at typical, and Cc of MIM so
       that it tracks Cin and Cf.
     - ac (row bw_fe) at ff_hot, and noise.
   * - With 5.9 pF of load, p2 = 2 GBW needs gm2 of about 2.7 mS, about 330 uA against the 270 uA
       share.
     - serious
     - Front end budgeted at 400 uA, 550 uA in all.
     - chain_high (row supply_current).
   * - The first-stage NMOS loads' flicker noise was not budgeted. At L = 10 um they add about
       27 nV/rtHz.
     - serious
     - Loads of L = 60 um (three 20 um devices in series) with their own budget line. The CMFB acts
       on a slice of the loads.
     - noise, which prints the per-device contributions at 5 kHz.
   * - A test source in one arm of a full bridge halves the input, so gains read 6 dB low and
       noise 2x high, and the bridge current was charged to the IP.
     - serious
     - Thevenin bridge on a supply of its own, 500 Ohm a line, figures referred to vd, and supply
       current from the IP's vdd pin plus ibias.
     - every chain bench (benches/sources.spice).
   * - Switches at VDD/2 and 1.62 V slow and cold: pfet_01v8 is off and the NMOS sits at threshold,
       so a 20/0.5 switch is about 7 kOhm and adds 14 nV/rtHz.
     - serious
     - lvt devices in every switch, sized at ss_cold for 500 Ohm over the input range (453 Ohm
       worst).
     - noise at ss_cold, and startup_cm_ends at both ends of the common-mode range.
   * - No configuration judges the drawn front end.
     - serious
     - A locked configuration of kind analog comes with the layout of frontend.
     - signoff/frontend.toml: DRC, LVS, pm_fe_drawn on Magic's extraction, and its planted layout
       fault.
   * - Parasitic capacitance across Cf2 costs about 0.28 dB at cap low.
     - minor
     - Output strap held to 0.5 fF across Cf2 (estimated wire load in spice/vga.spice).
     - chain_high (row gain_high) at ff_hot.
   * - Chopper charge sits on the floating Cin plates through the 100 ns gap, and 0.06 fF of phase
       coupling difference between the virtual grounds gives 5 uV.
     - minor
     - Equal phase coupling on both sides in the wire-load estimate. The layout must shield the
       virtual grounds.
     - offset row (20 mismatch samples of chain_high).
   * - Changing range injects the range switches' charge into the VGA virtual ground.
     - minor
     - Range is static, and the range switch sits on the output side of the bank, so its charge
       lands on a driven node. The step must stay inside the 150 mV swing margin.
     - A run outside CI at tt, ss_cold and ff_hot stepped range from high to low with 40 uV at the
       input. The VGA output common mode moved by under 0.1 mV and its differential level by under
       3 mV beyond the gain change.
   * - CI time: about 32 chopped runs fit in 10 minutes only with a maximum step of 0.1 us or more.
     - minor
     - Chopped benches use a 0.5 us maximum step.
     - CI run time, recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - At power-up the pseudo-resistors have not acted, so 0.2 mV of front-end offset sees the
       capacitive noise gain of about 120. The VGA is asked for 2.4 V and saturates, and it recovers
       only through the pseudo-resistors, for minutes when cold. The startup row had no mismatch.
     - serious
     - powerup_reset holds a T-switch closed across every feedback capacitor, so each OTA starts
       as a unity-gain buffer, and releases the front end (96 us at tt) before the VGA (159 us).
       The open switch clamps its middle node to vcm, so the virtual ground sees no leakage.
     - startup_mismatch: five mismatch samples from a supply ramp at tt and at ss_cold.
   * - With the bridge at VDD/2 + 0.15 V the front-end gates land near 0.86 V at 1.62 V slow and
       cold, which leaves the single tail no headroom.
     - serious
     - The same reset puts the virtual grounds at vcm_fe whatever the bridge common mode, since the
       CMFB holds the buffered outputs there.
     - startup_cm_ends: supply ramp at ss_cold with the bridge at both ends of its common-mode
       range. The front-end tail keeps 0.38 V to 0.41 V there, against the 0.25 V of the plan.

Review of the model and the drawn front end
-------------------------------------------

Before the virtual-ground fix, the drawn front end and the model were built, one reviewer read the
plan and the work ahead and ran four small decks.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - gmin decides the hold rows. A virtual ground held by 1e11 Ohm with one lvt junction to a
       well at 1.8 V reads 1.400 V at gmin 1e-11 S, 0.800 V at 1e-12 S and 0.602 V at 1e-14 S.
     - serious
     - Every junction on a virtual ground sits in a well at the node's own level, and gmin is
       1e-14 S in signoff/verchop.toml.
     - hold rows, with hold recorded at two gmin values ("Hold at two values of gmin" below).
   * - A .dc sweep of the AC-coupled VGA is flat, so the model's nonlinearity cannot be fitted
       from it.
     - serious
     - The model bench drives the VGA, loaded by the demodulator and the low-pass, with a 5 kHz
       square at ten amplitudes up to 1.25 times full scale, averages each half period and fits
       an odd polynomial, which refuses a flat transfer.
     - model bench (rows model_gain and thd) and tests/transfer.test.
   * - The model's own noise would set THD: at 19.6 nV/rtHz a 0.1 s record reads -53.2 dB at
       ff_hot.
     - serious
     - The model's noise is switched off for the plateaus and the THD sine, which runs on a
       coherent record of 2^14 samples (0.1024 s). The THD test has a sine in a known noise floor.
     - row thd and tests/spectrum.test.
   * - A gate-biased pseudo-resistor rectifies the full-scale swing into a common-mode shift of
       about 0.18 V.
     - serious
     - Back-to-back elements, each gate referred to its own source.
     - rows rectify_fe and rectify_vga.
   * - A halved VGA output-stage bias moves no row, since model_gain compares the model with a run
       of the same circuit.
     - serious
     - The planted model fault draws the VGA's output current sources at minimum length, which
       takes the model's THD above -54 dB (Design failures, "Planted THD fault moved the figure
       too little").
     - [[fault]] with tests/faults/vga_output_sources_length.patch against row thd.

Third review
------------

The biased DC element on the virtual grounds changed the architecture (Operating points), and the
front end was drawn. One reviewer with the specification and the plan alone tried to break both,
on the design before the fixes below. Runs marked extracted simulate build/extracted/frontend.spice.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - A supply that ramps over 1 ms: the reset times itself from the start of the ramp and lets
       go while the supply is still rising. From a 1 ms ramp the chain reads 41.60 dB at ff_hot and
       1.62 V, 48.56 dB at ff_hot, 71.63 dB at tt and 79.55 dB at ss_cold (extracted front end,
       signoff run).
     - serious
     - Not fixed. A supply detector in powerup_reset (a bandgap-style comparator of two pnp
       branches against a res_high_po divider; trip 1.46 V to 1.47 V rising and 1.37 V to 1.39 V
       falling at tt, ff 85 C and ss -40 C, from a scratch deck of the cell alone) that held both
       resets below its trip read 79.14 dB at ff_hot and 1.62 V and 79.57 dB at tt on the
       extracted front end. A scratch deck of that cell alone, with vdd resting at 0.8 V for 2 ms
       and a dip to 1.2 V for 100 us later, kept the reset asserted through both. But in each of
       three versions the chain's operating point failed in ngspice at ss_cold and ff_hot (Design
       failures, "Operating point lost to the supply detector"), so the reset is the earlier one.
     - rows startup_slow_ramp (every corner) and startup_slow_ramp_low_supply (ff_hot at
       1.62 V), then missed. Since the recovery cells re-arm each stage after the release, the
       1 ms ramp is an event of the recover run at every corner and startup_slow_ramp_low_supply
       is met (Review of the recovery).
   * - The operating point of the chain on the extracted front end failed gmin and source
       stepping, and ngspice's transient start left the front-end outputs at 5 mV and its virtual
       grounds at 0.35 V. hold_vg_mismatch read 0.446 V at tt, and 6 of 20 samples failed at
       ff_hot.
     - serious
     - The supply detector then in powerup_reset caused most of it and is gone (Design
       failures). With the earlier reset the chain finds its operating point at every corner, but
       4 of the 20 hold samples at tt still slid from it on the extraction, because ngspice's
       default gmin across every junction (0.6 pA at 0.6 V) was as strong as the DC elements.
       signoff/verchop.toml now sets gmin = 1e-14 S.
     - rows hold_vg_mismatch and hold_offset_mismatch over 20 samples at tt and ss_cold on the
       extraction, and the virtual-ground levels that every chain, noise, ac and loop log prints.
   * - The rectify bench printed its shifts in mV, which the figure check took for a missing
       prefix.
     - minor
     - as_printed lists fe_shift_mv and vga_shift_mv.
     - rows rectify_fe and rectify_vga.
   * - The element read about 1.6e10 Ohm at ff, 85 C, under the 2.5e10 Ohm that the plan asks for
       the VGA's high-pass corner.
     - serious
     - The replica sinks take 25 pA each instead of 50 pA (the diode of the last mirror step is
       four units instead of two). A scratch deck of the bias cell and two elements sharing their gate, 10 mV
       across each, read 2.97e10 Ohm and 3.67e10 Ohm at ff, 1.98 V, 85 C (schematic).
     - row hp_hot.
   * - The reset switch is two pfet_01v8_lvt in series with no nfet, about 1.75 MOhm at ss_cold,
       and passes nothing below its threshold.
     - minor
     - None: during reset both of its ends sit at vcm_fe (0.54 V and up), where it conducts, and
       the front end settles within the reset at ss_cold.
     - rows startup_high and startup_mismatch at ss_cold.
   * - The pending list gave an old figure for cm_step_down.
     - minor
     - signoff/pending gives the figure of the last signoff run.
     - signoff/pending, printed by make test.

The reviewer's other cases held: the rectify bench over 20 mismatch samples stayed at or below
4.7 mV, both common-mode steps kept their figures, the escape devices took 0.22 % to 0.36 % of the
tail in normal operation, the chain did not latch at sf and ss when cold, and the well of the
element's output-side device leaked 0.66 nA at most.

Crossing runs
-------------

Outside CI, chain_high, chain_low, startup, ac, loop_fe, loop_vga and noise were run once at the
crossings on the design of the signoff run in the README, with the front end extracted (merged
fingers), 2026-12-25. Two extra corners put the passives against the transistors: ss_rclow (ss,
1.62 V, -40 C, res and cap low) and ff_rchigh (ff, 1.98 V, 85 C, res and cap high), in a scratch
configuration that adds them to the locked corners; the third crossing is ff_hot at 1.62 V
(``signoff sim ... --corner ff_hot --at vdd=1.62``). Each run also took the rows' own variants at
that corner (bridge common mode at both ends, 1.62 V, the 1 ms ramp).

Every locked transistor row held at all three. The closest figures: 228.5 kHz of front-end bandwidth and
274.7 kHz for the VGA at ff_rchigh; 56.5 deg of front-end common-mode phase margin at ss_rclow;
79.25 dB of high-range gain, 59.47 dB of low-range gain, 79.05 dB from the supply ramp and
19.6 nV/rtHz of noise at ff_hot and 1.62 V; 79.43 dB and 18.4 nV/rtHz at ff_rchigh; 79.50 dB,
59.68 dB and 15.4 nV/rtHz at ss_rclow. The project rows startup_cm_ends and
startup_fast_low_supply held at all three (79.05 dB at least). startup_slow_ramp missed at
ff_rchigh (50.4 dB) and at ff_hot and 1.62 V (41.6 dB), and held at ss_rclow (79.53 dB), as it
does at ss_cold.

Earlier, on the schematic, ff_hot at 1.62 V first failed in startup with 16 dB of gain, because
the VGA started latched with its inputs and outputs near vss; after the fix in Design failures
that case became row startup_fast_low_supply. On the schematic the same scratch configuration
drew 20 mismatch samples of chain_high at ss_rclow: two found no operating point, and ngspice's
transient start left the front-end virtual grounds at 0.87 V to 0.89 V, above the pair's input
window, so they read no gain. From a supply ramp every sample read 79.47 dB to 79.51 dB.

Hold at two values of gmin
--------------------------

The hold bench at tt (``signoff sim ... hold --corner tt``, front end extracted) read a worst
virtual-ground departure of 0.0051 V and a VGA output offset of 8.8 uV at ngspice's default gmin
of 1e-12 S, and 0.0052 V and 3.3 uV at gmin = 1e-14 S. Over its 20 mismatch samples the default
gmin let 4 of them slide (0.58 V of departure, 1.23 V of output offset), and 1e-14 S held all of
them within 0.063 V and 0.016 V. The configuration runs at 1e-14 S. At that gmin, hold samples
11 and 14 at tt find no operating point and start from ngspice's transient fallback; both end
within 1.3 mV of their start from the supply ramp after 2 s (last clean-clone run).

Bridge common-mode step
-----------------------

A case of our own, found after the second review: a step of the bridge common mode across its whole
range after power-up reaches the front-end virtual grounds almost whole, and the pseudo-resistors
hold them there for seconds, or hours when cold. A rising step squeezes the tail at ss_cold, and a
falling one leaves the pair little drain-source voltage at ff_hot. The rows cm_step_up and
cm_step_down run the cm_step bench at every corner. The rising step is met. The falling step misses
at ff_hot (78.03 dB on the schematic, 77.78 dB with the front end extracted). The three attempts to
mend it are under "Front end lost gain after a falling common-mode step" in Design failures. With
the recovery cells the front end's re-arm brings the virtual grounds back after either step, and
both steps are events of the recover run at every corner; the row cm_step_down is folded into the
recover rows, and cm_step_up stays.

Review of the recovery
----------------------

The design review of the second landed design found that a displaced virtual ground took seconds
to come back (a 1 ms supply ramp, phases that start after the supply, a bridge common-mode step,
an overload, a start from ngspice's transient fallback), that the worst chain figures came from
such solver starts, and that a re-arm in the shared power-up reset would reset both channels of
the pair. The fix chosen: a recovery cell inside each stage (fe_recover in the drawn front end,
vga_recover beside the VGA) that watches the input pair's tail against a replica of the pair's own
fingers, re-arms only its own stage's reset switches, and boosts only its own DC elements; the
shared powerup_reset is unchanged. Before it was built, one reviewer with the specification and
the plan alone tried to break it by hand. Runs named below are ``signoff sim`` runs of the bench
named, with the front end extracted, unless stated otherwise; "the recover run" is the recover
bench at tt, ss_cold and ff_hot of the signoff run in the README.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Severity
     - Fix
     - Covered by
   * - A virtual ground displaced by an event slews back at 0.13 V/s at tt (design review item 16).
       The recover bench on the landed design read 76.45 dB after the supply ramp at tt and left a
       virtual ground 0.13 V to 0.18 V from vcm 2 ms after each of its events.
     - serious
     - The recovery cells, and the recover bench with its rows recover_gain, recover_gain_low and
       recover_vg at every corner.
     - the recover run.
   * - The worst chain figures came from starts in ngspice's transient fallback (design review item
       17).
     - serious
     - No bench has a ``.nodeset`` any more. A small-signal bench (ac, loop, noise, rectify) fails
       on a fallback start; a chain bench prints how its operating point was found and fails unless
       a fallback start is back within 0.1 V of vcm by 2 ms (levels at 1 us, 2 ms and 7.75 ms).
     - every bench of the signoff run; tests/operating_point.test.
   * - A re-arm in the shared reset would reset the other channel (design review item 18).
     - serious
     - Every window, re-arm and boost sits in the stage that it serves; powerup_reset carries the
       power-up alone.
     - spice/frontend.spice and spice/vga.spice, read. The second channel is not built yet.
   * - A re-arm while a chopped signal is present zeroes the stage on one phase, which leaves the
       stage's output with a DC step of half the chopped swing; on the VGA at full scale that clips.
     - serious
     - A settle interval: after each re-arm the stage's DC elements run boosted for about 0.6 ms
       (VGA) to 1.5 ms (front end) and fade. The events of the recover bench come with -40 uV at
       the input, so a re-arm meets a chopped signal.
     - the recover run (gain after each event, and vga_dc_mv, the VGA output's DC over the last
       chopping period before each pair; no row).
   * - Comparators on the VGA outputs would turn an overload, which the capacitors carry and give
       back, into a re-arm and a stored output DC.
     - serious
     - No output comparators: the VGA's window watches its pair's tail alone.
     - the overload event of the recover run.
   * - The chopper's 100 ns gaps kick the input pair's tail by 20 mV to 63 mV, close to the window.
     - minor
     - The front end's window nodes carry about 0.35 pF each, and the VGA's tail reaches its window
       through a 2 us RC, so a gap does not open the window.
     - chain_high and chain_low print the largest level of the front end's window output (rec_fe)
       and of the VGA's reset line after 1 ms of each run (re-arm levels, no row).
   * - The front end's re-arm must precede the VGA's, as the power-up reset orders them.
     - minor
     - Proposed: the front-end window also boosts the VGA. Built and then taken out: boosted while
       the front end's output still moved, the VGA stored that excursion as output DC and read
       -37.6 dB after the rising common-mode step at tt (Design failures, "VGA boosted through a
       front-end event"). The VGA re-arms from its own window.
     - the recover run.
   * - A replica of one narrow finger reads 12 mV to 24 mV low against the pair's tail.
     - minor
     - The front-end replica is four fingers of the pair at the current of four fingers, and the
       VGA's five fingers at the pair's current density.
     - frontend_loop prints the tail against the replica (tail, ref) at its operating point at
       each corner.
   * - An upward common-mode step, or a start with the virtual grounds at 1.12 V, at ss_cold, where
       the front end has a second state with its outputs at vdd.
     - minor
     - No pull-down was needed: the rising step is an event of the recover run at every corner.
       The reset switches barely conduct near vcm_fe at ss_cold, so the re-arm lasts until the
       window closes, up to about 0.4 ms (Design failures, "Short re-arm pulse lost a
       common-mode ramp").
     - the recover run at ss_cold.
   * - Inverters whose input rests near their switching point draw their crowbar current for good.
     - minor
     - Every gate fed from a slow node is starved by a mirror of a few tenths of a microampere, or
       has inputs that rest at a rail.
     - supply_current at every corner.
   * - A front-end re-arm while the phases run (supply ramp over 1 ms, common-mode step) leaves
       output DC that saturates the VGA, whose window sees only common mode.
     - serious
     - None yet; start-up needs a ramp within 1 ms.
     - No run.

Cases the reviewer worked through and found safe: a slow common-mode ramp; a window that cannot act
at low supply, where the power-up reset holds; phases that start late; the falling 0.3 V step; the
common mode of the fallback states seen; an overload, which moves the tail by only about 12 mV;
normal chopping, which moves it by less than 8 mV; the operating points of the ac, noise and loop
benches, where the windows rest closed; the hold bench; the common mode injected by the re-arm,
tens of microvolts; the VGA's headroom at ss_cold; a window that follows temperature as n Vt, 39 mV
to 60 mV; 535 uA + 10 uA + 20 uA under the 600 uA row; noise and offset untouched at rest; the
second channel's independence. Two of these did not hold once built. The reviewer judged the
operating point unique, since a closed reset cures what opened the window; but a DC path from a
window to the reset switches, or from a window to the DC elements, lost ngspice's operating point
at ss_cold and at ff_hot, and both paths now pass through a capacitor (Design failures, "Recovery
re-arm lost the operating point"). And a re-arm that ends when the window closes leaves the
virtual grounds at the window's edge when slow and cold, 36 mV to 55 mV from vcm_fe (the recover
run at ss_cold), which the 0.1 V row allows.

Open points
-----------

- The front-end OTA still has a second DC state with its outputs at vdd once its inputs rise above
  about 0.87 V at ss_cold. The rising 0.3 V step leaves it about 30 mV away. Taking the load bias
  from the tail through devices on the input gates, as in the VGA, was tried and does not fit,
  because the 0.99 V of the load-bias stack leaves those devices no headroom below the tail.
- The power-up reset is still timed by its own ramps, so a supply that ramps over 1 ms releases it
  while the supply still rises. The recovery cells now re-arm each stage after that release: the
  1 ms ramp is an event of the recover run at every corner, and row startup_slow_ramp_low_supply
  is met (see the README's results).
- After a re-arm when slow and cold the front-end virtual grounds rest at the window's edge, 36 mV
  to 55 mV from vcm_fe, because the reset switches barely conduct at vcm_fe there; the elements
  then take them the rest of the way at their own pace.
- A railed VGA output forward-biases the well of the output-side device of the VGA's reset
  switches (its well is on the output), which pulls vcm_vga down by about 30 mV while the output
  rails (scratch copies of the recover deck at tt). The VGA comes back once the rail ends.
- The model's high-range gain reads 0.21 dB below its chopped transistor run at tt (model bench of
  the signoff run, front end extracted), against the 0.3 dB of model_gain. Each model stage is one
  pole at its -3 dB bandwidth, which loses about 2 % at the chopping edges, while the transistor
  chain's chopped gain stands above its unchopped .ac gain at tt. The in-band group delay of each
  stage from .ac agrees with its single pole within 4 % at ff_hot (scratch .ac deck at 10 kHz and 20
  kHz, front end extracted), so the difference lies in how the chain settles at the edges, which one
  pole a stage does not reproduce. It was not traced further.
