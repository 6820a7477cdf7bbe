gouge-timer datasheet
=====================

gouge-timer is a self-trimmed feedback time-difference amplifier for the fine stage of a coarse-fine
TDC on IHP SG13G2. Unless a section says otherwise, every figure on this sheet comes from the CI run
of ``.ci/run`` on a clean clone of commit 1feb83a (``signoff run signoff/ftda.toml``), whose circuit
and benches this commit keeps. In that run every bench that holds gouge_ftda simulates the drawn
ftda_core extracted from its layout (capacitance only), with the input buffers and the arbiter from
their schematics with estimated wire loads. The loop bench breaks the keeper loop inside fog and
runs on the schematic. No figure comes from the timed model, which is not built yet. The corners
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

The curve above (drawn by doc/plots.tcl from the linearity bench at tt) is Tout against Tin at both
dither codes.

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

The calibration runs 30 cycles of 100 ns with the trim search in d_cosim (Icarus) and the real
arbiter. The curve below is drawn by doc/plots.tcl from the same run. The codes found lie within one
of those of the trimmed bench, because the arbiter resolves the edges of a full cycle with the
supply and both generators active.

.. image:: calibration.png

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
to 50 ns, and the untrimmed bench was run again at those three crossings.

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

ngspice devices are silent in transient and no noise estimate from .noise has been made yet.
