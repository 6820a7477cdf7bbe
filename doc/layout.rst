ftda_core layout
================

ftda_core, the two feedback output generators (fog A and fog B) with their trim banks, is drawn by
one Magic script, ``layout/ftda_core.tcl``, which writes ``build/layout/ftda_core.gds``. The script
draws the devices of ``xschem/fog.sch`` and ``xschem/trim_leg.sch`` as ``spice/trim_bank.spice`` and
``spice/ftda_core.spice`` instantiate them. It reads the width and length of every device from the
netlists that xschem writes (``build/xschem/fog.spice``, ``build/xschem/trim_leg.spice``), so a
resize needs no edit of the script, and the GDS is remade when either netlist changes. Instances
whose names differ only in a last letter a to d (MD1Na to MD1Nd) are the units of one device. A
device with fewer instances than the units it is drawn in is cut into parallel units of equal width
on the 10 nm grid, which LVS merges back within its 1 %. The cparasitic elements are estimates of
wire load and are not drawn.

Every device of fog has one entry in the table ``rows`` of the script, which gives its row and its
arrangement. The script stops with an error when a device has no entry, is not placed whole, or sits
in a row of the other type.

.. image:: layout.png

Floorplan
---------

The core is drawn as one half, generator A's, above the horizontal axis, and the same half again
turned by 180 degrees about the origin, which becomes B's half. Each net of a generator rises on its
own vertical column, A's to the right of x = 0 and B's to the left. From the axis outwards each half
holds the home rows, a band of rows that hold both generators, the row of MKD and the trim bank.

.. list-table::
   :header-rows: 1

   * - Rows from the axis
     - Devices
     - Arrangement
   * - 1 (PMOS, on the vdd rail shared with B's half)
     - MEP, MGQ, MGP, MD1P, MD2P
     - home
   * - 2
     - MEN, MGN, MD2N, MGR, MD1N
     - home
   * - 3
     - MWF, MWS, MW, MNS
     - home
   * - 4
     - MHN, MHS, MNR, MNI, MQN
     - home
   * - 5 (PMOS)
     - MC, MHR, MHI, MPR, MPI, MB, MPW
     - home
   * - 6, 7 (NMOS, PMOS)
     - MX1 to MX14, MO1 to MO4
     - home
   * - band, 6 rows
     - MNN, MKR (NMOS), MK (PMOS)
     - right and left, one row of each for every device
   * - after the band (PMOS, then NMOS)
     - MKD and MQP, then MKS
     - home
   * - trim bank
     - 24 legs of each generator
     - A B B A

A home device is drawn whole in its own generator's half, so A's device and B's are point-symmetric
about the origin. The home rows are ordered roughly by how far a shift of their devices moves the
offset, the end-point inverter and the delay buffer nearest the axis, because the offset that a
linear gradient leaves in a point-symmetric pair grows with the distance of the pair from the axis.
C1 lies in one MIM row over rows 4 and 5, centred on the r column. Each row has its rail and tap at
the bottom. Source and drain strips of Metal1 run down to horizontal Metal2 tracks, gates rise to
tracks above, and the tracks reach the columns. The supply columns lie outside all others at both
sides.

Common centroid
---------------

The devices whose nets are all static and that set I_s lie in the band: the keepers' reference MKR
and diode MK and the narrow branch's MNN. Each is drawn as four equal units for each generator. A
row marked right holds a quarter of A's device right of the axis and a quarter of B's left of it, a
row marked left the reverse, and the two rows place their units at mirrored x. With the turned half,
each generator then has a unit at (x, y), (-x, y'), (x, -y) and (-x, -y'), so the centroids of A and
of B both lie at the origin and a linear gradient along either axis cancels between them. Instances
of one name that differ in their nets, such as a series stack, are devices of their own. A stack of
four is spread whole over the four places, the first two instances in the row right and the last two
in the row left, and its inner nets cross the axis on columns of their own beside rl.

.. list-table::
   :header-rows: 1

   * - Band row, from the axis
     - Devices
   * - 1 (NMOS)
     - MNN right
   * - 2 (PMOS)
     - MK right
   * - 3, 4 (NMOS)
     - MKR right, MKR left
   * - 5 (PMOS)
     - MK left
   * - 6 (NMOS)
     - MNN left

Each side of a band row holds the units of one generator, with a dummy at each end, and the sides
are separated by a gap through which the columns of k and nn cross the axis. The tracks of both
generators share the row's channels, A's nearest the devices, then a shield track on the rail, then
B's. In the band these columns run on Metal4 over a Metal3 plate on vdd, which is open only around
each column's own vias, so that a track of one generator crosses the columns of the other shielded.
Below the band B's columns stay on Metal4 over a Metal3 strip on vdd. A Metal4 strip on vdd runs
between the k columns of A and of B along the whole crossing.

The order of the band rows follows from the gate tracks. A row whose gates are on k carries gate
tracks of both generators at its top, so it is followed by a row of its own arrangement, and the
band begins and ends with the rows of MNN, whose gates are on vdd. The band keeps 2 um from the rows
beside it, where the jogs of the bank's outer columns pass.

The trim legs of both generators are stacked A B B A in each bank, between two dummies. Leg k of A
and leg k of B share one switch gate pad, so trim_n k drives both. The upper half holds the even
lines and the lower half the odd ones.

Separation of the generators
----------------------------

R is a high-impedance node that falls slowly while an interval is measured and then drops by about
0.7 V within some 50 ps, so any capacitance from one generator's r to the other generator disturbs
the other's timing. Every capacitance between a net of A and a net of B must stay below 0.1 fF in
the extraction:

* No home row holds units of both generators, and the first rows of A and of B, which share the rail
  on the axis, are kept apart by a Metal2 strip on vdd over it. In the band no track of one
  generator passes a device of the other, and the columns of the other generator are shielded as
  described above.
* Each bank holds the legs of both generators, because leg k of A and of B share the switch gate on
  trim_n k. A's r and k tracks leave a bank towards the rows of its own half. The other generator's
  r and k tracks leave it at the far end and run on Metal3 columns outside the supply columns into
  their own half, where a Metal4 jog meets their column just beyond the band.
* In the bank the r contacts of the other generator hop up to Metal4 beside the contact and reach
  their r track, which runs on Metal4 over the own generator's Metal2 r track. A Metal3 plane on vdd
  covers the bank and both r tracks, open only around the hops, and a Metal2 strip on vdd runs
  between the hops and the own r track.
* A Metal2 strip on vdd runs between the two k tracks of a bank. Metal1 on vdd covers the whole
  column of mirror gates, open only around each generator's own gate pads, and Metal1 on vdd also
  lies between the gate ends of A and of B that face each other across each switch pad, over a poly
  strip on vdd. With the Metal1 over the other generator's track alone, the mirror gates coupled k_a
  to k_b by 0.05 fF in each bank.

Departures
~~~~~~~~~~

The C-PMOS MC and the end-point inverter MEN and MEP are home in the first rows, although they set
I_s and the end point, because their drain or gates are on r. With the sizes before the merge of
05d35f4, a cut that drew them in the band as well met every bound too, but r then crossed the axis
into the band of the other half and carried 134 fF of wiring and rl 58 fF, against 70 and 16 fF with
them home, in a core of 14107 um2 against 11892 um2. Its offsets under the gradient were -0.007 ps
along x and -0.061 ps along y, against 0.013 and -0.001 ps with them home. MNS stays home in row 3,
because its drain is r and its gate in2, and MKD stays home on a row of its own, because it only
decouples k. The switch MKS between kd and k and the weak pull-up MQP of its gate q sit with MKD
beyond the band, where nothing fast passes. MQN, whose gate is in2, sits in row 4 beside MHS, so
that the in2 column ends where it did: drawn in a row beyond MKD, it put 11.6 fF more wire on in2
and slowed b2.

Earlier cuts of the band that failed the 0.1 fF bound were:

* units of both generators side by side in one row, as A B B A. A's tracks then passed under B's
  gates and beside B's contacts, and the columns ran over the other generator's devices. k_a and k_b
  coupled by 1.1 fF.
* one generator to each side, with both columns on Metal3. Each crossing of a Metal2 track under a
  Metal3 column of the other generator added about 0.035 fF, and k_a and k_b coupled by 0.32 fF.
* the MKD row right beside the band, whose 12 by 12 um gate on k coupled to the end of the other
  generator's r column by some 0.045 fF in each half.
* two PMOS band rows of opposite arrangement next to each other, whose k gate tracks coupled by
  about 0.015 fF in each half.

Checks
------

.. code-block:: none

   make build                                         # netlists, layout, LVS netlist
   signoff run signoff/ftda_core.toml                 # DRC, LVS, extraction, core bench, faults
   signoff extract signoff/ftda_core.toml ftda_core   # build/extracted/ftda_core.spice
   make offset-gradient                               # outside CI, build/offset_gradient/table.txt
   make layout-png                                    # doc/layout.png

LVS compares the layout with ``build/lvs/ftda_core.spice``, the netlists of fog, trim_leg, trim_bank
and ftda_core without their estimated wire loads. The core bench, ``benches/core.sp``, drives each
input of the extracted core through its own input buffer (``xschem/inbuf.sch``, from its schematic)
and the 2 kOhm pad resistance, at mid-code, with pairs at -10, 0 and +10 ps, and fits t(y_a) -
t(y_b) against Tin. Its offset row is locked, and its gain row, core_gain, binds within the bounds
of gain_untrimmed.

``make offset-gradient`` applies a threshold shift of 1 mV per 100 um along x, and then along y, to
every MOS of the extracted core (delvto of the shift at the device's drawn position, the origin at
the centre of the core) and runs the offset deck at tt and mid-code. The positions come from the
device records of Magic's flat extraction that signoff makes for the run, matched to the simulated
netlist by the nets and sizes of each device.

Two planted faults prove the checks. ``tests/faults/leg_on_partner_track.patch`` wires the outermost
leg of each bank half to the r track of the other generator, which LVS catches.
``tests/faults/r_b_track_widened.patch`` widens the outer column of r_b by 3 um over 120 um, some
4.6 fF more on r_b only. The drawing stays clean in DRC and LVS, and only the offset row catches it.

Results
-------

From ``signoff run signoff/ftda_core.toml`` on the drawing of this commit (SIGNOFF PASS), extracted:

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
     - 66.6 by 308.2 um (20532 um2)
     -
     -
   * - wiring capacitance, whole core
     - 1762 fF
     -
     -
   * - core offset (limit ±0.6 ps)
     - 0.000 ps
     - 0.000 ps
     - 0.000 ps
   * - core gain (24 to 40 s/s)
     - 31.32 s/s
     - 26.71 s/s
     - 38.13 s/s
   * - core offset with the fault r_b_track_widened
     - 0.67 ps
     - 0.87 ps
     - 0.52 ps

The offset reads 0 ps without a fault because the extracted netlist of a point-symmetric drawing,
driven alike, is symmetric. The fault shows that the row resolves a few femtofarads on one r: it is
caught at tt and ss_cold, and at ff_hot, where the window is shortest, it stays just inside the row.
The drawing holds the seventh generator as committed (wide current device 4 x 9.5/1.5 um, first
stage of the delay buffer 4 x 1.5/0.25 um) with the switch of K and its timing, which added three
devices to each generator and moved the core gain by under 0.6 % (31.22, 26.56 and 38.23 s/s in the
CI run of 037faad before them). The core bench now takes steps of up to 1 ns where
nothing moves; against the 20 ps limit before, the core gain moved by 0.2 % (31.16, 26.54 and 38.14
s/s in the CI run of a5d5f37). A trial with the buffers at 0.3 um (failure notes, attempt 8) gave
22.2, 22.0 and 12.1 s/s, and the drawing of the sixth generator's sizes gave 30.4, 24.3 and 38.3 s/s
in 46.9 by 253.4 um.

From ``make offset-gradient`` at commit a44400f, on the drawing before the switch of K was added
(tt, mid-code, 1 mV per 100 um, the 482 MOS of the extracted core; not run again since):

.. list-table::
   :header-rows: 1

   * - Gradient along
     - Device extent
     - Offset
   * - x
     - -28.9 to 28.7 um
     - -0.025 ps
   * - y
     - -148.2 to 147.5 um
     - -0.040 ps

The drawing before the last resize of the wide current device and the delay buffer's first NMOS
gave -0.004 ps along x and -0.061 ps along y, and before the merge of the seventh generator 0.013 ps
and -0.001 ps. The point-symmetric
drawing with every device home measured 0.089 ps along x and -0.574 ps along y.

The extracted wiring of each net is the same for both generators:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - r
     - 91.4
   * - k
     - 182.0
   * - rh, rl
     - 41.9, 21.9
   * - nn
     - 24.2
   * - shi, dn, d1
     - 26.6, 25.2, 17.7
   * - in1, in2
     - 13.7, 12.8
   * - s
     - 16.8
   * - y
     - 9.1

The largest capacitances between the two generators are:

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance (fF)
   * - k_a, k_b
     - 0.080
   * - k_a and r_b, and the turned pair
     - 0.053
   * - r_a and d1 of B, and the turned pair
     - 0.050
   * - r_a, r_b
     - 0.039

A Metal2 strip on vdd over the rail on the axis keeps the lowest tracks of the first rows of A and
of B apart, which cut dn of A to shi of B from 0.057 to below 0.01 fF.
