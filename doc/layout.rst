ftda_core layout
================

ftda_core, the two feedback output generators with their trim banks and capacitors, is drawn by one
Magic script, ``layout/ftda_core.tcl``. It draws the generator of commit 716e877 (``xschem/fog.sch``,
``xschem/trim_leg.sch``, ``spice/trim_bank.spice``, ``spice/ftda_core.spice``) and writes
``build/layout/ftda_core.gds``, which ``make build`` makes. Its own sign-off configuration,
``signoff/ftda_core.toml``, runs DRC, LVS, the extraction and the core bench.

.. image:: layout.png

Floorplan
---------

The core is point-symmetric. The script draws A's half above the horizontal axis and then draws the
same half again turned by 180 degrees about the origin, which becomes B's half. Every wire of
generator A therefore has a congruent twin in generator B, and the extracted capacitance of each
net of A equals that of its partner in B. The turned copy of a matched row reads B A A B under the
A B B A row above the axis, so that each matched device has four units per generator around one
centre. Every net that reaches both halves crosses the axis on a vertical Metal3 column, A's to the
right of x = 0 and B's to the left, each column the turned image of its partner.

From the axis outwards each half holds the detector (M9, M11 above the shared vdd rail on the
axis, then M12, M10), N2 (M5, M6, M7), N1 (M1, M2), the keepers and resets with B-PMOS (M13),
the NMOS and then the PMOS of the XOR and output pair, and last the 24 trim legs of its half. The
capacitors lie in one row over the N2 and N1 rows. The detector sits next to the axis because the
gain falls fastest with the load on shin.

Each row has its rail and tap at the bottom. The source and drain strips of Metal1 run down to
horizontal Metal2 tracks, the first of which lie under the devices, and the gates rise to tracks
above. Tracks reach the columns, supplies reach a vdd and a vss column at each side.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Arrangement
   * - N1, N2 wide branch and in2 device, B-PMOS, detector
     - M1, M2, M5, M6, M12, M9, M13
     - A B B A above the axis and B A A B below it, dummies at both ends of each row
   * - N2 narrow branch, detector inverter PMOS
     - M7 (0.33/4.5), M11 (0.5/0.13)
     - two units per generator, A B above and B A turned below; a quarter would be under the
       minimum width of 0.15 um
   * - detector sink, C-PMOS
     - M10 (0.15/6), M14 (0.15/3.4)
     - one unit per generator, point-symmetric; at the minimum width they can't be split
   * - trim legs
     - 24 of each generator
     - stacked A B B A between two dummies in each half; leg k of A and of B share one switch
       pad, so that trim_n k runs to both. The upper half holds the even lines and the lower half
       the odd ones, so that at every even code the legs that are on are point-symmetric
   * - C_R
     - C2 of each generator
     - four units of 5.25 by 5.25 um per generator, A B B A over the rows and B A A B turned
   * - C_S
     - C1 of each generator
     - one unit of 2 by 2 um per generator, point-symmetric; a quarter would be under the
       minimum MIM area of 1.3 um2

Dummies tie gate, source and drain to their rail, and LVS drops them.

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
0 and +10 ps and fits t(y_a) - t(y_b) against Tin. The planted fault
``tests/faults/legs_on_outer_track.patch`` puts every leg on the outer r track, which LVS catches.

Results
-------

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
     - 36.9 by 128.8 um (4751 um2)
     -
     -
   * - wiring capacitance, whole core
     - 528 fF
     -
     -
   * - core offset (limit ±0.6 ps)
     - 0.000 ps
     - 0.004 ps
     - 0.000 ps
   * - core gain, stretch (24 to 40 s/s)
     - 0.58 s/s
     - 0.42 s/s
     - 7.4 s/s

The extracted wiring of the main nets is the same for both generators:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - r
     - 81.4
   * - s
     - 70.6
   * - shi
     - 18.1
   * - n2x
     - 17.0
   * - shin
     - 16.8
   * - in1, in2
     - 14.7, 15.2
   * - n1x
     - 15.0

Limitation of the drawn generator
---------------------------------

The offset row is met by symmetry alone. The extracted core does not amplify, because the
generator of 716e877 tolerates only a few femtofarads on shin, s and its inputs. On the schematic
at tt, 5 fF more on shin lowers the gain from 31 to 29 s/s and 10 fF to 13 s/s, 20 fF more on s
lowers it to 15 s/s, and 10 fF more on in1 to 21 s/s. With the extracted devices and no wiring the
core reaches 32.8 s/s, and with a tenth of the drawn wiring 18.5 s/s, so no plausible tightening of
this floorplan restores the gain. The generator needs margin on these nodes before the extracted
core can replace the schematic in ``signoff/ftda.toml``.
