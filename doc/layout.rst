ftda_core layout
================

ftda_core, the two feedback output generators (fog A and fog B) with their trim banks, is drawn by
one Magic script, ``layout/ftda_core.tcl``, which writes ``build/layout/ftda_core.gds``. The script
draws the devices of ``xschem/fog.sch`` and ``xschem/trim_leg.sch`` as ``spice/trim_bank.spice``
and ``spice/ftda_core.spice`` instantiate them. It reads the width and length of every device from
the netlists that xschem writes (``build/xschem/fog.spice``, ``build/xschem/trim_leg.spice``), so
a resize needs no edit of the script, and the GDS is remade when either netlist changes. Instances
whose names differ only in a last letter a to d (MD1Na to MD1Nd) are the units of one device. The
script stops with an error when a device of fog has no row, or one of the wrong type. The
cparasitic elements are estimates of wire load and are not drawn.

.. image:: layout.png

Floorplan
---------

The core is point-symmetric about its centre. The script draws A's half above the horizontal axis
and draws the same half again turned by 180 degrees, which becomes B's half. Every wire of
generator A therefore has a congruent twin in generator B. Each net of a generator rises on its own
vertical Metal3 column, A's to the right of x = 0 and B's to the left. Every device of fog lies
whole in the half of its own generator, so the rows of A's half carry no wire of B. The k and r
columns lie nearest the axis, each with a free place beside it, so that r keeps away from k and
from s.

From the axis outwards each half holds nine rows and then the trim bank:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - 1 (PMOS, on the vdd rail shared with B's half)
     - MGQ, MGP, MD1P, MD2P
   * - 2
     - MGN, MD2N, MGR, MD1N
   * - 3
     - MX1, MX3, MX5, MX7 to MX10, MO1, MO3
   * - 4 (PMOS)
     - MX2, MX4, MX6, MX11 to MX14, MO2, MO4
   * - 5 (PMOS)
     - MHR, MHI, MPR, MPI, MB, MPW, MEP
   * - 6
     - MHN, MHS, MNR, MNI, MEN
   * - 7
     - MWF, MWS, MW, MNS
   * - 8
     - MNN, MKR
   * - 9 (PMOS)
     - MK, MKD, MC

The rows that carry r, s and k are placed next to the bank. C1 lies in one MIM row over rows 5
and 6. Each row has its rail and tap at the bottom. Source and drain strips of Metal1 run down to
horizontal Metal2 tracks, gates rise to tracks above, and the tracks reach the columns. The supply
columns lie outside all others at both sides.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Arrangement
   * - devices of fog
     - all, including the units a to d of MD1N, MD2P, MGN, MGR, MGQ, MEN, MEP and MWF
     - whole in the half of their own generator, point-symmetric with their partner; the units of
       one device lie side by side as its fingers
   * - trim legs
     - 24 of each generator
     - 24 legs stacked A B B A between two dummies in each half. Leg k of A and leg k of B share
       one switch gate pad, so trim_n k drives both. The upper half holds the even lines and the
       lower half the odd ones.
   * - C1
     - 8 by 8 um MIM on r of each generator
     - one unit in the half of its own generator
   * - dummies
     - two at the ends of each bank
     - gate, source and drain on vdd; LVS drops them

Separation of the generators
----------------------------

R is a high-impedance node that falls slowly while an interval is measured and then drops by about
0.7 V within some 50 ps, so any capacitance from one generator's r to the other generator disturbs
the other's timing. The drawing keeps every capacitance between a net of A and a net of B below
0.1 fF in the extraction:

* No row holds units of both generators. A and B meet only at the vdd rail on the axis, which lies
  between row 1 of A and row 1 of B, and in the two banks.
* Each bank holds the legs of both generators, because leg k of A and of B share the switch gate on
  trim_n k. A's r and k tracks leave a bank towards the rows of its own half. The other
  generator's r and k tracks leave it at the far end and run on Metal3 columns outside the supply
  columns into their own half, where a Metal4 jog meets their column at its end nearest the axis.
  No wire of B therefore runs past the rows of A, nor the other way round.
* In the bank the r contacts of the other generator hop up to Metal4 beside the contact and reach
  their r track, which runs on Metal4 over the own generator's Metal2 r track. A Metal3 plane on
  vdd covers the bank and both r tracks, open only around the hops, and a Metal2 strip on vdd runs
  between the hops and the own r track.
* A Metal2 strip on vdd runs between the two k tracks. Where a k track crosses the mirror gates of
  the other generator, a Metal1 plate on vdd lies between them.
* Across each switch pad the mirror gates of A and of B face each other end to end. A poly strip on
  vdd lies between them, on a poly spine tied to the vdd rail at both dummies. The switch pitch is
  widened to 1.55 um for it.

Departures
~~~~~~~~~~

No device is cut into A B B A units across the two halves. Point symmetry gives each device equal
wiring in both generators, but the centroids of A's and B's devices now lie on opposite sides of
the axis, so a linear gradient across the core is not cancelled between the generators. Earlier
drawings placed MD1N, MD2P, MGN, MGR, MGQ, MEN, MEP, MWF and C1 as A B B A groups; their tracks
of A and of B shared channels and crossed each other's columns, which coupled up to 4 fF between
the internal nets of the generators and 5.9 fF between r_a and r_b. Rows have no dummies, since
none holds units of both generators. MKD is drawn as one gate of 12 by 12 um. The k node carries
70 fF of wiring against the 10 fF estimated in the schematic, of which 54 fF is to vdd, part of it
to the shields of the bank.

Checks
------

.. code-block:: none

   make build                                         # netlists, layout, LVS netlist
   signoff run signoff/ftda_core.toml                 # DRC, LVS, extraction, core bench, fault
   signoff extract signoff/ftda_core.toml ftda_core   # build/extracted/ftda_core.spice
   make layout-png                                    # doc/layout.png

LVS compares the layout with ``build/lvs/ftda_core.spice``, the netlists of fog, trim_leg,
trim_bank and ftda_core without their estimated wire loads. The core bench, ``benches/core.sp``,
drives the four inputs of the extracted core through kit inverters at mid-code with pairs at -10,
0 and +10 ps, and fits t(y_a) - t(y_b) against Tin. The planted fault
``tests/faults/leg_on_partner_track.patch`` wires the outermost leg of each bank half to the r
track of the other generator, which LVS catches.

Results
-------

From ``signoff run signoff/ftda_core.toml`` (SIGNOFF PASS):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DRC errors
     - 0
     -
     -
   * - LVS
     - match
     -
     -
   * - bounding box
     - 37.1 by 198.0 um (7345 um2)
     -
     -
   * - wiring capacitance, whole core
     - 672 fF
     -
     -
   * - core offset (limit ±0.6 ps)
     - 0.000 ps
     - 0.000 ps
     - 0.000 ps
   * - core gain, stretch (24 to 40 s/s)
     - 10.6 s/s
     - 7.9 s/s
     - 15.0 s/s
   * - core gain of the schematic (``signoff sim ... --schematic``)
     - 11.9 s/s
     - 8.7 s/s
     - 17.0 s/s

The stretch row on the gain is missed by the schematic as well, so the shortfall is not caused by
the drawing. Drawings in which the generators coupled showed a higher extracted gain than the
schematic (18.0 s/s at tt), because each generator's timing then followed the other's edges. That
coupling acts differently in the calibration, where B starts 1280 ps after A, so the two disagreed.
The extracted wiring of each net is the same for both generators:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - r
     - 57.3
   * - k
     - 70.4
   * - rh, rl
     - 29.5, 13.6
   * - shi, dn, d1
     - 18.6, 13.8, 9.5
   * - in1, in2
     - 13.0, 15.7
   * - s
     - 14.5
   * - y
     - 6.5

Of the wiring on r, 6.2 fF couples to k of its own generator. The largest capacitances between the
two generators are:

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance (fF)
   * - k_a, k_b
     - 0.090
   * - dn of A and shi of B, and the turned pair
     - 0.058
   * - r_a, r_b
     - 0.052
   * - k_a and r_b, and the turned pair
     - 0.037
   * - all of r_a to nets of B
     - 0.089
