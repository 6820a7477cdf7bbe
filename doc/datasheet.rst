gouge-timer datasheet
=====================

gouge-timer is a self-trimmed feedback time-difference amplifier for the fine stage of a coarse-fine
TDC on IHP SG13G2. Unless a section says otherwise, every figure on this sheet comes from the
schematic with estimated wire loads, in the CI run of ``.ci/run`` on a clean clone of commit 1d1f82e
(``signoff run signoff/ftda.toml``), whose circuit and benches this commit keeps. The drawn core's
figures come from its extracted layout in the same run (``signoff run signoff/ftda_core.toml``). No
figure comes from the timed model, which is not built yet. The corners are tt (1.2 V, 27 C), ss_cold
(ss, 1.14 V, -20 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs).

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
     - 30.2
     - 31.2
     - 27.4
   * - untrimmed gain at codes 0 and 24 (s/s)
     - 26.5, 35.4
     - 26.5, 37.3
     - 23.5, 33.1
   * - trimmed gain, worse dither code (s/s)
     - 31.73 (codes 16 and 17)
     - 31.19 (codes 12 and 13)
     - 31.45 (codes 21 and 22)
   * - linearity over ±20 ps after trim (% of span)
     - 0.68
     - 0.95
     - 0.76
   * - linearity over ±30 ps after trim (% of span)
     - 0.46
     - 1.16
     - 0.58

At tt the untrimmed gain is 31.4 s/s at 1.14 V and 29.3 s/s at 1.26 V (``signoff sim
signoff/ftda.toml untrimmed --corner tt --at vdd=1.14,1.26`` on this commit, schematic).

The gain is the ratio of the wide and narrow branches of N2 less the keeper and leg currents, which
mirror the N1 current, so it moves little with corner. The legs reach from -12 to +17 % of the
mid-code gain at tt, about half of the ±30 % that the trim bank is meant to have, and one step moves
the gain by about 1.5 %. Under mismatch at tt the trimmed gain of the 20 samples lay between 26.4 and
36.0 s/s, 7 of them outside ±12 %. The search of 13 samples railed, 10 at code 24 and 3 at code 0,
because each sample's offset enters the calibration as a gain error of offset/20 ps and the legs
can't make up more than about 15 %.

.. image:: tout_vs_tin.png

The curve above (drawn by doc/plots.tcl from the linearity bench at tt) is Tout against Tin at both
dither codes.

Offset
------

The input-referred offset, the Tin at which both generator edges coincide, has a sigma of 7.30 ps over
30 mismatch samples at tt and mid-code, from -8.9 to +20.2 ps, and 7.12 and 7.44 ps at codes 0 and 24
in the same samples. Offset has no trim. The threshold shifts of ``make offset-terms`` (schematic,
tt, mid-code, threshold terms only) put 4.1 ps on the XOR devices that R drives, which decide the
output edge during the slow phase, 2.9 ps on the detector of S high, 1.4 ps on the wide branch of
N2, 1.2 ps on N1 and 0.5 ps each on B-PMOS and the input buffers, 5.4 ps in root sum. The table by
device is in the failure notes.

Calibration
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - cycles from mid-code to a steady dither
     - 5 (dither between 16 and 17)
     - 5 (dither between 16 and 17)
     - 10 (dither between 21 and 22)

The calibration runs 30 cycles of 100 ns with the trim search in d_cosim (Icarus) and the real
arbiter. The curve below is drawn by doc/plots.tcl from the same run; tt and ss_cold follow the same
codes, so their traces lie on each other. The codes found differ by one
from those of the trimmed bench at tt and ss_cold, because the arbiter resolves the edges of a full
cycle with the supply and both generators active.

.. image:: calibration.png

Timing and stability
--------------------

The keeper loop, broken where the level above joins the node that N1 drives to S, at the bias of the
slow phase with R held at 0.75 vdd, has a phase margin of 71.8, 72.4 and 71.3 degrees at tt, ss_cold
and ff_hot, the worst of codes 0, 12 and 24. The latest output edge after the later input, over codes
0 and 24 and inputs from -2 to +2 ns, is 18.7, 4.3 and 18.3 ns. The slowest case is code 24 with one
input 2 ns ahead, where the slow phase runs from vdd at the smallest slow current.

Power
-----

Supply power at tt with 10 MHz edge pairs of -20 and +20 ps at mid-code is 26.3 uW, averaged over two
settled cycles through the 2 Ohm supply feed.

Crossings
---------

Each short bench ran once at the crossings of the ranges (``make crossings``, schematic, no mismatch,
on this commit), outside CI. The corners are sf and fs (1.2 V, 27 C), ss_cold with MIM bcs (ss, 1.14
V, -20 C), ff_hot at 1.14 V (ff, 85 C, passives bcs) and ff with MIM wcs (1.26 V, 85 C).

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
     - 71.2
     - 72.7
     - 72.1
     - 71.8
     - 71.7
   * - latest edge (ns)
     - 19.7
     - 18.4
     - 2.6
     - 20.4 (missed)
     - 21.0 (missed)
   * - untrimmed gain (s/s)
     - 30.8
     - 30.1
     - 8.4 (missed)
     - 28.4
     - 26.3
   * - trimmed gain (s/s)
     - 31.29
     - 32.83
     - 10.01, railed at 24 (missed)
     - 31.59
     - 31.65
   * - linearity over ±20 ps (%)
     - 0.93
     - 0.89
     - 0.37
     - 0.48
     - 1.00
   * - calibration (cycles)
     - 3
     - 5
     -
     -
     -

Three crossings miss a row, and each is listed as open. With the MIM capacitors at their smallest at
ss_cold, R falls past the XOR threshold within the long fast phase, so the output follows the fast
phase and the gain collapses, as with the drawn wiring. At ff_hot with 1.14 V and at ff with MIM wcs
the slow phase at code 24 from a 2 ns lead runs past 20 ns.

Drawn core
----------

ftda_core is drawn by a Magic script (doc/layout.rst) in 36.9 by 128.8 um. It passes DRC with zero
errors and LVS matches. On its extracted netlist, alone at mid-code with its inputs from kit
inverters, the offset is 0.00 ps at every corner, because the two generators are point images of
each other, but the gain per generator is only 0.59, 0.42 and 7.38 s/s at tt, ss_cold and ff_hot.
The 81 fF of wiring on R and 71 fF on S lengthen the fast phase until R passes the XOR threshold
before the slow phase begins (failure notes). The rows above therefore come from the schematic.

Noise
-----

ngspice devices are silent in transient and no noise estimate from .noise has been made yet.
