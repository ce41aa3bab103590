Design failures
===============

Each entry is a failure met while building verchop, with its cause and the fix taken. Figures come
from ``signoff sim`` runs of the benches named in each entry, on the schematic netlists with
estimated wire loads, unless an entry names the extracted front end.

VGA OTA latched at the operating point
--------------------------------------

The first vga_ota found a second operating point in ``.op`` with both outputs and both inputs at
vdd. The pseudo-resistors tie the inputs to the outputs at DC, so with the pair cut off the fixed
first-stage loads held the second stage off and the state held itself. The fixed load current is
now taken from the tail through a pair of devices that share the input gates (M1R, M2R), so it
starves together with the pair, and two small start-up devices (M1S, M2S) steer tail current into
the first-stage nodes in that state.

Reset switch leakage moved the virtual grounds
----------------------------------------------

The first reset_switch was a single nfet_01v8 across each feedback capacitor. Its drain junction
ties the virtual ground to the substrate: in simulation through gmin, in silicon through a leakage
of about 0.6 fA at tt, which behind a pseudo-resistor of about 2e14 Ohm moves the node by a tenth
of a volt. In the operating point the VGA virtual grounds sat at 0.12 V, with the outputs at 0.56 V
against a 0.81 V reference. The switch is now a T-switch of two minimum pfet_01v8_lvt devices whose
shared well and middle node are clamped to vcm while it is open, so the virtual ground sees only a
junction and a channel at zero bias.

Operating point fell back to a transient start
----------------------------------------------

With the sign-off's ngspice settings, gmin and source stepping failed at tt on the whole chain and
on the loop benches, and ngspice silently took a transient operating point. That start leaves the
pseudo-resistor nodes unsettled (a front-end virtual ground at 1.15 V with its output at 5 mV), and
the VGA loop gain came out near zero. Tightening reltol alone, a shunt on every node, and solving
first at a large gmin each cured some runs and broke others. Every bench now runs with gmin at
1e-11 and reltol at 1e-4, which converged at every corner, sample and common-mode case tried, and
starts from ``.nodeset`` values at the reference levels. The larger gmin puts 1e11 Ohm across each
junction, so in simulation a pseudo-resistor reads at most about 4e11 Ohm and the high-pass corner
reads high.

This entry is history. Once the DC elements were defined, gmin went back to 1e-14 S (entry
"Virtual grounds held a second state" and the design review's hold at two values of gmin), and
with the recovery cells every ``.nodeset`` left the benches: each operating point of the chain,
hold, noise, ac and loop benches is now found by gmin stepping, and the post scripts print how
(entry "Recovery re-arm lost the operating point").

Front-end OTA held its inputs at the rail
-----------------------------------------

The front-end stage, like the VGA, has a second DC state: with the inputs pulled to vdd through the
pseudo-resistors the pair is off, the second stage is off and the outputs hold the inputs high.
Two small devices (M1S, M2S) from the tail into the first-stage nodes, gated by vcm, now take the
whole tail in that state and pull the outputs down. At the operating point they carry 0.06 percent
of the tail.

Front end died after a bridge common-mode step
----------------------------------------------

With vcm_fe at 0.44 VDD, a step of the bridge common mode from VDD/2 - 0.15 V to VDD/2 + 0.15 V
after power-up moved the front-end virtual grounds from 0.72 V to 1.00 V at ss_cold. The
pseudo-resistors hold them there for hours when cold, the single tail ran out of headroom, and the
front-end outputs went to the rail. An operating point of the loop bench at ss with low res and
cap found the same state. The power-up reset now sets the virtual grounds wherever the bridge
sits, so the landing point no longer fixes vcm_fe, and vcm_fe moved lower (VDD/3 now, see the
next entry). The same step then leaves 0.12 V across the tail at ss_cold and the chain keeps its
gain. The row cm_step_up holds this case at every corner.

Front end lost gain after a falling common-mode step
----------------------------------------------------

The reverse step, from VDD/2 + 0.15 V down to VDD/2 - 0.15 V, reaches the front-end virtual grounds
almost whole (0.29 V of 0.3 V) and takes them below vcm_fe. When fast and hot the lvt pair needs
only 0.26 V of Vsg, so its sources follow the gates down while its drains stay at the Vgs of the
second stage. With 0.12 V left across the pair its output conductance rises and the loop gain at
5 kHz falls. The window for the gates runs from about 0.44 V at ff_hot (this case) to about 0.87 V
at ss_cold (above it the tail runs out and the front end latches with its outputs at vdd), and a
reference that follows the supply cannot put a 0.3 V step inside it at both corners. Three attempts
were run with the cm_step bench at each corner, bridge at VDD/2 + 0.15 V stepped by -0.3 V:

1. Second stage (M18, M19) on nfet_01v8_lvt, which lowers the first-stage nodes from 0.67 V to
   0.56 V at tt. With vcm_fe at 0.32 VDD the gain after the step rose from 77.6 dB to 79.21 dB at
   tt and from 70.6 dB to 76.95 dB at ff_hot. Kept.
2. vcm_fe at 0.36 VDD with the lvt second stage: 78.93 dB at ff_hot, but the rising step at
   ss_cold then left the tail 0.08 V and the front end latched with its outputs at vdd (no gain).
3. A wider second stage to lower the first-stage nodes further, at 0.36 VDD. W = 480 um and
   L = 0.5 um put them at 0.42 V at ff_hot but cost second-stage gain (78.60 dB). W = 240 um and
   L = 1 um gave 79.03 dB after the step, but the nominal high-range gain at ff_hot fell from
   79.35 dB to 79.23 dB, and the rising step at ss_cold still latched at 0.36 VDD.

vcm_fe is now VDD/3, with the lvt second stage of attempt 1. The falling step reads 78.03 dB at
ff_hot, 79.30 dB at tt and 79.47 dB at ss_cold, and the rising step at ss_cold keeps 0.12 V across
the tail (0.09 V, still 79.46 dB, with a 0.33 V step). The row cm_step_down stays missed at ff_hot
and is listed. The fix that remains is a common-mode regulation of the front-end inputs, or a
reference that follows the pair's threshold rather than the supply.

Load bias from the tail left the front end dead
-----------------------------------------------

To remove the front end's second DC state, the load bias was taken from the tail through two lvt
devices on the input gates (M1R, M2R), as in the VGA, in place of the mirror from ib. The
operating point at tt and at ff_hot then had the first-stage nodes near 0.97 V and the outputs at
vss, and every loop bench failed. The stack of three L = 20 um diodes that biases the front-end
loads sits at 0.99 V, above the 1.05 V tail less any drain-source voltage, so the new devices
carried no current and the loads lost their bias. The change was taken out. It needs a load bias
of lower voltage first, so the second DC state stays an open point.

VGA started latched near vss when fast, hot and at 1.62 V
---------------------------------------------------------

The startup bench at ff_hot with the supply at 1.62 V read 16 dB. During the reset the VGA, a
unity-gain buffer, had settled with its inputs and outputs at 0.09 V. Its tail then sat at 0.65 V,
so the devices that feed the load reference from the tail (M1R, M2R) had no drain-source voltage
left above the 0.64 V reference diode and carried 0.56 uA instead of 1.25 uA. The loads lost their
current with them, and the CMFB, with 5 uA of tail against the pair's 5.8 uA a side, could not
pull the first-stage nodes down. The first stage stayed high and held the outputs low. The
replicas are now a third of their size (1 uA for the loads) and the CMFB tail is doubled to 10 uA,
so the CMFB carries most of the load current and can out-sink the pair in that state. The chain
then reads 79.19 dB there, and the case is row startup_fast_low_supply.

Loop bench read a loop gain of -1
---------------------------------

The first loop benches left the bridge's AC source on, so the injected runs carried the whole
stage's closed-loop response and the measured return ratio sat at -0.98 at every frequency. The
loop benches now switch the bridge source's AC magnitude to zero before injecting.

Wide multi-finger PMOS in the power-up reset
--------------------------------------------

In the kit's models a pfet_01v8 of W = 8 um and nf = 8 carried only 4.4 times the current of a
single 1 um device at the same bias, so the first current-starved delay ran far from its design.
The delay mirrors are now built from repeated 1 um unit devices. A finger width of 0.5 um also
aborts the model with "Vsat is not positive".

Plateau search took a zero crossing
-----------------------------------

The chain measurement first took the last stretch of samples at each input level. The step from
+40 uV to -40 uV passes through zero within one sample, so that lone sample was taken as the zero
plateau and the run failed as too short. The longest stretch is taken now.

Virtual grounds held a second state
-----------------------------------

Each virtual ground was held by a pseudo-resistor of four gate-source-connected pfet_01v8 in two
floating n-wells. Its conduction rested on the wells' potentials, which only femtoamp junction
currents set. Held unchopped for 2 s from the operating point, mismatch samples 1 and 9 at tt and
9 and 10 at ss_cold sat with the front-end virtual grounds at 0.11 V to 0.12 V, the VGA's at 0.15 V
to 0.17 V and the wells near 0 V, and chain_high sample 1 at tt read 78.14 dB. The simulator's gmin
of 1e-11 S on every junction was as strong as any element there.

The element is now two pfet_01v8 0.42/15 back to back, each with its n-well on its own source and
its gate one replica Vsg below that source (xschem/pseudo_resistor.sch). Each device saturates at a
few pA in its own direction, so the element has a defined resistance (about 3e10 Ohm at ff, 85 C)
and no floating node. The hold bench then read at most 0.069 V of departure over 20 samples at tt
and ss_cold on the schematic, at ngspice's default gmin; with the front end extracted gmin is now
1e-14 S (see "Virtual grounds left their level from the operating point on the extraction").

DC element noise through its own gate
-------------------------------------

In the first cut each element had its own replica and sink for the virtual-ground side. The sink's
shot noise on that gate reached the virtual ground through the element's gate capacitance, 6 nV/rtHz
input-referred from each of the two sinks, and the noise row rose from 16.9 to 19.4 nV/rtHz at tt.
The two elements of a stage now share that gate (prga), so its noise reaches both virtual grounds
alike and the OTA rejects it. The noise row read 17.0 nV/rtHz at tt again.

Reset switch lifted vcm_fe with the outputs at vdd
--------------------------------------------------

Without nodesets on the virtual grounds, the operating point of chain_high at tt landed with the
front-end outputs at 1.72 V and vcm_fe at 0.88 V, and the chain read 50 dB. The output-side device
of each reset switch had its n-well on the clamped middle node, so an output at vdd forward-biased
its junction into the clamp and fed vcm_fe. With vcm_fe high, the start-up devices of the OTA could
not take the tail, and the latched state held itself. That device's n-well is now on the output, and
the operating point lands at vcm.

Front end latched from its operating point at ss_cold
-----------------------------------------------------

Hold sample 1 at ss_cold still landed with the front-end virtual grounds at 1.12 V and the outputs
at 1.62 V (a departure of 0.58 V). The pair was starved, and the start-up devices (1/4, gates on
vcm_fe) carried 1.6 uA against 2.2 uA of loads held in triode at 17 mV. They are now 50/1 with their
gates on vcm_vga, 0.12 VDD above vcm_fe. In normal operation that keeps them 0.25 V below the pair's
Vsg (0.2 % of the tail, and no noise contribution among the largest), and in the latched state they
get 0.3 V more overdrive than the pair has in normal operation. Started from the latched operating
point with the new gates, the outputs came down to 0.60 V within 4 ms, and the hold bench now lands
at vcm in every sample.

Narrow multi-finger replica read 0.14 V low
-------------------------------------------

A replica drawn as one pfet_01v8 of W = 6.72 um and nf = 16 needed 0.33 V of Vsg at 25 pA (tt),
where 16 separate 0.42/8 devices needed 0.47 V. The kit's models take the width corrections from the
total W, so a narrow multi-finger device is not its fingers in parallel. The replicas are single
fingers, repeated in the schematic and drawn as separate devices.

VGA element rectified the full-scale swing at 1.62 V
----------------------------------------------------

With the VGA's elements across its outputs, the replica below each output had to follow 0.4 V of
swing, and at tt and ss_cold it would need a gate below vss: the gate stopped near 0 V in the low
half, the element conducted less one way, and a scratch deck of the element alone with a 0.4 V square at 5 kHz read
a shift of about 40 mV at tt and 25 mV at ss_cold. The elements now hang from taps on the VGA's
CMFB sense string. A tap at a quarter of the swing read 19.2 mV at ss_cold in the rectify bench,
too close to the 20 mV row, and the tap at an eighth reads 1.5 mV there. The tap gives the VGA a
DC gain of 8 and lowers its high-pass corner eightfold.

Operating point lost to the supply detector
-------------------------------------------

A supply detector was added to powerup_reset against the slow supply ramp of the next entry: a
bandgap-style comparator of two pnp branches (one emitter against eight) on a res_high_po
divider, with hysteresis. Each of three versions lost the chain's operating point. With the
detector in circuit, ngspice's gmin and source stepping failed, and its transient start ran only
its default 10 us, so the bench took a state that met no node equation: in one such start at
ss_cold the load-bias diode of the front-end OTA carried 1.66 uA of the 2.48 uA fed into it, the
front-end outputs sat at 4 mV and the virtual grounds at 0.51 V. Benches went on from there, and
the hold bench kept the front-end virtual grounds at 0.22 V after 2 s at ss_cold (0.53 V from
vcm_fe). With the earlier reset, the same decks found their operating point by gmin stepping at
tt, ss_cold and ff_hot and in the mismatch samples tried, and in the whole signoff run only the
explicit op of 4 of the 20 hold samples at tt fell back (the last entry). The three versions
(op-only scratch decks of chain_high on the extracted front end, with the kit's spinit, as
signoff runs ngspice):

1. The detector emptied the front-end timer, and the VGA timer was emptied from the front-end
   trigger. The operating point failed at tt, on the schematic and on the extraction alike.
2. The detector also held the reset output through a NOR (n1 = NOR(trip_fe, hold)), and the VGA
   timer was emptied from rst_fe. The operating point converged at tt without stepping, and the
   slow ramp was met (next entry), but in the whole signoff run 53 of 113 runs fell back to the
   transient start, among them every hold sample at ss_cold and the nominal runs at ss_cold and
   ff_hot.
3. As 2, with the comparator's inputs swapped and one more inverter, so that its weak output node
   reads "supply good" when the stepping's gmin loads it. The operating point at ss_cold still
   failed, as it did with the hysteresis removed, with either the timer clear or the NOR alone,
   and with larger step counts and iteration limits.

Only the version with both the clear and the NOR disconnected converged. The reset is back to the
earlier one, timed from the ramp alone.

Reset released on a slow supply ramp
------------------------------------

powerup_reset times both releases from the start of the supply ramp. With the supply and the
bridge ramped over 1 ms instead of 20 us, the front end is released while the supply is still
rising: the signoff run reads 41.60 dB at ff_hot and 1.62 V, 48.56 dB at ff_hot, 71.63 dB at tt
and 79.55 dB at ss_cold (extracted front end). Version 2 of
the supply detector in the entry above held both resets below its trip (1.46 V to 1.47 V rising,
1.37 V to 1.39 V falling at tt, ff 85 C and ss -40 C, from a scratch deck of the cell alone) and
read 79.14 dB and 79.57 dB on the extracted front end, but it cost the operating point of half
the runs. The rows startup_slow_ramp and startup_slow_ramp_low_supply stayed missed, with the
three versions as the three attempts, until the recovery cells (entry "Chain out of its gain row
after ordinary events") re-armed each stage after the release: startup_slow_ramp_low_supply is now
met, and the 1 ms ramp at the three corners is an event of the recover run.

Extracted front end too slow for CI
-----------------------------------

Magic extracts each finger that the kit's generators draw as a transistor of its own: 450
MOSFETs in build/extracted/frontend.spice, which are 59 transistors once parallel fingers are
counted as one. A 1 ms stretch of the startup deck took 53 s on it, and the first whole signoff run
on the extraction had not finished its first eight chopped runs after nine minutes on 8 cores, so
CI would have taken over an hour. scripts/merge_parallel.tcl now writes the same netlist with
the fingers of each transistor as one instance (m = mult = N, so that the kit's models scale the
mismatch as for N fingers), and signoff/verchop.toml simulates that. The operating point of
chain_high at tt agrees with the unmerged extraction to seven digits, and the same 1 ms
stretch takes 19 s.

Virtual grounds left their level from the operating point on the extraction
---------------------------------------------------------------------------

With the front end extracted, hold_vg_mismatch and hold_offset_mismatch missed in 4 of the 20
samples at tt (whole signoff run, merged fingers; 4 of 20 also with Magic's unmerged extraction,
signoff sim hold --samples 20 on a scratch configuration). From the supply ramp every sample held
(departure at most 0.058 V); from the operating point the front-end and VGA virtual grounds slid
down together, sample 9 from 0.617 V to 0.248 V and 0.212 V in 2 s, and the VGA output was driven
apart by up to 1.44 V. On the schematic the 20 samples had held within 0.069 V. In sample 9 the
middle node of the front-end element led the slide, 18 mV in the first 10 ms. The element
restores a virtual ground with a few pA at most, and ngspice puts gmin (1e-12 S by default, 0.6 pA
at 0.6 V) across every pn junction, so the simulator's own shunts on the element's drains and on
the reset switches were as strong as the element in these samples. With gmin = 1e-14 S in
signoff/verchop.toml sample 9 held at 0.616 V for 2 s, and all 20 samples at tt held within
0.063 V (signoff sim hold --samples 20). The configuration now runs at that gmin.

Planted range-switch fault read no gain
---------------------------------------

With gmin at 1e-14 S the planted fault in tests/faults/range_switch_gates.patch left the VGA's
output flat, and the plateaus gave a gain of -0.0017, where the default gmin had given a small
positive one. The measurement took any gain at or below zero for swapped plateaus and stopped, so
the fault run gave no value and signoff did not count the fault as caught. An output that moves
by less than the input now reads its magnitude (here about -55 dB, which fails every gain row);
an inverted chain with gain, and equal plateaus, still stop the measurement (tests/measure.test).

Front-end loop row judged on the schematic
------------------------------------------

The first frontend_loop bench fed the drawn front end from the schematic bias cell and loaded it
with the VGA's capacitor cell. signoff run signoff/frontend.toml then failed pm_fe_drawn with "bias,
vga_caps has no layout yet; met on the schematic", since a kind-analog row must rest on drawn
cells alone. The bench now holds the front end alone: a 10 uA sink on ib, vcm_fe and vesc from
res_high_po dividers of vdd in the bias cell's ratios, prb from 100 pA into four 0.42/8 diodes, and
the load as 100 MIM units of 4.85 um a side. pm_fe_drawn reads 91.33 deg at tt, 91.85 deg at
ss_cold and 91.67 deg at ff_hot on Magic's extraction (signoff sim signoff/frontend.toml
frontend_loop).

In its first cut the bench multiplied those kit devices with MF=, which the kit's capacitor and
transistor subcircuits do not take, and ngspice dropped it without a word: the load was one unit
of about 50 fF instead of 5 pF, and prb came from one diode (0.335 V at tt against 0.277 V in the
chain). It read 91.62 deg at tt. The bench now uses m= for the count and mult= for the mismatch,
as the leaf netlists do, and prb reads 0.279 V at tt.

ngspice crashed on a nodeset in the front-end loop bench
--------------------------------------------------------

With .nodeset on outp and outn (and on otap and otan, which a 0 V injection source joins to them),
ngspice-45 ended with signal 11 at the operating point of frontend_loop on the extraction, in
both variants tried in a scratch copy of the run folder. Without nodesets the operating point
converges by gmin stepping, with the virtual grounds at 0.602 V against 0.601 V of vcm_fe at tt
(the bench's levels line), so the bench has none.


Model's THD read the start of its own sine
------------------------------------------

In the first cut of the model bench the full-scale sine started with its record, and the start
transient of the model's 1 kHz low-pass put about -69 dB into every low bin. THD read -61 dB on
both ranges whatever the fitted nonlinearity, in Icarus and in Verilator alike. The model bench
now runs 512 samples (3.2 ms, about 20 time constants of the low-pass) longer and analyses the
last 2^14, and the long THD record drops its first 4096 samples. At tt the bench then read
-94.8 dB on the high range (model, ``signoff sim`` of the model bench).

Model too slow in Icarus for the bench
--------------------------------------

Icarus took 11.5 s for the model's plateaus and 154 s and 133 s for the two sine records, about
9 min of one corner's model bench, with the fault rerunning it at every corner. The model bench
builds the driver with Verilator instead (about 15 s) and runs the sines in about 5 s each. Icarus
still runs the self-checking testbench in ``make model-check``, and both simulators gave the same
records for the same seed, byte for byte.

Planted THD fault moved the figure too little
---------------------------------------------

The first slip aimed at the thd row drew the VGA's output NMOS at the minimum length of 0.15 um.
The VGA's loop gain still held the distortion down, and the model bench read -63.2 dB at ff_hot
and -74.1 dB at ss_cold against the limit of -54 dB. With the output PMOS at minimum length too it
read -57.7 dB and -62.7 dB. A slip on the PMOS current sources alone (L = 0.35 um instead of
3 um) takes their current off the mirror ratio, and it reads -42.8 dB at ff_hot and -38.8 dB at
ss_cold, with the model still within 0.16 dB of its own transistor run. That slip is the planted
fault tests/faults/vga_output_sources_length.patch. A non-lvt PMOS in the range switch's bank gate
was tried too and read -88.8 dB at ss_cold. Each was run by ``signoff sim`` of the model bench in
a patched copy of the project, so each THD is the model's, fitted to the VGA's schematic with the
front end extracted.


Chain out of its gain row after ordinary events
-----------------------------------------------

The defined DC elements saturate at a few pA, so a virtual ground that an event displaces comes
back at about 0.13 V/s at tt. The recover bench (``signoff sim`` at tt and ss_cold, front end
extracted, before any recovery circuit) read 76.45 dB after the supply ramp with the phases held
low at tt, and left a virtual ground 0.13 V to 0.18 V from its vcm 2 ms after every one of its six
events at tt, 0.315 V after the rising common-mode step at ss_cold. Each stage now has a recovery
cell of its own (fe_recover, vga_recover): a window on the input pair's tail against a replica of
the pair's own fingers, a re-arm of the stage's reset switches and a settle interval in which the
DC elements run boosted. The next two entries are the versions that failed on the way.

Recovery re-arm lost the operating point
----------------------------------------

The first recovery cells held their stage's reset switches closed for as long as the window was
open, through a NOR with a current-source pull-up. The recover bench met its rows at ss_cold, but
every bench that starts from an operating point lost it: at ss_cold the operating points of
loop_fe, loop_vga, hold and chain_high and of frontend_loop on the drawn front end failed gmin and
source stepping and fell back to ngspice's transient start, which left the front-end outputs at
4 mV and the virtual grounds at 0.33 V (loop_vga) or 0.51 V (frontend_loop, where pm_fe_drawn then
found no unity crossing). In an op-only copy of the loop_vga deck with the window's gate on the
NOR tied to vss, dynamic gmin stepping converged at once. Making both NORs static CMOS, so that
every node of the path is driven to its resting level by an open device however much gmin loads
it, still lost loop_fe, loop_vga and frontend_loop at ss_cold. As with the supply detector (entry
"Operating point lost to the supply detector"), a DC path from a comparator to the reset switches
is a loop that the stepping cannot follow. The window now reaches the reset only through a
capacitor (CK in fe_recover, CKH and CKL in vga_recover) as a pulse, so at DC the reset is the
power-up reset alone, and every one of those operating points is found by gmin stepping. The post
scripts of the small-signal benches (ac, loop, noise, rectify) now fail on a transient start, and
the chain benches accept one only if the virtual grounds are back within 0.1 V of vcm by 2 ms.

Short re-arm pulse lost a common-mode ramp
------------------------------------------

The first pulsed re-arm gave the front end about 5 us of reset each time its window opened. At
ss_cold its reset switches (pfet_01v8_lvt, with 0.54 V across them at vcm_fe) barely conduct near
vcm_fe, so the pulse ended with the window still open, and the rest of the 50 us common-mode ramp
gave no new edge: the rising step left the virtual grounds at 0.85 V, 0.31 V from vcm_fe, 2 ms
later. At tt and ff_hot the window had opened during the power-up reset, so no edge followed it,
and the virtual grounds sat at -0.14 V and -0.11 V when the phases started (66.99 dB at ff_hot
after the ramp). A 25 us to 40 us pulse still left 0.30 V after the rising step at ss_cold. The
pulse now comes from drive = NOR(inside, por), which also rises when the power-up reset lets go
with the window open, and lasts up to about 0.4 ms: it ends when the window closes, since drive
then falls and takes kick down through CK, or when a sink of about 0.1 nA has emptied CK. In a
scratch copy of the recover deck at ss_cold with the step at 3 ms, the virtual grounds came back to
36 mV above vcm_fe within 64 us of the step.

Pulse capacitor drawn as one finger shorted its gate
----------------------------------------------------

CK was first drawn as one nfet_01v8 finger of 8 um by 8 um. The extraction put its gate net
(drive) on vss, and LVS failed with the devices of drive on the port vss; the cell alone passed its
own DRC and riser check. Drawn as two fingers of 4 um, the same device extracts as drawn and LVS
passes. The cause in the single finger was not traced.

VGA boosted through a front-end event
-------------------------------------

The VGA's settle interval first started also whenever the front end's window opened, so that the
VGA would settle after the front end as the power-up reset orders them. In the recover run at tt
the rising common-mode step then read -37.6 dB and the falling one 45.3 dB, with the VGA outputs
at the rails (vga_dc_mv 1790 mV). The drawn front end turns a 0.3 V common-mode ramp into a
differential output of up to about 0.15 V that takes about 0.5 ms to settle; the VGA rails while
it lasts, which on its own is harmless, since the capacitors give the charge back. Boosted in that
time, the VGA's DC elements moved the charge, and the VGA kept it as output DC after the front end
had settled. With the front end's window taken off the VGA's interval, a scratch copy of the
recover deck at tt (step at 3 ms) had the VGA off the rails 0.9 ms after the step and its output
DC at about 0.16 V 2 ms after it. The VGA's own re-arm pulse was lengthened at the same time from
about 4 us to up to about 0.2 ms, ending when its window closes, as in the front end.

Loop benches lost their operating point without nodesets
--------------------------------------------------------

With the nodesets gone from every bench, loop_vga at ff_hot failed gmin and source stepping and
took ngspice's transient start, which left the front-end virtual grounds at 1.24 V and vcm_vga at
0.77 V against 0.89 V; its post script now refuses such a start. The landed design without its
nodesets did the same in loop_fe and loop_vga at ff_hot (a scratch copy of the landed tree), so the
recovery cells did not cause it. A larger gmin factor, more gmin and source steps, a larger
iteration limit and the KLU solver each still fell back. An rshunt of 1e15 Ohm on every node cured
ff_hot and lost ss_cold in the noise, ac, loop_fe and hold benches, so it was not kept. A DC sweep of
the supply from 0.3 V to 1.98 V reached the proper state at every step, so the state is there to
be found. The loop benches now run their range-low analyses first: in that order every operating
point of loop_fe, loop_vga and frontend_loop was found by gmin stepping at tt, ss_cold and ff_hot.

Narrow long NMOS stopped the recover run at its first step
----------------------------------------------------------

The VGA's pulse sinks were first drawn as nfet_01v8 of W = 0.42 um and L = 20 um. The recover run
at ss_cold, which starts from its initial conditions, then failed at its first time point ("Timestep
too small; initial timepoint") at every step size tried. With the same sinks at L = 8 um it runs.
The cause inside the model was not traced.

