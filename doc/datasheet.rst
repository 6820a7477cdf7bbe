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
     - 29.2
     - 4.7
     - no output edge
   * - trimmed gain, worse dither code (s/s)
     - 31.1 (codes 14 and 15)
     - 4.8 (search ends at 23 and 24)
     - no output edge
   * - linearity over ±20 ps after trim (% of span)
     - 0.53
     - 0.37
     - no output edge
   * - linearity over ±30 ps after trim (% of span)
     - 0.40
     - 0.37
     - no output edge

At ff_hot the keepers carry more current than N2 at the parked S, so R is held up and neither
generator resolves. At ss_cold the keepers barely conduct and the gain is set by N2 alone. Under
mismatch at tt the trimmed gain of 18 of 20 samples lay between 21.4 and 77.0 s/s, and 2 samples did
not resolve at the code the search reached.

.. image:: tout_vs_tin.png

The curve above (drawn by doc/plots.tcl from the linearity bench at tt) is Tout against Tin at both
dither codes.

Offset
------

The input-referred offset, the Tin at which both generator edges coincide, has a sigma of 17.3 ps over
30 mismatch samples at tt and mid-code, from -28.2 to +29.6 ps. Offset has no trim. The long slow
phase of the first cut (about 4 ns at Tin = 0) turns each percent of slow-current mismatch into about
1 ps of offset, and the parked level of S rests on the threshold of a short follower device.

Calibration
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - cycles from mid-code to a steady dither
     - 4 (dither between 15 and 16)
     - none: the code saturates at 24
     - none: no grant, the code holds at 12

The calibration runs 30 cycles of 100 ns with the trim search in d_cosim (Icarus) and the real
arbiter. The curve below is drawn by doc/plots.tcl from the same run.

.. image:: calibration.png

Timing and stability
--------------------

The keeper loop, broken at S at the slow-phase bias, has a loop gain below unity at every frequency
(-9 dB at dc at tt at codes 0, 12 and 24), so no phase margin applies and 180 degrees is printed. The
latest output edge after the later input, over codes 0 and 24 and inputs from -2 to +2 ns, was
6.1 ns at ss_cold. At tt and ff_hot some cases at code 24 did not resolve within the 25 ns window.

Power
-----

Supply power at tt with 10 MHz edge pairs of -20 and +20 ps at mid-code is 18.7 uW, averaged over two
settled cycles through the 2 Ohm supply feed.

Noise
-----

ngspice devices are silent in transient and no noise estimate from .noise has been made yet.
