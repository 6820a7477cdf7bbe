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
vertical Metal3 column, A's to the right of x = 0 and B's to the left. A column of a net that has
units in both halves runs down to the axis, where it meets the turned copy of its partner's column.
The k and r columns lie nearest the axis, each with a free place beside it, so that r keeps away
from k and from s.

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
     - MHP, MPR, MPI, MB, MPW, MEP
   * - 6
     - MHN, MNR, MNI, MEN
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
   * - four-unit devices
     - MD1N, MD2P, MGN, MGR, MGQ, MEN, MEP, MWF (units a to d)
     - A B B A above the axis and B A A B turned below it, one unit each, with a dummy at both
       ends of the row
   * - two-unit devices
     - MHN, MHP (units a and b)
     - A B above the axis and B A below it
   * - trim legs
     - 24 of each generator
     - 24 legs stacked A B B A between two dummies in each half. Leg k of A and leg k of B share
       one switch gate pad, so trim_n k drives both. The upper half holds the even lines and the
       lower half the odd ones.
   * - C1
     - 8 by 8 um MIM on r of each generator
     - four units of 4 by 4 um per generator, A B B A above the axis and B A A B below it
   * - other devices
     - one instance each
     - whole in the half of their own generator, point-symmetric with their partner

Dummies tie gate, source and drain to their rail, and LVS drops them. The r and k tracks of the
bank leave it at its end nearest the rows, so that the columns of r and k do not run along the
bank.

Departures
~~~~~~~~~~

Single devices are not cut into A B B A units. Point symmetry gives them equal wiring in both
generators, and they form no matched group. Rows that hold devices of one generator only (rows 3,
4, 8 and 9) have no dummies, to keep the rows of the long devices (MNN and MKR at l = 10 um)
narrow. MKD is drawn as one gate of 12 by 12 um. The k node carries 63 fF of wiring against the
10 fF estimated in the schematic, of which 29 fF is to vdd and 18 fF to the k node of the other
generator.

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
     - 33.0 by 191.6 um (6329 um2)
     -
     -
   * - wiring capacitance, whole core
     - 752 fF
     -
     -
   * - core offset (limit ±0.6 ps)
     - 0.000 ps
     - 0.000 ps
     - 0.000 ps
   * - core gain, stretch (24 to 40 s/s)
     - 20.4 s/s
     - 16.9 s/s
     - 22.2 s/s
   * - core gain of the schematic (``signoff sim ... --schematic``)
     - 18.1 s/s
     - 15.8 s/s
     - 21.1 s/s

The stretch row on the gain is missed by the schematic as well, so the shortfall is not caused by
the drawing. The extracted wiring of each net is the same for both generators:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - r
     - 66.2
   * - k
     - 63.1
   * - rh, rl
     - 47.4, 44.3
   * - shi, dn, d1
     - 26.8, 26.9, 22.5
   * - in1, in2
     - 21.6, 7.3
   * - s
     - 18.3
   * - y
     - 7.1

Of the wiring on r, 7.2 fF couples to k and 7.7 fF to r of the other generator.
