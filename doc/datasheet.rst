gouge-timer datasheet
=====================

gouge-timer is a self-trimmed feedback time-difference amplifier for the fine stage of a coarse-fine
TDC on IHP SG13G2. Unless a section says otherwise, every figure on this sheet comes from the CI run
of ``.ci/run`` on a clean clone of commit e39f824 (``signoff run signoff/ftda.toml``), whose circuit,
logic and benches this commit keeps. In that run every bench that holds gouge_ftda simulates the
drawn ftda_core extracted from its layout (capacitance only), with the input buffers and the arbiter
from their schematics with estimated wire loads. The loop bench breaks the keeper loop inside fog and
runs on the schematic. Only the calibration records come from the timed model, and the noise
section is an estimate from .noise on the schematic. The corners
are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C,
passives bcs).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in1_a, in2_a
     - input
     - generator A edges; Tin = t(in2) - t(in1)
   * - in1_b, in2_b
     - input
     - generator B edges, crossed inside; tied to in1_a and in2_a in use
   * - trim_n[23:0]
     - input
     - thermometer code, leg k on while trim_n[k] is low
   * - y_a, y_b
     - output
     - generator edges, rise on resolution and fall with the inputs
   * - grant_a, grant_b
     - output
     - arbiter grants, at most one high
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

Gain
----

Gain is given per generator, G = [Tout(+20 ps) - Tout(-20 ps)] / 80 ps with Tout = t(y_a) - t(y_b).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - untrimmed gain at mid-code (s/s)
     - 30.85
     - 24.96
     - 38.13
   * - untrimmed gain at codes 0 and 24 (s/s)
     - 22.9, 48.1
     - 18.9, 37.0
     - 27.3, 64.0
   * - trimmed gain, worse dither code (s/s)
     - 32.83 (codes 13 and 14)
     - 33.02 (codes 20 and 21)
     - 32.67 (codes 6 and 7)
   * - linearity over ±20 ps after trim (% of span)
     - 0.40
     - 0.83
     - 0.22
   * - linearity over ±30 ps after trim (% of span)
     - 0.42
     - 0.74
     - 0.23

The gain is the ratio of the fast current of N2's wide branch to the slow current, which is the
narrow branch less the C-PMOS and the legs that are on. The wide branch is 1 um long and the narrow
one 10 um, so the ratio rises with temperature and supply, and ss_cold and ff_hot are the ends of the
range. One leg moves the gain by about 3 % at the lock point. The trimmed gain misses the ±2 %
stretch row at every corner, because the worse of the two dither codes lies a full step from the
flip point.

Under mismatch at tt the trimmed gain of the 20 samples lay between 28.99 and 39.21 s/s, with final
codes from 10 to 18 and no search railed. One sample (39.21 s/s) lies outside ±12 %. Each sample's
offset enters the calibration as a gain error of offset/20 ps, so this row follows the offset and
stays open with it.

.. image:: tout_vs_tin.png

The curves above (drawn by doc/plots.tcl from the linearity bench) give Tout against Tin at the lower
dither code of each corner, after the bench's own trim search.

.. image:: gain_vs_code.png

The gain against code (drawn from the model bench's table, generator A of the extracted core with its
input buffers, codes 0, 6, 12, 18 and 24) shows the trim reach. Each leg takes the same current from
the slow current, so 1/G falls linearly with the code and the step grows toward code 24.

Offset
------

The input-referred offset, the Tin at which both generator edges coincide, has a sigma of 1.36 ps over
30 mismatch samples at tt and mid-code, from -2.6 to +3.1 ps, and 1.03 and 2.69 ps at codes 0 and 24
in the same samples. The specification allows 0.6 ps, so the row stays open. On the schematic the
same bench gave 1.09 ps (``signoff sim signoff/ftda.toml offset --corner tt``, commit 0b990af's
generator). Offset has no trim. The threshold shifts of ``make offset-terms`` (schematic, tt,
mid-code, threshold terms only) give 0.42 ps for the input buffers, 0.34 ps for the end point, 0.28
ps for the delay buffer, 0.27 ps for the narrow branch and 0.19 ps for the keepers' reference, 0.75 ps
in root sum. The table by device is in the failure notes.

The specification holds the offset at tt. At the other corners it was run with fewer samples
(``signoff sim signoff/ftda.toml offset --corner CORNER --samples 12``, extracted core, outside CI,
on the circuit of the CI run above):

.. list-table::
   :header-rows: 1

   * - Offset sigma (ps)
     - tt, 30 samples (CI)
     - ss_cold, 12 samples
     - ff_hot, 12 samples
   * - mid-code
     - 1.36
     - 1.25
     - 0.55
   * - code 0
     - 1.03
     - 1.11
     - 0.53
   * - code 24
     - 2.69
     - 2.87
     - 1.81

The offset is lowest at ff_hot. Its terms were measured only at tt (``make offset-terms``), so the
reason was not taken apart.

Calibration
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - cycles from mid-code to a steady dither
     - 1 (dither between 12 and 13)
     - 8 (dither between 19 and 20)
     - 6 (dither between 6 and 7)
   * - cycle at which gouge_trim asserts locked
     - 5
     - 12
     - 10

The calibration runs 30 cycles of 100 ns with gouge_trim in d_cosim (Icarus) and the real arbiter,
from reset (code 12) with cal_en high. locked rises after four reversals in a row, so it follows the
first reversal by four cycles. The curve below is drawn by doc/plots.tcl from the same run.

.. image:: calibration.png

Calibration from other start codes and with offset is too long for transistor-level runs, so it is
recorded with the timed model (``make calibration-records``, rtl/ftda_model.tbl, 100 dies a corner
and start code, each with an input-referred offset drawn at 1.36 ps sigma, the extracted core's, seed
1). The start code is loaded with load while cal_en is low. A die counts as locked when locked is
high, and "never" counts the dies that do not lock in 60 cycles because their offset drives the
search to a rail. The final codes give the range, over the dies, of the two codes of the last cycle.

=======  =====  ================  =============  ============  ===========
corner   start  locked within 20  median cycles  worst cycles  final codes
=======  =====  ================  =============  ============  ===========
tt       0      93 %              18             23            8 to 19
tt       12     100 %             6              11            8 to 19
tt       24     99 %              15             21            7 to 20
ss_cold  0      5 %               24             never (1)     14 to 24
ss_cold  12     98 %              12             never (2)     16 to 24
ss_cold  24     97 %              9              never (3)     15 to 24
ff_hot   0      99 %              11             never (1)     0 to 14
ff_hot   12     99 %              10             never (1)     0 to 12
ff_hot   24     25 %              22             28            0 to 13
=======  =====  ================  =============  ============  ===========

From mid-code, 98 % or more of the dies lock within 20 cycles at every corner. From the far end of
the range the search needs up to 24 steps before its first reversal, so a start from code 0 at
ss_cold or from code 24 at ff_hot rarely locks within 20 cycles. Reset to mid-code is therefore the
start that the calibration limit assumes.

Trim logic
----------

gouge_trim holds the code, steps it once a cycle during calibration and reports lock. It is
synthesisable SystemVerilog (rtl/gouge_trim.sv with rtl/trim_search.sv) with 35 flip-flops, all on
the asynchronous reset.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - cal_clk, one rising edge per edge pair, 25 ns after the pair
   * - rst_n
     - input
     - asynchronous reset, code to 12, locked low
   * - cal_en
     - input
     - steps the code while high, holds it while low
   * - grant_a, grant_b
     - input
     - from the arbiter, stable from 20 to 50 ns of the cycle
   * - load, load_code[4:0]
     - input
     - loads load_code (24 above 24) at the clock edge while cal_en is low
   * - trim_n[23:0]
     - output
     - registered thermometer code, leg k on while trim_n[k] is low
   * - code[4:0]
     - output
     - the code in binary
   * - locked
     - output
     - high after four reversals in a row

With cal_en high the code steps up after grant_a and down after grant_b, and stops at 0 and 24. A
cycle with both grants or neither holds the code. A reversal is a step against the one before it.
locked rises with the fourth reversal in a row and falls with any other step and with any cycle
without a step, so a search held at a rail never locks. While cal_en is low the code and locked hold,
and a load clears locked. trim_n is decoded ahead of its register, so the legs switch on the clock
edge without decoder glitches.

The logic bench (``benches/logic_tb.sv``, Icarus, no corners) runs gouge_trim around the timed
model with each corner's table and checks every output after every clock against a reference model.
It covers lock from mid-code within 20 cycles with the dither codes on either side of 32 s/s, both
rails without a false lock (offsets of +30 and -15 ps), hold, load with clipping, reset in mid-cycle
and a cycle with no pair. The reset test (``benches/reset_tb.sv``) starts twelve copies with unknown
or random inputs and asserts reset at four points of the cycle, and counts unknown output bits.

gouge_trim goes through the stock OpenROAD flow for ihp-sg13g2 (flow/run.tcl, repaired at the slow
and fast Liberty corners, timed one corner at a time on the routed design with a 5 % derate).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - logic bench checks and failures
     - 1069 checks, 0 failures
   * - unknown outputs after reset
     - 0 (108 checks)
   * - route violations after detailed routing
     - 0
   * - setup and hold slack, slow corner (ns)
     - 2.244 and 0.321
   * - setup and hold slack, fast corner (ns)
     - 3.738 and 0.105
   * - standard cells, core area
     - 237 cells, 8448 um2 at 42 % utilisation

The grants settle 5 ns before cal_clk, and the controls are taken as coming from registers on cal_clk.
rst_n is released without a synchroniser, and its recovery and removal at both corners are in the
slacks above.

Timed model
-----------

rtl/ftda_model.sv is the timed model of gouge_ftda for chip simulations. Each generator is treated
on its own. With IN1 and IN2 rising at t1 and t2, Tin = t2 - t1 and the midpoint m = (t1 + t2)/2, y
rises at

   t_y = m + T_Y0(c) + (G(c) - 1/2)·(Tin + T_os),

limited to t2 + T_early(c) <= t_y <= t2 + T_late(c), and falls with the first falling input. T_early
is the delay of the fast phase alone, when IN2 leads well ahead, and T_late that of the slow phase
alone, when IN1 leads. FOG B takes in2_b as IN1 and in1_b as IN2, and the arbiter grants the first
edge. T_os is an input-referred offset (parameter OffsetNs, 0 by default) that moves T_Y0 of A and
B by (G - 1/2)·T_os in opposite directions.

The table rtl/ftda_model.tbl gives G, T_Y0, T_early and T_late at codes 0, 6, 12, 18 and 24 for each
corner. It is generated by ``make model-table`` from the model bench (benches/model.tcl) and must
not be edited. The bench measures generator A of the extracted core with its two input buffers, the
arbiter and the output loads, with B's inputs held low. G is the slope of the delay from the midpoint
of the inputs over ±20 ps plus 1/2, T_Y0 the mean of the delays at ±20 ps, and T_early and T_late the
delays after IN2 at Tin of -1 ns and +1 ns. Between table points 1/G is linear in the code, because
each leg takes the same share of the slow current, T_Y0 and T_late are linear in G, and T_early is
linear in the code.

The bench then runs the model and the whole circuit at codes 0, 12 and 24 and ±20 ps. The worst gain
error is the row model_gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain of the circuit at codes 0, 12 and 24 (s/s)
     - 22.88, 30.85, 48.12
     - 18.94, 24.96, 36.98
     - 27.34, 38.13, 64.02
   * - gain of the model at codes 0, 12 and 24 (s/s)
     - 22.85, 30.90, 48.13
     - 18.96, 25.14, 37.05
     - 27.14, 37.87, 63.56
   * - worst gain error, row model_gain (%)
     - 0.14
     - 0.73
     - 0.72
   * - T_Y0 at code 12 (ns)
     - 6.39
     - 6.99
     - 5.79
   * - T_early at code 12 (ns)
     - 1.05
     - 1.35
     - 0.87
   * - T_late at code 24 (ns)
     - 13.36
     - 13.53
     - 13.56

Outside the linear range the model departs from the circuit where the fast phase ends before the
window takes over: at Tin = -200 ps at tt and code 12 it is 263 ps early, and elsewhere in a sweep from
-2 to +2 ns it is within 64 ps (single-generator sweep, extracted core, outside CI). The model has no
mismatch, noise, supply or temperature dependence beyond its corner, and no memory of earlier pairs,
so pairs must be at least 100 ns apart as for the circuit.

Timing and stability
--------------------

The fast phase ends about 72 ps after IN1 at tt on the schematic (delay buffer, single-generator
transient by hand). Pairs must be at least 100 ns apart: R's swing disturbs the keepers' node K by
about 11 mV a cycle, which recovers over tens of nanoseconds, and pairs 30 ns apart lower the gain by
1.8 % (design review, V5). After power-up K takes about 150 ns to settle, so the gain benches start
from the settled operating point. The function bench ramps the supply from 0 V in 20 ns and judges
the output edges from where the supply passes 0.7 V. Below that, y can follow the supply at ff_hot.

The loop bench breaks the B-PMOS loop at S, at the bias of the slow phase with R held at 0.75 vdd, and
finds 78.97, 80.51 and 77.51 degrees of phase margin at tt, ss_cold and ff_hot, the worst of codes 0,
12 and 24. That loop parks S, which the XOR reads, and does not take part in the timing (design
review, V1). The latest output edge after the later input, over codes 0 and 24 and inputs from -2 to
+2 ns, is 13.3, 13.5 and 13.6 ns. The slowest case is code 24 with one input 2 ns ahead, where the
slow phase runs from vdd at the smallest slow current.

Power
-----

Supply power at tt with 10 MHz edge pairs of -20 and +20 ps at mid-code is 77.1 uW, averaged over two
settled cycles through the 2 Ohm supply feed. Of it, about 20 uW is the static current of the two
keeper references (about 8.5 uA each at tt, from a single-generator operating point run by hand).

Crossings
---------

Each short bench ran once at the crossings of the ranges (``make crossings`` on commit 5428827,
extracted core, no mismatch), outside CI. The corners are sf and fs (1.2 V, 27 C), ss_cold with MIM
bcs (ss, 1.14 V, -20 C), ff_hot at 1.14 V (ff, 85 C, passives bcs) and ff with MIM wcs (1.26 V, 85
C). In that run the untrimmed bench measured nothing at code 24 at sf, ff_hot at 1.14 V and ff with
MIM wcs, because the output edge came after the end of its 42 ns transient. The transient now runs
to 50 ns, and the untrimmed bench was run again at those three crossings. The calibrate bench of
that run had trim_search alone in d_cosim, whose stepping gouge_trim keeps unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf
     - fs
     - ss_cold, MIM bcs
     - ff_hot, 1.14 V
     - ff, MIM wcs
   * - function
     - 1
     - 1
     - 1
     - 1
     - 1
   * - phase margin (deg)
     - 73.8
     - 84.4
     - 80.5
     - 77.6
     - 77.5
   * - latest edge (ns)
     - 13.9
     - 13.0
     - 12.9
     - 15.9
     - 14.2
   * - untrimmed gain (s/s)
     - 30.86
     - 31.01
     - 25.00
     - 36.20
     - 38.04
   * - trimmed gain (s/s)
     - 30.86
     - 32.86
     - 30.95
     - 32.89
     - 32.66
   * - linearity over ±20 ps (%)
     - 0.33
     - 0.44
     - 0.83
     - 0.07
     - 0.22
   * - linearity over ±30 ps (%)
     - 0.39
     - 0.35
     - 0.74
     - 0.20
     - 0.22
   * - calibration (cycles)
     - 4
     - 2
     -
     -
     -

Every crossing meets every row. The untrimmed gain at ss_cold with MIM bcs is 25.00 s/s, 1 s/s above
the lower limit, and the trimmed gain at sf is 30.86 s/s, 0.14 s/s above its lower limit.

Drawn core
----------

ftda_core is drawn by a Magic script (doc/layout.rst) in 37.1 by 198.0 um (7332 um2 by signoff). It
passes DRC with zero errors and LVS matches. B's half is A's half turned by 180 degrees, and vdd
shields keep the two generators apart: every capacitance between a net of A and a net of B is below
0.1 fF, and R_A couples 0.09 fF to all of B. The extraction puts 57 fF of wire on R, 14.5 fF on S and
70 fF on K of each generator. On the extracted netlist alone at mid-code, with its inputs driven
through kit inverters, the offset is 0.00 ps at every corner and the gain per generator is 11.6, 8.6
and 16.5 s/s at tt, ss_cold and ff_hot (``signoff run signoff/ftda_core.toml`` in the same CI
run). The kit inverters' slow edges reach into the fast phase, so this gain is well below that
of the whole circuit with its own input buffers above.

Noise
-----

ngspice devices are silent in transient and has no periodic noise analysis, so the jitter is an
estimate from .noise at frozen bias points (benches/jitter.sp, fog schematic with its trim bank at
mid-code). R is held by a source whose current is the noise output, once with the wide branch on (the
fast phase, R at 0.875 vdd) and once with it off (the slow phase, R at 0.65 vdd). The current noise
is integrated on R over each phase's length, taken from a transient of the same generator at Tin = 0,
with the window (sin(πfT)/(πf))² from 10 kHz to 100 GHz. A charge error dq moves a generator's edge by
dq/I_s, and the two generators are taken as independent. The estimate covers the devices that
charge R, and leaves out the input buffers, the delay buffer and the end-point inverter.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - fast phase T_d (ps)
     - 68.6
     - 93.1
     - 53.7
   * - slow phase at Tin = 0 (ns)
     - 5.61
     - 5.91
     - 5.20
   * - charge noise over the fast and slow phase (aC rms)
     - 53, 118
     - 55, 114
     - 52, 133
   * - input-referred jitter of the output interval, estimate (fs rms)
     - 111
     - 127
     - 114

These come from ``signoff sim signoff/ftda.toml jitter --corner CORNER`` at each corner on the
commit of the CI run above (schematic of fog, trim_leg and inbuf). The bench is listed in the models
configuration but carries no row, so ``signoff run`` does not run it. Noise below 10 kHz acts as a
slow drift of the offset and is left out. The slow phase contributes most, because its window is
about 80 times longer than the fast phase's.

