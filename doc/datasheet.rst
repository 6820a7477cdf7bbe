gouge-timer datasheet
=====================

gouge-timer is a self-trimmed feedback time-difference amplifier for the fine stage of a coarse-fine
TDC on IHP SG13G2. Every figure on this sheet comes from the schematic with estimated wire loads, in
the sign-off run of this commit (``signoff run signoff/ftda.toml`` in CI on a clean clone). No figure
comes from the timed model or from an extracted layout yet, because neither exists. The corners are tt
(1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, passives wcs) and ff_hot (ff, 1.26 V, 85 C, passives bcs).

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
     - 27.5
   * - trimmed gain, worse dither code (s/s)
     - 31.36 (codes 15 and 16)
     - 31.21 (codes 12 and 13)
     - 31.46 (codes 21 and 22)
   * - linearity over ±20 ps after trim (% of span)
     - 0.69
     - 0.94
     - 0.76
   * - linearity over ±30 ps after trim (% of span)
     - 0.48
     - 1.15
     - 0.58

At tt the untrimmed gain is 31.4 s/s at 1.14 V and 29.3 s/s at 1.26 V (``signoff sim
signoff/ftda.toml untrimmed --corner tt --at vdd=1.14,1.26`` on this commit, schematic).

The gain is the ratio of the wide and narrow branches of N2 less the keeper and leg currents, which
mirror the N1 current, so it moves little with corner. The trim step at the lock point is about
1.5 %. Under mismatch at tt the trimmed gain of the 20 samples lay between 26.4 and 36.0 s/s, 7 of
them outside ±12 %, because each sample's offset enters the calibration as a gain error of
offset/20 ps.

.. image:: tout_vs_tin.png

The curve above (drawn by doc/plots.tcl from the linearity bench at tt) is Tout against Tin at both
dither codes.

Offset
------

The input-referred offset, the Tin at which both generator edges coincide, has a sigma of 7.29 ps over
30 mismatch samples at tt and mid-code, from -8.9 to +20.2 ps. Offset has no trim. The slow phase at
Tin = 0 lasts about 3 ns, so each percent of slow-current mismatch between the generators moves the
crossing by about 0.7 ps, and the keeper delay of about 240 ps adds the mismatch of N1 and of the
input buffers.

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

Noise
-----

ngspice devices are silent in transient and no noise estimate from .noise has been made yet.
