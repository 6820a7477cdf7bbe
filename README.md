# gouge-timer

gouge-timer is a self-trimmed feedback time-difference amplifier (FTDA) on IHP SG13G2, built from
sg13_lv MOS for one supply of 1.14 to 1.26 V over -20 to 85 C. It is the fine stage of a coarse-fine
TDC. Two mirrored feedback output generators (FOG A and FOG B) turn the input interval Tin into output
edges at T_Y0 + G·Tin and T_Y0 - G·Tin, so the output interval t(y_a) - t(y_b) is 2·G·Tin and the
common delay cancels. The target is G = 32 s/s per generator over ±20 ps, set by a 24-leg trim bank on
each generator's node R and found by a calibration arbiter and the trim logic gouge_trim, which steps
the code once a cycle, holds or loads it, and reports lock. A timed SystemVerilog model, ftda_model,
stands in for the circuit in chip simulations, with its parameters measured on the extracted core.

```
            +-------+   b1_a   +-------------------------------+
 in1_a ---->| inbuf |--------->| FOG A                         |---- y_a ---+--> y_a
 in2_a ---->| inbuf |--------->| N1, N2, delay buffer, keepers |            |
            +-------+   b2_a   | R_A + trim bank A             |            |   +---------+
                               +-------------------------------+            +-->|         |--> grant_a
            +-------+   b1_b   +-------------------------------+                | arbiter |
 in1_b ---->| inbuf |---+  +-->| FOG B (inputs crossed)        |---- y_b ---+-->|         |--> grant_b
 in2_b ---->| inbuf |-+ +--|-->| R_B + trim bank B             |            |   +---------+
            +-------+ |    |   +-------------------------------+            +--> y_b
                      +----+
 trim_n[23:0] -----> both trim banks, leg k on while trim_n[k] is low
```

Each generator discharges its node R through the two branches of N2. The later input starts the
fast phase, in which the wide branch (about 2.2 mA at tt) discharges R at I_f/C_R. A delay buffer from
IN1 (two inverters and a NAND) turns the wide branch off about 70 ps after IN1 at tt through the
switch next to R. R then falls at the slow net current I_s, the narrow branch of N2 less the C-PMOS
keeper and the trim legs, until a matched inverter on R switches near 0.63 V and turns the wide branch
on again, so the end point regenerates. The slow phase lasts G·Tin longer with G = I_f/I_s (Design and
analysis of a feedback time difference amplifier with linear and programmable gain, sections 4 and
5). With a slow phase of about 1.2 ns at Tin = 0 the window W = T_s0/G is about 37 ps at tt (jitter
bench, schematic), so the
mismatch of the slow current enters the offset with a small multiplier. Both branches of N2 are NMOS
with their gates at vdd and the same length, and the keepers and legs are PMOS mirrors of a static
reference on their own node K, so G is set by device ratios. As R leaves vdd and comes back, the
keepers' channel charge and the wire between R and K move K by some 25 mV. K is therefore joined to
its reference diode only while the generator is idle: an NMOS switch opens as in2 rises and closes
about 11 ns after the inputs fall, once R is back at vdd, so the charge that R took from K has come
back before the diode sees K again, and every pair finds K as the one before did. The keepers are static mirrors, not the
feedback keepers of the source paper: N1 and the diode-connected B-PMOS only park S, which the XOR
reads through a low threshold, and y is the XOR of S and the end point. The calibration and trim search
follow the architecture: pair B is launched 1280 ps after pair A with 20 ps at both, the arbiter grants
the first output edge, and trim_search steps the code up after grant_a and down after grant_b.

## Results

The figures below come from `signoff run` of signoff/ftda.toml, signoff/ftda_core.toml and
signoff/ftda_schematic.toml in the clean-clone CI run of commit f637aaf, whose circuit is that of
this commit.
Every bench that holds gouge_ftda runs the drawn ftda_core extracted from its layout, with the input
buffers and the arbiter as schematics, except the schematic configuration, which takes every block
from its schematic, and the loop bench, which breaks S open inside fog's schematic. Mismatch rows
run at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical | works | 1 | | | met |
| function | works | 1 | 1 | 1 | met |
| stability (phase margin, schematic) | at least 45 deg | 84.2 | 84.8 | 83.3 | met |
| stability_resolve | at most 20 ns | 4.78 | 5.48 | 4.43 | met |
| gain_untrimmed, extracted core | 24 to 40 s/s | 30.64 | 26.23 | 36.31 | met |
| gain_untrimmed, schematic of every block (schematic configuration) | 24 to 40 s/s | 34.41 | 31.03 | 37.19 | met |
| gain at codes 0 and 24 (printed) | | 23.6, 43.1 | 20.2, 38.3 | 25.8, 52.5 | |
| gain_trimmed | 30.72 to 33.28 s/s | 31.39 (codes 13, 14) | 31.03 (18, 19) | 31.52 (7, 8) | met |
| gain_trimmed_tight (stretch) | 31.36 to 32.64 s/s | 31.39 | 31.03 | 31.52 | missed at ss_cold |
| gain_trimmed_mismatch | 28.16 to 35.84 s/s | 30.45 to 36.80 over 20 samples, none railed, sample 16 outside | | | pending |
| linearity | at most 2 % | 0.41 | 0.49 | 1.38 | met |
| linearity_30ps (stretch, Tin in steps of 10 ps) | at most 2 % | 1.03 | 0.79 | 2.76 | missed at ff_hot |
| offset (sigma) | at most 0.6 ps | 0.695 | | | pending |
| calibration | at most 20 cycles | 2 | 7 | 5 | met |
| power | at most 120 uW | 106.0 | | | met |
| ftda_core offset, extracted | -0.6 to 0.6 ps | 0.00 | 0.00 | 0.00 | met |
| ftda_core core_gain, extracted | 24 to 40 s/s | 31.32 | 26.71 | 38.13 | met |
| model_gain (timed model against the circuit, both on pairs every 100 ns) | at most 3 % | 0.24 | 0.13 | 0.20 | met |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | met |
| logic_routed (route violations) | 0 | 0 | | | met |
| setup and hold slack, slow Liberty corner | at least 0 ns | 2.244, 0.321 | | | met |
| setup and hold slack, fast Liberty corner | at least 0 ns | 3.738, 0.105 | | | met |

The trimmed gain is the worse of the two codes that the search dithers between. The search is
confirmed at both of its final codes (grant_a at the lower, grant_b at the upper). A sample whose
arbiter never flips is printed as railed, and its gain is that of the rail code.

The offset of 0.695 ps sigma is above the 0.6 ps of the specification, and the row stays open after
nine recorded attempts. On the schematic the generator's own device groups are each below 0.25 ps,
and the input buffers, at about 0.52 ps, are the term that is left; on the extracted core the wide
branch and the XOR and output pair read 0.27 and 0.28 ps (make offset-groups at commit f3cc4c7).
Away from tt and mid-code the offset is 0.74 and 0.77 ps at codes 0 and 24, 1.02 ps at ss_cold (code
20) and 0.57 ps at ff_hot (code 8), from make calibrated-mismatch at commit f3cc4c7 on the extracted
core, where the trimmed gain under mismatch met ±12 % in every sample at tt, ss_cold and ff_hot.
Those make targets ran before K got its switch and were not run again. The trimmed gain under
mismatch at tt now misses ±12 % in one of its 20 samples, whose offset is 2.08 ps: drawing the
switch renumbered the extracted devices, so each seed draws another die, and the row stands open
behind the offset row. At ss_cold a sample misses ±12 % as well. The gain depends a little on the
spacing of the pairs and on how long the inputs stay high (up to 1.1 % between pairs 100 ns and 1 us apart), so the model table and the
calibration hold for pairs every 100 ns with the inputs high for 50 ns, and calibration should run
with the spacing and input high time of use. The keepers are static mirrors of a reference on K rather than feedback keepers,
and the wide branch's current has not settled when it is turned off at +30 ps; both items stay open
in signoff/pending with their figures. ftda_core is drawn with its fast nodes point-symmetric and
its static slow-current devices common-centroid on the axis, and passes DRC and LVS. The datasheet
in doc/datasheet.rst gives the figures with their curves, doc/failures.rst the design failures and
the recorded attempts, doc/layout.rst the layout, and doc/design_review.rst the review with the test
that covers each finding.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, whose last line is the
verdict. Only SIGNOFF PASS is signed off. The models configuration ends SIGNOFF OPEN, with every
unmet row and open item in signoff/pending, and the ftda_core configuration ends SIGNOFF PASS. The
schematic configuration (signoff/ftda_schematic.toml), which runs the untrimmed bench with every
block of gouge_ftda from its schematic, ends SIGNOFF PASS. The
project also calls ngspice 45 with the kit's models, xschem, Magic, Icarus Verilog 13, Yosys,
OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, tclsh 8.6 and gnuplot, from the machine or from
Debian's packages, and KLayout for the layout picture.

## Setup and use

On a fresh machine these two commands do all the set-up:

```
make sim     # builds from source, runs the whole circuit at tt and prints tout against tin and the gain
make test    # runs signoff on every configuration, prints signoff/pending and runs the project's tests
```

`make test` is what CI runs (.ci/run installs the Debian packages first). It ends with the line
`N passed, N failed` of the project's tests. `make plots` redraws the datasheet curves from the last
sign-off run and `make layout-png` the layout picture. `make model-table` copies the model bench's
tables of the last sign-off run into rtl/ftda_model.tbl, and `make flow` runs gouge_trim through the
stock OpenROAD flow as the flow bench does. These targets run outside CI:

| Target | What it runs |
|---|---|
| `make offset-groups` | the offset bench at tt and mid-code with the kit's whole mismatch on one device group at a time, 16 fixed-seed samples a group, on the schematic and on the extracted core |
| `make calibrated-mismatch` | at ss_cold and ff_hot, the offset (30 samples) and the trimmed gain (20 samples) under mismatch at the code where that corner calibrates; then the offset at tt at codes 0 and 24 (30 samples each), which the offset row, at mid-code, leaves out |
| `make offset-gradient` | the offset of the extracted core under a threshold gradient of 1 mV per 100 um along x and then y, each device shifted by its drawn position |
| `make offset-terms` | the threshold of each device of one generator shifted by its own sigma, the offset that each group contributes |
| `make crossings` | the short benches at the crossings of the supply, temperature and passive corners |
| `make calibration-records` | gouge_trim around the timed model from codes 0, 12 and 24 at every corner, 100 dies each, every die's offset drawn with the sigma measured at its code (MODEL_TABLE names another model table) |

Three benches of the models configuration carry no row, so `signoff run` does not run them, and
`signoff sim signoff/ftda.toml BENCH --corner CORNER` does: fastphase (T_d and the settling of the
wide branch), powerup (the pairs after the supply ramp before the output interval settles) and jitter
(a noise estimate from .noise).

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: inbuf, fog, trim_leg, arbiter |
| spice/ | upper levels: trim_bank, ftda_core, gouge_ftda |
| rtl/ | gouge_trim and trim_search, the timed model ftda_model and its generated table |
| cosim/ | the d_cosim wrapper of gouge_trim for the calibrate bench |
| flow/ | configuration, constraints and runner of gouge_trim in the stock OpenROAD flow |
| benches/ | ngspice decks, one a bench, the model bench, the logic and reset testbenches, and the Tcl that turns their records into figures |
| lib/ | the measurement library, and the Icarus runner of the logic benches |
| layout/ | the Magic script that draws ftda_core, and the KLayout script for its picture |
| signoff/ | ftda.toml (kind models, every row), ftda_core.toml (kind analog, the drawn core), the locked limits and the pending list |
| tests/ | tests of the measurement code, the trim logic and the model, cases and the planted faults |
| doc/ | datasheet, layout, design review, failure notes, curves and the layout picture |

## CI time

`.ci/run` on a clean clone of commit f637aaf, with an empty HOME and under `/usr/bin/time -v`, took
8 minutes 12 seconds of wall time and 55.3 CPU minutes (user and system) on 8 cores. The targets
are 150 CPU minutes and 30 minutes of wall time (20 minutes aimed for). The models configuration's
spec check took 359 s and its three planted faults 89 s; the ftda_core configuration (DRC, LVS,
extraction, the core bench and its two faults) took about 30 s, and the schematic configuration's
untrimmed bench 15 s. The run of commit 831dc5b, before the schematic configuration, took 7 minutes
56 seconds and 54.4 CPU minutes; the table below is read off that run. Its machine was faster
than that of the run before (commit a44400f: 18 minutes 48 seconds and 114.5 CPU minutes, the
trimmed bench 38.4 minutes against 12.7 here), so the two do not compare bench for bench.

Each bench's time in the run of 831dc5b, read off its run folders (from the command file that starts a run to
its last output). Most runs are one ngspice process on one thread, and eight ran at a time on eight
cores, so such a run's time is close to its CPU time.

| Bench (configuration) | Runs | Minutes in all | Longest run (min) |
|---|---|---|---|
| trimmed: 3 corners and 20 mismatch samples | 23 | 12.7 | 0.6 |
| calibrate: 6, 11 and 9 cycles until lock | 3 | 7.5 | 2.9 (ss_cold) |
| model (five generator decks and three circuit decks a corner, side by side) | 3 | 5.1 | 1.7 |
| offset: 30 mismatch samples at tt | 30 | 4.7 | 0.2 |
| linearity | 3 | 3.0 | 1.0 |
| flow (OpenROAD, both Liberty corners) | 1 | 2.3 | 2.3 |
| resolve | 3 | 1.8 | 0.6 |
| function | 3 | 1.6 | 0.5 |
| power | 1 | 1.2 | 1.2 |
| untrimmed | 3 | 1.0 | 0.3 |
| loop, logic, reset | 5 | 0.0 | 0.0 |
| fault fog_b_in2_from_pad (model again at every corner) | 4 | 3.9 | 1.5 |
| fault fog_b_uncrossed (untrimmed again at every corner) | 4 | 3.1 | 1.2 |
| fault lock_counts_repeat (logic bench) | 2 | 0.0 | 0.0 |
| core (ftda_core) | 3 | 0.5 | 0.2 |
| fault r_b_track_widened (ftda_core) | 4 | 0.9 | 0.2 |
| fault leg_on_partner_track (ftda_core, LVS) | 1 | 0.0 | 0.0 |

A model run's time is the wall time of its command, whose eight ngspice processes ran side by side
while the other corners' decks and other benches ran too, so its CPU time is larger than the table
shows; its 24 decks spent 38.3 minutes in all from deck to log, sharing the eight cores with the
other runs, which ran slower for it. The flow row is OpenROAD's wall time. No single simulation took
more than 3 minutes. What brought the run from 204 CPU minutes (a5d5f37) to the run of a44400f is in
the failure notes (CI time after the calibrate stop).
