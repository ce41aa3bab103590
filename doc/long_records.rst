Long records
============

The long records run on the real-number model (model/verchop.sv), never on transistors, with the
parameters that the model bench fitted at each corner. ``make thd-long`` runs a full-scale sine
on both ranges at every corner and ``make noise-long`` a seeded quiet record at tt. The entries
below are appended by scripts/long_records.tcl, one for each run in the order they were made,
failed runs included. Each names its revision and the model-bench run that gave its parameters.

make thd-long, 2026-12-25 21:24 UTC, revision 36d4b13 with uncommitted changes
------------------------------------------------------------------------------

Full-scale sine on each range (80 uV and 0.8 mV peak), noise off, 262144 samples of 6.25 us (1.6384 s) at 108.03 Hz, harmonics 2 to 10, SFDR up to 1000 Hz. Verilator build of model/model_run.sv.

======== ============ ============ ============ ============ ======
Corner   THD high, dB THD low, dB  SFDR high    SFDR low     Status
======== ============ ============ ============ ============ ======
tt       -94.76       -98.68       96.33        98.77        met
ss_cold  -88.86       -92.59       90.09        92.62        met
ff_hot   -83.84       -105.73      84.38        106.41       met
======== ============ ============ ============ ============ ======

Status is against the specification's THD of -54 dB at full scale.

* tt parameters: signoff run signoff/verchop.toml, bench model, tt, 2026-12-25 21:05 UTC
* ss_cold parameters: signoff run signoff/verchop.toml, bench model, ss_cold, 2026-12-25 21:02 UTC
* ff_hot parameters: signoff run signoff/verchop.toml, bench model, ff_hot, 2026-12-25 21:04 UTC

make noise-long, 2026-12-25 21:25 UTC, revision 36d4b13 with uncommitted changes
--------------------------------------------------------------------------------

Quiet input, noise on with seed 1, 1048576 samples of 12.5 us (13.11 s), referred to the input by the model's chopped gain from its +-40 uV plateaus and its first-order low-pass. Verilator build of model/model_run.sv.

* tt, input-referred density at 5 kHz: 17.01 nV/rtHz against the parameter noise_nv of 17.13 nV/rtHz (within 10 percent of the parameter)
* tt, input-referred noise from 0.1 Hz to 500 Hz: 0.390 uV rms
* tt, model chopped gain: 79.287 dB
* tt parameters: signoff run signoff/verchop.toml, bench model, tt, 2026-12-25 21:05 UTC

make thd-long, 2026-12-25 22:21 UTC, revision 3583c8e
-----------------------------------------------------

Full-scale sine on each range (80 uV and 0.8 mV peak), noise off, 262144 samples of 6.25 us (1.6384 s) at 108.03 Hz, harmonics 2 to 10, SFDR up to 1000 Hz. Verilator build of model/model_run.sv.

======== ============ ============ ============ ============ ======
Corner   THD high, dB THD low, dB  SFDR high    SFDR low     Status
======== ============ ============ ============ ============ ======
tt       -94.76       -98.68       96.33        98.77        met
ss_cold  -88.86       -92.59       90.09        92.62        met
ff_hot   -83.84       -105.73      84.38        106.41       met
======== ============ ============ ============ ============ ======

Status is against the specification's THD of -54 dB at full scale.

* tt parameters: signoff run signoff/verchop.toml, bench model, tt, 2026-12-25 21:05 UTC
* ss_cold parameters: signoff run signoff/verchop.toml, bench model, ss_cold, 2026-12-25 21:02 UTC
* ff_hot parameters: signoff run signoff/verchop.toml, bench model, ff_hot, 2026-12-25 21:04 UTC

make noise-long, 2026-12-25 22:22 UTC, revision 3583c8e
-------------------------------------------------------

Quiet input, noise on with seed 1, 1048576 samples of 12.5 us (13.11 s), referred to the input by the model's chopped gain from its +-40 uV plateaus and its first-order low-pass. Verilator build of model/model_run.sv.

* tt, input-referred density at 5 kHz: 17.01 nV/rtHz against the parameter noise_nv of 17.13 nV/rtHz (within 10 percent of the parameter)
* tt, input-referred noise from 0.1 Hz to 500 Hz: 0.390 uV rms
* tt, model chopped gain: 79.287 dB
* tt parameters: signoff run signoff/verchop.toml, bench model, tt, 2026-12-25 21:05 UTC
