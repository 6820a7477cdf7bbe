gouge-timer datasheet
=====================

gouge-timer is a self-trimmed feedback time-difference amplifier for the fine stage of a coarse-fine
TDC on IHP SG13G2. Unless a section says otherwise, every figure on this sheet comes from ``signoff
run signoff/ftda.toml`` and ``signoff run signoff/ftda_core.toml`` on the circuit of this commit. In
those runs every bench that holds gouge_ftda simulates the drawn ftda_core extracted from its layout
(capacitance only), with the input buffers and the arbiter from their schematics with estimated wire
loads. The loop bench breaks the keeper loop inside fog and runs on the schematic, and ``signoff
run signoff/ftda_schematic.toml`` gives the untrimmed gain of the schematic of every block. The
schematic of fog carries on each of its nets the wire capacitance of the drawing. Only the
calibration records come from the timed model, and the noise section is an estimate from .noise on
the schematic. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, passives wcs) and
ff_hot (ff, 1.26 V, 85 C, passives bcs).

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

Operating conditions
--------------------

Every figure assumes the conditions of the benches. Each input pin is driven by an edge of 30 ps
from 0 V to vdd through 2 kOhm, so the input buffer sees the edge that a pad and its wiring give. y_a
and y_b each drive a kit inverter (sg13g2_inv_1) and 20 fF of wire, vdd is fed through 2 Ohm with
50 pF of decoupling, and edge pairs come at least 100 ns apart (10 MHz). In the calibrate and power
benches the inputs stay high for 50 ns of each 100 ns cycle. The gain depends on the spacing of the
pairs and on how long the inputs stay high, so calibration runs with the spacing and input high time
of use. With pairs every 100 ns, inputs high for 20, 50 or 80 ns change the gain by at most 0.3 %
(0.8 % at ff_hot and code 8), and pairs 200 ns and 1 us apart differ from pairs 100 ns apart by up
to 0.3 % and 1.1 % (trains of four pairs by hand on the extracted core at codes 8 to 24, failure
notes). The model bench and the calibrate bench run pairs every 100 ns with the inputs high for 50
ns. After the supply ramp, the keepers' node K starts near vdd, because its decoupling capacitor
MKD ties it to vdd, and it comes down to its level only while the inputs are low and MKS joins it to
its diode. The output interval of +20 ps pairs every 100 ns, inputs high for 50 ns, from 40 ns after
the start of a 20 ns supply ramp comes within 0.5 % of its settled value after 18 pairs at tt and
ff_hot and 21 pairs at ss_cold (``signoff sim signoff/ftda.toml powerup --corner
tt,ss_cold,ff_hot`` on the circuit of this commit, extracted core). The first pair reads 34 to 40 %
short. cal_en should therefore be raised no earlier than the 22nd cycle after the supply has
settled.

Gain
----

Gain is given per generator, G = [Tout(+20 ps) - Tout(-20 ps)] / 80 ps with Tout = t(y_a) - t(y_b).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - untrimmed gain at mid-code, extracted core (s/s)
     - 30.64
     - 26.23
     - 36.31
   * - untrimmed gain at mid-code, schematic of every block (s/s)
     - 34.41
     - 31.03
     - 37.19
   * - untrimmed gain at codes 0 and 24, schematic of every block (s/s)
     - 24.9, 51.2
     - 23.0, 47.0
     - 24.8, 59.0
   * - untrimmed gain at codes 0 and 24, extracted core (s/s)
     - 23.6, 43.1
     - 20.2, 38.3
     - 25.8, 52.5
   * - trimmed gain, worse dither code (s/s)
     - 31.39 (codes 13 and 14)
     - 31.03 (codes 18 and 19)
     - 31.52 (codes 7 and 8)
   * - linearity over ±20 ps after trim (% of span)
     - 0.41
     - 0.49
     - 1.38
   * - linearity over ±30 ps after trim (% of span, Tin in steps of 10 ps)
     - 1.03
     - 0.79
     - 2.76

The row gain_untrimmed names the schematic, which ``signoff run signoff/ftda_schematic.toml`` runs
with every block of gouge_ftda from its schematic (the schematic rows above, from that run on the
circuit of this commit). fog.sch carries on each of its nets the wire capacitance of the drawn core,
couplings summed to ground, so the schematic runs with the wire loads of the drawing. The extracted
core (the other rows) meets the row as well, with the couplings where the drawing puts them.

The gain is the ratio of the fast current of N2's wide branch to the slow current, which is the
narrow branch less the C-PMOS and the legs that are on. Both branches are 1.5 um long, so they follow
the corners alike, but the wide branch is a stack of triode devices whose current falls as R falls,
and its share of the fast phase grows with temperature and supply, so ss_cold and ff_hot are the ends
of the range. One leg moves the gain by 2.5, 3.2 and 2.9 % at the lock point at tt, ss_cold and ff_hot
(31.39 to 32.17, 31.03 to 32.03 and 31.52 to 32.42 s/s between the two dither codes, trimmed bench). The trimmed gain lies within
the ±4 % of the specification at every corner. It meets the ±2 % stretch row at tt and ff_hot and
misses it at ss_cold, because the worse of the two dither codes can lie a full step from the flip
point. Over ±30 ps the linearity misses the 2 % stretch row at ff_hot, and steps of 10 ps understate
the error there, because the transfer bends between 20 and 30 ps. There the window W is shortest and
the fast phase at +30 ps ends before the wide branch's current has settled (Timing and stability).

Under mismatch at tt the trimmed gain of 19 of the 20 samples lies between 30.45 and 34.92 s/s, and
no search railed. Sample 16 trims to 36.80 s/s, outside the ±12 % of the specification (35.84 s/s),
because its offset is 2.08 ps and calibration turns an offset into gain error of offset/20 ps. At
ss_cold a sample misses the ±12 % as well. The row stands open behind the offset row (Offset).

.. image:: tout_vs_tin.png

The curves above (drawn by doc/plots.tcl from the linearity bench) give Tout against Tin at the lower
dither code of each corner, after the bench's own trim search.

.. image:: gain_vs_code.png

The gain against code (drawn from the model bench's table, generator A of the extracted core with its
input buffers, codes 0, 6, 12, 18 and 24) shows the trim reach. Each leg takes the same current from
the slow current, so 1/G falls linearly with the code and the step grows toward code 24.

Offset
------

The input-referred offset, the Tin at which both generator edges coincide, has a sigma of 0.695 ps
over 30 mismatch samples at tt and mid-code (the offset row). The specification allows 0.6 ps, so the
row stays open. ``make calibrated-mismatch`` runs the same 30 samples away from mid-code. The table
below comes from its run at commit f3cc4c7, on the extracted core before K got its switch, and was not
run again; the switch and its timing move the offset by under 0.01 ps (Timing and stability), and the
offset row read 0.717 ps on that core.

.. list-table::
   :header-rows: 1

   * - Corner and code
     - Offset sigma (ps)
     - Trimmed gain of 20 mismatch samples (s/s)
   * - tt, code 0
     - 0.739
     -
   * - tt, code 12 (the offset row)
     - 0.717
     - 30.50 to 34.31 (the row gain_trimmed_mismatch)
   * - tt, code 24
     - 0.767
     -
   * - ss_cold, code 20 (the upper code where the trimmed bench ends, 19 and 20)
     - 1.020
     - 29.47 to 35.48, none railed
   * - ff_hot, code 8 (the upper code where it ends, 7 and 8)
     - 0.572
     - 30.79 to 33.61, none railed

These ranges come from the circuit before K got its switch. On the circuit of this commit the trimmed
gain under mismatch misses the ±12 % of the specification in a sample at tt (Gain) and in a sample at
ss_cold. The offset misses the design target of 0.6 ps at tt and at ss_cold, where the slow window is
longest (about 58 ps), and meets it at ff_hot. Offset has no trim. With a slow window of about 45 ps
at tt the offset no longer grows with the code there. The input buffers, whose delay mismatch enters
one for one, are the largest term.

``make offset-groups`` applies the kit's whole mismatch (threshold, current factor, width, length and
MIM area) to one device group at a time, both generators and all four input buffers together, with
16 fixed-seed samples a group at tt and mid-code (commit f3cc4c7, both views, before K got its
switch; not run again):

.. list-table::
   :header-rows: 1

   * - Group
     - Schematic (ps)
     - Extracted (ps)
   * - input buffers (four)
     - 0.518
     - 0.518
   * - XOR and output pair
     - 0.062
     - 0.284
   * - wide branch
     - 0.192
     - 0.269
   * - delay buffer
     - 0.198
     - 0.228
   * - narrow branch
     - 0.128
     - 0.158
   * - end point
     - 0.089
     - 0.141
   * - keepers' reference, diode, C-PMOS and legs
     - 0.066
     - 0.060
   * - MIM on R
     - 0.010
     - 0.011
   * - N1 and B-PMOS
     - 0.010
     - 0.010
   * - pull-up
     - 0.003
     - 0.003
   * - root sum
     - 0.614
     - 0.722

On the schematic every group of the generator is below 0.25 ps, and the input buffers alone take
0.52 ps of the root sum. On the extracted core the XOR and output pair (0.284 ps, 38 drawn devices
against 18 in the schematic) and the wide branch (0.269 ps, 98 against 6) are above 0.25 ps as well;
why the XOR group grows from 0.06 to 0.28 ps on the drawing was not traced. The root sum of the
extracted groups, 0.722 ps, is close to the offset row's 0.717 ps.

The calibration logic dithers between the same two codes as the trimmed bench at every corner
(Calibration), so the codes of this table are those where the part calibrates.

Calibration
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - cycles from mid-code to a steady dither
     - 2 (dither between 13 and 14)
     - 7 (dither between 18 and 19)
     - 5 (dither between 7 and 8)
   * - cycle at which gouge_trim asserts locked
     - 6
     - 11
     - 9

The calibration runs cycles of 100 ns with gouge_trim in d_cosim (Icarus) and the real arbiter, from
reset (code 12) with cal_en high, until locked rises or for 24 cycles. locked rises after four
reversals in a row, so it follows the first reversal by four cycles. The curve below is drawn by
doc/plots.tcl from the same run. At every corner the calibration dithers between the two codes where
the trimmed bench's search ends, although the trimmed bench searches with isolated pairs from the
settled operating point and the calibration runs pairs every 100 ns. A code that lies within about
1 % of the flip point could still differ between the two (Operating conditions).

The code found by calibration holds the gain within ±4 % only at the supply and temperature at which
it ran. A held code does not track either, so calibration is repeated after the supply or the
temperature moves.

.. image:: calibration.png

Calibration from other start codes and with offset is too long for transistor-level runs, so it is
recorded with the timed model (``make calibration-records``, rtl/ftda_model.tbl, 100 dies a corner
and start code, seed 1). Each die draws one normal deviate, and its input-referred offset at each
code is that deviate times the sigma measured at the code on the extracted core (0.739, 0.717 and
0.767 ps at codes 0, 12 and 24, from ``make calibrated-mismatch`` and the offset row at commit
f3cc4c7, before K got its switch, linear in between), with the table rtl/ftda_model.tbl of this
commit. The start code is loaded with load while cal_en
is low. A die counts as locked when locked is high, and "never" counts the dies that do not lock in
60 cycles because their offset drives the search to a rail. The final codes give the range, over the
dies, of the two codes of the last cycle.

=======  =====  ================  =============  ============  ===========
corner   start  locked within 20  median cycles  worst cycles  final codes
=======  =====  ================  =============  ============  ===========
tt       0      98 %              18             21            10 to 17
tt       12     100 %             6              9             10 to 17
tt       24     100 %             15             18            10 to 18
ss_cold  0      2 %               23             26            15 to 22
ss_cold  12     100 %             11             14            16 to 22
ss_cold  24     100 %             10             13            15 to 23
ff_hot   0      100 %             12             16            4 to 12
ff_hot   12     100 %             9              12            4 to 11
ff_hot   24     41 %              21             24            4 to 12
=======  =====  ================  =============  ============  ===========

From mid-code every die locks within 20 cycles at every corner. From the far end of the range the
search needs up to 24 steps before its first reversal, so a start from code 0 at ss_cold or from
code 24 at ff_hot locks within 20 cycles in 2 % and 41 % of the dies. Reset to mid-code is
therefore the start that the calibration limit assumes.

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
     - 1061 checks, 0 failures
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
edge. T_os is an input-referred offset (parameter OffsetNs at mid-code, with OffsetCode0Ns and
OffsetCode24Ns at codes 0 and 24 and linear in between, 0 by default) that moves T_Y0 of A and B by
(G - 1/2)·T_os in opposite directions.

The table rtl/ftda_model.tbl gives G, T_Y0, T_early and T_late at codes 0, 6, 12, 18 and 24 for each
corner. It is generated by ``make model-table`` from the model bench (benches/model.tcl) and must
not be edited. The bench measures generator A of the extracted core with its two input buffers, the
arbiter and the output loads, with B's inputs held low, on a train of pairs every 100 ns with the
inputs high for 50 ns (Tin of +20, -20, +20, -20, -1000 and +1000 ps, of which the first two only
bring the circuit into the state of a train). G is the slope of the delay from the midpoint of the
inputs over ±20 ps plus 1/2, T_Y0 the mean of the delays at ±20 ps, and T_early and T_late the delays
after IN2 at Tin of -1 ns and +1 ns. Between table points 1/G is linear in the code, because
each leg takes the same share of the slow current, T_Y0 and T_late are linear in G, and T_early is
linear in the code.

The bench then runs the model and the whole circuit at codes 0, 12 and 24 and ±20 ps, the circuit on
a train of +20, -20, +20 and -20 ps pairs every 100 ns with the inputs high for 50 ns, whose last two
pairs give its gain. The worst gain error is the row model_gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain of the circuit at codes 0, 12 and 24 (s/s)
     - 23.42, 30.85, 43.74
     - 20.15, 26.37, 38.97
     - 25.66, 36.21, 52.47
   * - gain of the model at codes 0, 12 and 24 (s/s)
     - 23.39, 30.79, 43.63
     - 20.15, 26.39, 38.92
     - 25.67, 36.18, 52.37
   * - worst gain error, row model_gain (%)
     - 0.24
     - 0.13
     - 0.20
   * - T_Y0 at code 12 (ns)
     - 2.11
     - 2.57
     - 1.74
   * - T_early at code 12 (ns)
     - 0.94
     - 1.27
     - 0.74
   * - T_late at code 24 (ns)
     - 4.69
     - 5.40
     - 4.33

Outside the linear range the model departs from the circuit where the fast phase ends before the
window takes over. For the sixth generator it was 263 ps early at Tin = -200 ps at tt and code 12,
and within 64 ps elsewhere in a sweep from -2 to +2 ns (single-generator sweep, extracted core,
outside CI). The sweep was not run again for the seventh generator. The model has no
mismatch, noise, supply or temperature dependence beyond its corner, and no memory of earlier pairs.
Its table holds for the pair spacing and input high time of the model bench.

Timing and stability
--------------------

The delay buffer turns the wide branch off 71.1, 92.9 and 58.2 ps after IN1 at tt, ss_cold and
ff_hot (fastphase bench, extracted core), and the slow phase at Tin = 0 lasts 1.16, 1.39 and 0.85 ns (one
generator on the schematic, jitter bench), so the window W = T_s0/G is about 37, 48 and 25 ps. The wide
branch's current rises for about 80 ps after b2 and then falls with R, so it has not settled when the
delay buffer turns it off: the fastphase bench puts its turn-off at Tin = +30 ps 57.4, 53.0 and 56.9
ps before the time it comes within 1 % of its peak, at tt, ss_cold and ff_hot (extracted core). The
review asked for 10 ps after settling, and the item stays open, because a T_d long enough would leave
no slow window.

As R leaves vdd at each pair and comes back after the inputs fall, the channel charge of the C-PMOS
and of the legs that are on, and the wire between R and K, move K by some 25 mV. MKS joins K to its
diode on kd only while q is high. MQN pulls q down as in2 rises, before R has moved, and the weak MQP
pulls it up again, so MKS closes 10.5, 11.1 and 10.6 ns after the inputs fall, while R is back within
20 mV of vdd after 4.6, 5.0 and 4.3 ns (tt, ss_cold and ff_hot, hand runs on the extracted core). The
charge that R took from K has then come back, and K stays within 0.2 mV of its idle level from pair
to pair. The inputs must therefore stay low for at least about 12 ns between pairs. A threshold shift
of 30 mV on MKS, MQN or MQP moves the input-referred offset by under 0.002 ps. What is left of the
gain's dependence on the pair spacing comes from nx, the node between the wide branch's switches,
which recharges from R by subthreshold conduction between pairs (Operating conditions).

The loop bench breaks the B-PMOS loop at S, at the bias of the slow phase with R held at 0.75 vdd, and
finds 84.2, 84.8 and 83.3 degrees of phase margin at tt, ss_cold and ff_hot, the worst of codes 0, 12
and 24. That loop parks S, which the XOR reads, and does not take part in the timing: the keepers are
static mirrors of the reference on K (design review, V1 and H5). In this frozen bias K is held at
its idle level, because MKS is open while in2 is high. The latest output edge after the later input,
over codes 0 and 24 and inputs from -2 to +2 ns, is 4.78, 5.48 and 4.43 ns at tt, ss_cold and
ff_hot.

Power
-----

Supply power at tt with 10 MHz edge pairs of -20 and +20 ps at mid-code with the inputs high for 50 ns
of each cycle is 106.0 uW, averaged over two settled cycles through the 2 Ohm supply feed. The
power grows with the time that the inputs stay high, and with the inputs high for 80 ns of each
cycle it is above the 120 uW of the specification.

Crossings
---------

The crossings were run for the sixth generator and not again for the seventh, so the table below
describes the earlier circuit. Each short bench ran once at the crossings of the ranges (``make
crossings`` on commit 5428827, extracted core, no mismatch), outside CI. The corners are sf and fs (1.2 V, 27 C), ss_cold with MIM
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

ftda_core is drawn by a Magic script (doc/layout.rst) in 66.6 by 308.2 um (20532 um2 by signoff). It
passes DRC with zero errors and LVS matches. The fast nodes of B are A's turned by 180 degrees, the
devices that carry only static currents and set I_s (narrow branch, keepers' reference and diode) lie
in a common-centroid band on the axis, and vdd shields keep the two generators apart, so every
capacitance between a net of A and a net of B is below 0.1 fF. The extraction puts about 94 fF of wire
on R of each generator. On the extracted netlist alone at mid-code, each input driven through its own
input buffer and the pad resistance, the offset is 0.00 ps at every corner and the gain per generator
is 31.32, 26.71 and 38.13 s/s at tt, ss_cold and ff_hot (``signoff run signoff/ftda_core.toml``). A
linear threshold gradient of 1 mV per 100 um moved the offset by -0.025 ps along x and -0.040 ps
along y (``make offset-gradient`` at commit a44400f, on the drawing before K got its switch, against
a target of 0.1 ps).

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
     - 84.3
     - 111.3
     - 68.4
   * - slow phase at Tin = 0 (ns)
     - 1.16
     - 1.39
     - 0.85
   * - charge noise over the fast and slow phase (aC rms)
     - 79, 84
     - 80, 82
     - 80, 84
   * - input-referred jitter of the output interval, estimate (fs rms)
     - 39
     - 45
     - 37

These come from ``signoff sim signoff/ftda.toml jitter --corner tt,ss_cold,ff_hot`` on the circuit of
this commit (schematic of fog, trim_leg and inbuf). The bench is listed in the models
configuration but carries no row, so ``signoff run`` does not run it. Noise below 10 kHz acts as a
slow drift of the offset and is left out. The slow phase contributes about as much as the fast
phase, whose current is some 30 times larger over a window about 13 times shorter.

