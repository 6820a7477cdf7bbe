Design failures
===============

Each failure met while designing is kept here with its cause and fix. Figures name the run that made
them. All come from the schematic with the kit's typical models unless a corner is named.

Keeper loop ringing with an inverter-pair buffer
------------------------------------------------

The first generator used two CMOS inverters from T to S, as in the source paper. At tt it did not
park: S swung between 0.26 and 0.80 V with a period of about 1.5 ns and y rose twice for one pair
(single-generator transient by hand, tt, 1.2 V). The loop T, buffer, S, B-PMOS has the intrinsic gain
of B-PMOS at T times the gain of both inverters, a few hundred in all, and no pole dominant enough to
hold it. A dominant pole at S would need picofarads, which would make the keeper delay nanoseconds
long.

Fix at the time: the delay buffer became a PMOS source follower from T to S with a weak pull-up. While
S was parked, N1 sat in triode, T was a low impedance and the loop gain stayed below unity (-9 dB at
every code, loop bench at tt), so the loop could not ring. The follower was later replaced (see the
last section), because it put a PMOS threshold between T and S.

Dead-zone S driver
------------------

A second attempt drove S with a pull-down from a low-threshold inverter and a pull-up from a
high-threshold inverter, so that S floats while T is between the two thresholds. The low-threshold
inverter rose too slowly, S overshot to 0.25 V before T came back, the keepers held R up and the
generator did not resolve within 8 ns. The idea was dropped for the follower.

Slow current set by the C-PMOS in triode
----------------------------------------

With R near vdd the C-PMOS runs in triode, so its current grows as R falls and the slow current is
not flat. A frozen slow phase (in1 and in2 high, R swept) showed the slow current flat within a few
percent only below about 0.9 V at 1.2 V. Where the fast phase left R above that level, the gain
between -20 and +20 ps differed by a factor of 2 to 5. Fix: C_R (a 7 x 7 um MIM) was chosen so that
the slow phase starts where the slow current is flat. The remaining bow is what the linearity row
measures.

Trim legs that changed the keeper delay
---------------------------------------

With the leg switch on the vdd side, a leg that is off leaves its C-PMOS without a source, and its
gate capacitance on S changes with the code. The keeper delay went from 330 to 476 ps between codes 0
and 24 (single generator, tt). Fix: the switch sits between the leg and R, so S sees the same load at
every code and R sees only the switch junction.

Trim legs too strong
--------------------

The placeholder legs (0.3/1 um C-PMOS) put 24 times 1.8 uA on R. At mid-code the keepers held R up
and no y edge came in the function bench. Fix: the legs are sized by absolute current, 0.15/5 um,
about 3 % of the slow current at mid-code.

Output of the wrong polarity
----------------------------

The first XOR pulled its output low when S and R differed, so y was high in reset and fell on
resolution (function bench, tt, works = 0). Fix: the pull-down network conducts when S and R agree,
and y is that node through two inverters.

Untrimmed gain across supply and corner
---------------------------------------

Before sizing, and again for the follower design, the gain was found at a frozen slow phase: in1 and in2
high, R held 0.35 V below vdd, trim legs off, and G taken as the ratio of the current that N2 draws
from R with S high (I_f) to the net current with S parked (I_s). These are the first cut's figures
of the follower design (scratch sweep by hand, not a sign-off run):

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.14 V
     - 1.20 V
     - 1.26 V
   * - tt, 27 C
     - 19.8
     - 41.6
     - no slow phase (I_s about 0)
   * - ss, -20 C
     - 5.9
     - 7.0
     - 8.7
   * - ff, 85 C
     - I_s negative
     - I_s negative
     - I_s negative (-12.9 uA)

The slow current is the difference of N2 at the parked S and the keepers. The follower parks S about
one PMOS threshold above T, so N2's overdrive moves with the difference of the two thresholds, while
the keepers' overdrive is vdd less two PMOS thresholds. At ss and -20 C the keepers barely conduct and
G falls to 6. At ff and 85 C they overpower N2 and R is held up, so the generator does not resolve.
A weaker N1 lets T rise with vdd and flattens the supply dependence (4.8, 4.7 and 4.5 s/s at tt from
1.14 to 1.26 V), but then the keepers cannot bring the gain to 32 s/s without a large ratio r, and
ss_cold stays near 5 s/s. No sizing of this topology found here holds 24 to 40 s/s at both extreme
corners. The rows that depend on it stay pending with their figures.

Attempts on gain spread and matching
------------------------------------

These were run by hand on a single generator (frozen slow phase and single-pair transients). The
third led to the committed circuit.

Attempt 1, a weaker N1 (0.3/2 um in1 device): T rises with vdd, so S follows the supply and the frozen
gain became flat against supply (4.8, 4.7 and 4.5 s/s at tt from 1.14 to 1.26 V, 4.8 at ss_cold,
3.5 at ff_hot). Raising it to 32 s/s needs a C-PMOS that is wider than the keepers can usefully be,
because S parks only 0.52 V below vdd and the keeper current hardly grows with width (6.3 s/s at
12 um, 9.2 s/s at 18 um).

Attempt 2, a geometric N2: the S input of N2 is split into a wide branch gated by a detector of S
high, which carries the fast current, and a long narrow branch behind an S-gated switch, which carries
a fixed slow current. G is then the width ratio of two NMOS devices with their gates at vdd. At a
frozen slow phase without legs the gain was 25.7, 26.8 and 29.8 s/s at ss_cold, tt and ff_hot, 26.2
to 27.5 s/s over the supply at tt, and the slow current varied by 3.1 % (sigma) over 20 mismatch
samples against 27.6 % for the committed circuit. Two problems stopped it in transient. The detector
of S high must trip between the parked S and vdd less a PMOS threshold, and at ss_cold the follower
parks S within 0.1 V of that level, so the detector tripped late or not at all. The trim legs, gated
by the parked S, vary about fivefold between ss_cold and ff_hot and either cannot trim at ss_cold or
stop the slow phase at ff_hot. Both point at the same cause, the PMOS threshold that the follower puts
between T and S.

Attempt 3, B-PMOS as a diode on a joined T and S node, with the geometric N2 of attempt 2, its narrow
branch enabled by in2 alone, and the detector of S high made as a mirror of B-PMOS against a weak
sink. S then parks one PMOS gate voltage below vdd at the current of N1, so the C-PMOS, the legs and
the detector carry fixed fractions of an NMOS current, and the keeper delay is N1 discharging S. At a
frozen slow phase without legs the gain was 21.1, 21.2 to 21.6 and 21.5 s/s at ss_cold, tt over the
supply and ff_hot, and the slow current varied by 1.5 % (sigma) over 20 mismatch samples. With legs
at mid-code the frozen gain was 32 to 33 s/s at tt. In transient the gain was right (about 32 s/s
from the ratio of the fast and slow slopes of R at tt) but the keeper delay, about 850 ps because N1
discharges 120 fF of gates on S, is 28 times the 30 ps window, so R must end the fast phase within
about 20 mV of the flip and a change of C_R by 15 % moved the gain from 4 to over 50 s/s. A fourfold
N1 current with a short B-PMOS parked S at 0.29 V at ss_cold, below the threshold that reads S. This
is the most promising direction: it needs a keeper delay near 100 ps, which means S loaded by little
more than the legs, and an N1 current of several hundred microamperes during the slow phase.

Slow benches
------------

The function bench took 7 minutes at tt with a 2 ps step limit. A 20 ps limit gave the same verdict
in 48 s, and the edge benches use 50 ps, which moved the untrimmed gain by 0.2 % against 5 ps
(29.198 against 29.247 s/s, untrimmed bench at tt).

Generator rebuilt around device ratios
--------------------------------------

The follower design ran at tt but not at the corners: in the sign-off run of its commit the untrimmed
gain was 29.2, 4.7 s/s and no output edge at tt, ss_cold and ff_hot, the offset sigma was 17.3 ps, and
two of twenty mismatch samples did not resolve. Its cause is in the failure above on the untrimmed
gain. The generator was rebuilt from attempt 3 with a shorter keeper delay: N1 carries about 200 uA
(1.5/1 um) into a 20/0.13 um B-PMOS, the detector is a quarter mirror of B-PMOS against a 0.15/6 um
sink, and N2's wide branch (1.6/1 um) and narrow branch (0.33/4.5 um) set I_f and the slow current.
The legs and the C-PMOS became 0.15 um wide mirrors of B-PMOS.

At a frozen slow phase (scratch sweep by hand, R 0.35 V below vdd) the gain of this generator is:

.. list-table::
   :header-rows: 1

   * - Corner
     - code 0
     - code 12
   * - tt, 1.14 / 1.20 / 1.26 V
     - 19.4 / 19.6 / 19.8
     - 26.1 / 26.3 / 26.5
   * - ss_cold
     - 19.3
     - 27.0
   * - ff_hot
     - 19.7
     - 26.4

and the slow current varies by 1.4 % (sigma) over 20 mismatch samples at tt. In transient the gain
runs higher than the frozen figure (30.2 s/s at mid-code at tt in the untrimmed bench, with the final 3.4 um legs), because the
legs carry more current while S is still settling. The keeper delay is about 240 ps, still eight times
the 30 ps window, and the slow phase at Tin = 0 still lasts about 3 ns, so C_R (a 10.5 um MIM) is
chosen with little margin and the offset row stays far out.

Code 24 too slow to resolve
---------------------------

With 0.15/2.2 um legs the rebuilt generator met the gain rows at every corner, but at code 24 an input
of 2 ns saturates the slow phase, which then runs from vdd to the flip at the smallest slow current.
The latest output edge came 23.6 ns after the later input at tt and 22.8 ns at ff_hot (sign-off run
of that commit). Fix: the legs and the C-PMOS were lengthened to 3.4 um, which brought it to 18.7 and
18.3 ns (resolve bench by hand at tt and ff_hot). The trim step at the lock point fell to about 1.5 %
and ff_hot now calibrates near code 21.

Generator redesign for offset
-----------------------------

The offset row (sigma of at most 0.6 ps) is missed by the committed generator, which measured 7.29 ps
over 30 samples in the sign-off run of the first cut. The review of the changed generator traced it
to the fast phase, which ends about 240 ps after IN1 because N1 discharges the gates of the 24 legs on
S, and to a slow phase of about 3 ns. Five redesigns were tried on a single generator and on a pair
of crossed generators with their input buffers, in a scratch bench outside the project (schematic,
typical models, hand runs, not a sign-off run). None of the first five was adopted. The sixth,
described after them, replaced the first cut.

Attempt 1 moved the C-PMOS and the legs onto their own node K, a PMOS diode fed by a copy of the N1
stack, and put an inverter pair between S and a switch in series with the wide branch of N2. N1 had
its in1 device (4/1 um) below a 9/1 um R device. The fast phase ended 212 ps after IN1, because the
in1 device first had to discharge the node between the two N1 devices together with the channel of
the R device. With the in1 device above as a short switch and the R device below, it ended after 65
ps, but K settled with a time constant near 300 ps and its diode was too weak, so the legs held R up
and no edge came at code 12.

Attempt 2 biased K statically: an always-on long NMOS (1.7/10 um) feeds the K diode (7/2 um), and the
C-PMOS (2.8/2 um) and the legs (0.42/2 um) mirror it. The delay buffer (8/0.15 um and 0.5/2 um
inverters) drives the gate of a 6 um switch in series with a 24/1 um wide device. N1 is a 4 um in1
switch over a 9/1 um R device and B-PMOS is 8/0.13 um. At tt the fast phase ended 78 ps after IN1 and
the gain at code 12 was about 16.5 s/s. The offset sigma was 1.89 ps over 12 samples. With mismatch
in one device group at a time (16 samples each), the groups gave 0.87 ps for the delay buffer, 0.79
ps for the input buffers, 0.77 ps for the XOR, 0.43 ps for N1, 0.30 ps for the wide branch, 0.16 ps
for B-PMOS, 0.14 ps for the keepers, 0.09 ps for the narrow branch and 0.01 ps for the pull-ups. The
XOR term arose because y rose when R crossed the XOR threshold during the slow phase, before the latch
flipped, so that threshold's mismatch was divided by the slow slope.

Attempt 3 read R through a low-threshold inverter, so that y follows the flip, and added a PMOS from
the buffer's first output back to S. The offset sigma fell to 1.33 ps over 16 samples, with 0.96 ps
from the delay buffer and 0.76 ps from the input buffers. With a static K, however, nothing weakens
the keepers as R falls, and S follows R through the B-PMOS diode with a gain near one, so the latch
took 300 to 600 ps to flip. The slope of the output per 10 ps of input fell from 24 to 15 s/s between
-30 and +30 ps at tt, which fails the linearity row, and the gain at code 12 was 13.4 and 19.7 s/s
at ss_cold and ff_hot.

Attempt 4 made the end point a matched inverter on R (3/1 um NMOS, 6/1 um PMOS at a threshold near
0.6 V) with a narrower wide branch. The slow current at code 12 then changed sign inside the window
and the gain reversed between -10 and +10 ps at tt. It was not tuned further.

What these runs show is that a fast phase near 40 ps needs both a light S and a large N1 current,
while the issue's end point (an R device of at least 9 um² with L of at least 1 um) draws that current
only down to about 0.45 V of R, so the flip sits below the window unless N1 is cascoded, and a
cascoded N1 at 300 uA puts the knee near 1.1 V. The input buffers and the delay buffer, built from
0.13 um devices whose 2 nm of length mismatch is 1.5 % of their current, each take more than the whole
0.6 ps. A design that closes the row needs longer devices in both buffers, a keeper that weakens as R
falls so the flip regenerates, and a fast phase near 40 ps at the same time.

Attempt 5 kept the committed generator and changed only its end point. The threshold shifts of
``make offset-terms`` (below) put 4.1 ps of the committed generator's offset on the XOR devices
that R drives directly (M22 and M26, 0.6 and 1.2 um at 0.13 um), because y rises when R crosses
their threshold during the slow phase. R was read instead through a 1.5/1 um and 3/1 um inverter
followed by a small one. The same target then gave 3.96 ps for the root sum against 5.36 ps, the
function bench worked at all three corners and the untrimmed gain was 28.8 and 33.5 s/s at tt and
ss_cold. At ff_hot code 24 no longer resolved within the window of the untrimmed bench. It was not
adopted, because it moves the gain, fails at code 24 and would need the layout redrawn.

Attempt 6, a delay buffer from IN1 and a matched end point (the sixth generator)
--------------------------------------------------------------------------------

The sixth redesign takes the fast phase off S altogether. Two inverters from IN1 and a NAND with rh
drive shi, the gate of the wide-branch switch, so T_d is a gate delay of about 72 ps at tt that no
node load of the latch enters. The slow phase ends where a matched CMOS inverter on R (a 4 x 1/3 um
NMOS against a 4 x 3/0.25 um PMOS, threshold near 0.65 V at tt) switches, and its output raises shi
again, so the wide branch ends the slow phase regeneratively and the XOR reads a fast edge. The
keepers moved to their own node K, a PMOS diode on a static reference. These steps led there, each
run by hand in the scratch bench (schematic, tt, single generator unless said):

- A buffer from S, as the review proposed, was too slow. S only falls from 1.2 V to its parked level
  near 0.5 V, so the first inverter saw a small swing and T_d was 150 to 220 ps.
- With the wide device (gate at vdd) above its switches, R rose by 155 to 220 mV when in2 rose,
  because the channel charge of the wide device came from R. The in2 switch now sits next to R.
- K without a capacitor fell by 47 mV during the fast phase and recovered over nanoseconds, because
  the keepers in triode couple R into K through half their channel. A 12 x 12 um MOS capacitor holds
  it. K then settles slowly after power-up (K was 0.91 V against 0.63 V 10 ns after a 20 ns supply
  ramp), so every bench except the power-up of the function bench starts from the settled operating
  point.
- A PMOS-input end point put its threshold inside the window, and an NMOS-input one at 0.54 V
  coupled R into its own output (to -0.27 V), which recovered differently for each input interval.
  The lower threshold and the wider window fixed the linearity at ff_hot (0.65 V at tt).
- With the narrow branch on the node of the wide branch, that node recovered for about 500 ps after
  the fast phase and R rose by 7 mV, so the slow phase started late by a varying amount. The narrow
  branch now has its own in2 switch. At 2/0.13 um that switch set 1.37 ps of offset (12 samples),
  at 4/0.25 um 0.33 ps.
- The wide device at L = 1 um and the narrow one at L = 10 um give 25.5, 30.7 and 36.9 s/s at
  ss_cold, tt and ff_hot (single generator, mid-code). A wide device at L = 2 um brought them closer
  but stored enough charge in the branch to bend the transfer at every corner.

The offset by device group, with mismatch in one group at a time (scratch bench, tt, 12 samples a
group, so each figure is good to about 20 %):

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma (ps)
   * - keepers (reference, diode, C-PMOS, legs)
     - 0.42
   * - input buffers
     - 0.38
   * - delay buffer
     - 0.37
   * - narrow branch
     - 0.33
   * - end point
     - 0.32
   * - wide branch
     - 0.21
   * - XOR, N1, B-PMOS, pull-ups
     - below 0.11 each

``make offset-terms`` on the rebuilt generator (schematic, tt, mid-code, threshold shifts only, each
group the root sum of its devices and doubled in power for generator B) gives:

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma (ps)
     - Largest device, per sigma (ps)
   * - input buffers
     - 0.42
     - first-stage NMOS, 0.10 per unit
   * - end point
     - 0.34
     - MEP, -0.11 per unit
   * - delay buffer
     - 0.28
     - MD1N, 0.09 per unit
   * - narrow branch
     - 0.27
     - MNS -0.17, MNN -0.09
   * - keepers (reference and diode)
     - 0.19
     - MK -0.12
   * - wide branch
     - 0.15
     - MWS -0.10
   * - in2 switch of the wide branch
     - 0.14
     - MW -0.10
   * - legs that are on
     - 0.14
     - 0.03 per leg
   * - C-PMOS, XOR and output pair
     - 0.09 and 0.08
     -
   * - N1, B-PMOS, pull-ups, legs that are off
     - below 0.02 each
     -
   * - root sum
     - 0.75
     -

The root sum of the group figures from the mismatch runs above is 0.84 ps. The offset row measured 1.09 ps over its 30 samples on the schematic
(``signoff sim signoff/ftda.toml offset --corner tt``), 0.86 ps at code 0 and 1.97 ps at code 24,
against 7.30 ps for the first cut. On the drawn and extracted core the CI runs of commits 5428827 and 1feb83a
measured 1.36 ps (1.03 and 2.69 ps at codes 0 and 24). The slow phase is still about 4 ns at tt, so
the keepers and the narrow branch enter with T_s0/G. The row stays pending with this figure, and
gain_trimmed_mismatch with it: one of its 20 samples (39.21 s/s) lies outside ±12 %.

Threshold shifts of the first cut
---------------------------------

``make offset-terms`` shifted the threshold of each device of generator A and of its two input
buffers by its own sigma (the kit's 3.9 mV um for NMOS and 2.2 mV um for PMOS over the root of its
area) and measures the offset at tt and mid-code. Each group's figure is the root sum of squares of
its devices, doubled in power for generator B. It covers the threshold only, not the kit's current
factor, width and length terms, so its root sum is below the 7.29 ps of the mismatch row. The run on
the schematic of this commit gave:

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma (ps)
     - Largest device, per sigma (ps)
   * - XOR and output pair
     - 4.07
     - M22 +2.63, M26 -1.14
   * - detector of S high
     - 2.85
     - M9 +1.84, M12 +0.68
   * - N2 wide branch
     - 1.41
     - M6 -1.00
   * - N1
     - 1.20
     - M1 +0.69, M2 +0.50
   * - B-PMOS
     - 0.48
     - M13 -0.34
   * - input buffers
     - 0.45
     - M2 of the in1 buffer +0.26
   * - N2 narrow branch, in2 device
     - 0.24 each
     - M7 -0.17, M5 -0.17
   * - legs, C-PMOS, pull-ups
     - below 0.1 each
     -
   * - root sum
     - 5.36
     -

Generator gain lost to the drawn wiring
---------------------------------------

The first cut's drawn core passed DRC and LVS, but on its extracted netlist the gain per generator
was 0.58 s/s at tt (core bench), against 32.8 s/s for the same netlist with the wiring removed. The
extraction added 81 fF on R, 71 fF on S and 15 to 18 fF on the detector nodes, N2's foot and the
inputs. The longer fast phase, which the load on S and on the detector's weak node drew out, took R
past the XOR threshold before the slow phase began, so the output followed the fast phase and not
the input interval. The rebuilt generator has no timing node of the latch on S, and its schematic
carries 60 fF of estimated wire on R. Its drawing extracts 66 fF of wire on R, 18 fF on S and 63 fF
on K, and the models configuration now runs every bench that holds gouge_ftda on the extracted core.

Crossings
---------

``make crossings`` ran the short benches once at sf, fs, ss_cold with MIM bcs, ff_hot at 1.14 V and ff
with MIM wcs (schematic, no mismatch). Three crossings miss a row, and none was mended in this
commit, so each stands in the pending list.

At ss_cold with the MIM capacitors at their best case (0.9 of nominal), the untrimmed gain is 8.4
s/s and the trim search rails at code 24 with 10.0 s/s. The fast phase of about 240 ps, at the fast
slope raised by the smaller C_R, takes R past the XOR threshold before the slow phase starts, the same
failure as with the drawn wiring. It shows how little margin the long fast phase leaves on C_R.

At ff_hot with 1.14 V and at ff with MIM wcs, the latest edge at code 24 with a 2 ns lead is 20.4 and
21.0 ns against the 20 ns row. The slow phase then runs from vdd at the smallest slow current, and the
larger C_R of MIM wcs or the lower supply lengthens it. The shorter slow phase that the offset needs
is also the fix here.

Attempt 7, a slow window of 40 ps (adopted, review H1 and H2)
-------------------------------------------------------------

The generator of this section shortens the slow window from about 165 ps to about 40 ps at tt
(schematic), so that the narrow branch and the keepers enter the offset with a quarter of their old
multiplier and the offset no longer grows with the code. The MIM on R shrinks from 8 x 8 to 3.5 x 3.5
um and the end point's NMOS to a third of its gate area, the wide branch carries about 2 mA instead
of 0.83 mA, the wide switch MWS sits next to R, and the narrow branch has the length of the wide
device. These steps failed on the way. Each was run by hand on one generator with its input buffers
and trim bank (schematic, tt unless a corner is named), then on the sign-off benches with
``--schematic``.

A long narrow device in a short slow phase. Scaled to 5.3/10 um, the narrow device stayed in triode
through the slow phase, so the half of its channel on the drain side (about 365 fF) hung on R behind
the narrow switch. When in2 rose, the narrow branch drew 1.5 mA from R at first and still 200 uA
after 250 ps, so the slow phase started late and bent. The narrow branch is now four 1/1.5 um units,
two in series by two in parallel.

Recovery of the end point's output. The end point's NMOS (four 1/3 um units) is in triode while R is
high, so half of its channel (about 80 fF) couples R into rl. R now falls 0.5 V in 60 ps, which drove
rl to -0.38 V, and rl took about 400 ps to recover through the same device. The charge it returned
held R flat for that time. The NMOS is now four 1.5/0.7 um units, a third of the gate charge at twice
the W/L, and the threshold stays near 0.63 V.

The node between the switches recharging from R. With the in2 switch next to R, the node between the
two switches (about 45 um of junction) rose from 0.45 V towards R through the in2 switch in weak
inversion for about 300 ps after shi fell, which again held R at the start of the slow phase. The wide
switch MWS now sits next to R and the in2 switch MW below it, so R leaves the branch as soon as shi
falls. This costs fast phase: in reset that node sits near 1.06 V, and current leaves R only after MW
has pulled it down, 20 to 25 ps after b2 crosses half supply.

A wide in2 switch at ff_hot. With MW at 32 um the linearity over 20 ps after trim was 2.14 % at
ff_hot (codes 8 and 9), where T_d is 58 ps. The wider switch held the node above it up longer, so at
+20 ps the wide current was still rising when shi fell, and the slope of one generator's output fell
from 40 to 33 s/s between +10 and +20 ps and to 15 s/s above. Back at 14 um the row read 1.97 %, with
a 5 x 5 um MIM on R for a wider window at ff_hot 0.76 %, and with the adopted 3.5 x 3.5 um MIM 1.21
%. The MIM also raises the untrimmed gain at code 0 and leaves code 24 unchanged (the 5 x 5 um one
by 11 % at tt and 15 % at ff_hot), so the trim step shrinks and the legs were widened from 0.85 to 1
um to restore it. The cause of this shift was not traced.

Switches that set I_f. The wide device cannot saturate with its gate at vdd: at L of 1 um or more it
needs about 0.7 V of drain voltage (current against drain voltage at tt), and R is 0.8 to 0.95 V when
the fast phase ends, so the wide branch is a triode stack. With 20 and 32 um switches the wide device
sat at 0.3 V, the top switch saturated, the switches set I_f and its corner dependence, and the
untrimmed gain was 25.0, 29.1 and 35.4 s/s at ss_cold, tt and ff_hot. With 100 um switches and the
narrow branch at the wide device's length, the frozen gain was flat within 2 % over the corners, but
so wide an in2 switch fails the linearity above. The untrimmed gain of the adopted generator moves by
-11 and +20 % at ss_cold and ff_hot. Part of it is the fast phase of review H3: at ff_hot the wide
current has had the least time to settle when shi falls.

The adopted generator measures as follows on the schematic. W, T_s0 and C_R/I_f come from one
generator by hand at mid-code, T_s0 from the fall of shi to R crossing the end point's threshold (0.63,
0.57 and 0.71 V at tt, ss_cold and ff_hot), the gains from the untrimmed bench and the linearity
after trim from the linearity bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - T_d (ps)
     - T_s0 (ns)
     - W (ps)
     - C_R/I_f (ps/mV)
     - G at codes 0, 12, 24 (s/s)
     - Linearity over ±20 and ±30 ps (%)
   * - tt
     - 72
     - 1.30
     - 43
     - 0.171
     - 22.5, 29.9, 41.9
     - 0.21, 0.94
   * - ss_cold
     - 98
     - 1.30
     - 48
     - 0.182
     - 19.7, 26.5, 38.7
     - 0.04, 0.41
   * - ff_hot
     - 57
     - 1.22
     - 34
     - 0.161
     - 25.5, 35.9, 50.0
     - 1.21, 3.43

C_R/I_f lies below the 0.2 to 0.25 ps/mV of the plan because the effective fast phase is shorter than
T_d. The untrimmed bench puts the trim step at the lock point at 2.7, 3.3 and 2.6 % at tt, ss_cold
and ff_hot, because the legs carry a fixed current while I_f follows the corner.

The offset by device group under the kit's whole mismatch (``benches/offset_groups.tcl`` on the
schematic, tt, code 12, 16 samples a group) is below, measured on commit 3ec0635, which differs from
the adopted generator only by a 5 x 5 um MIM and 1.08 um legs. Each group of the generator's own devices stays
within 0.25 ps, and their root sum is 0.32 ps. The input and delay buffers, which this change left
alone, carry the rest. Against the previous generator, measured the same way, the input buffers are
unchanged (0.518 ps) and the delay buffer is down from 0.385 ps.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma (ps)
   * - input buffers
     - 0.514
   * - delay buffer
     - 0.336
   * - wide branch
     - 0.203
   * - narrow branch
     - 0.191
   * - end point
     - 0.106
   * - keepers (reference, diode, C-PMOS, legs)
     - 0.094
   * - XOR and output pair
     - 0.069
   * - MIM, N1 and B-PMOS, pull-up
     - below 0.02 each
   * - root sum
     - 0.692

The offset row measured 0.62 ps over 30 samples on the same commit (``signoff sim signoff/ftda.toml
offset --corner tt --schematic``), and 0.63 and 0.68 ps at codes 0 and 24, against 1.09, 0.86 and
1.97 ps for the previous generator. It stays pending for the two buffers.

Feedback keepers (review V1)
----------------------------

In the adopted generator the keepers mirror a static reference on K, and S, N1 and B-PMOS barely act
on the output: switching off the in1 device of N1 moves a generator's output at +20 ps by about 7
ps. Three attempts were made at keepers whose current follows N1, as in the source paper. Keeper
attempt 1 is attempt 1 of the redesign for offset above. The other two ran in a scratch bench (one
generator with its input buffers and trim bank, schematic, hand runs at tt unless a corner is named,
not a sign-off run), on which today's generator gives 25.2, 34.5 and 55.4 s/s at codes 0, 12 and 24
and 0.77 % linearity over ±20 ps before trim. Measured first, at a frozen slow phase at tt and code 12:
N1 carries 59 uA at R = 0.88 V and 24 uA at the end point, the legs 9.0 uA and the C-PMOS 3.2 uA, and
the slow current (25.3 uA) is flat within 1 % from 0.96 to 0.72 V.

Keeper attempt 2 fed the K diode from a copy of the N1 stack (a 0.3/0.13 um in1 switch over a 0.3/3
um R device, about a tenth of the N1 current) through a 1/0.5 um cascode with its gate at vdd, with a
0.2/10 um static floor and no MOS capacitor on K, so that K could follow N1. Frozen, K was 0.617 V at
R = 0.88 V and the slow current rose from 23.3 to 27.0 uA as R fell from 0.96 to 0.72 V. In the
transient K idled at 0.732 V on the floor, the fast phase pulled it to 0.70 V, and at the end of the
slow phase it was still 0.672 V, because the gates of the legs and the C-PMOS (about 33 um²) set a
time constant of several nanoseconds. The gain was 24.3, 30.4 and 47.9 s/s at codes 0, 12 and 24 and
the linearity 1.23 % over ±20 ps and 2.12 % over ±30 ps, and N1 moved the output by 3 ps, so it
repeats attempt 1. A K that follows N1 needs far more diode current for the same gate area, or
shorter legs.

Keeper attempt 3 gave the C-PMOS and the legs their gate from S, so that they mirror B-PMOS and so the
N1 current, and removed the reference, diode and capacitor of K. B-PMOS was widened from 4 to 6 um so
that S parks near the old level of K. N1 then sets the timing: switching its in1 device off moves
the output at +20 ps by -355 ps, and B-PMOS at -10 and +10 % moves it by +29 and -25 ps. The gain at
codes 0, 12 and 24 was 24.9, 32.0 and 45.0 s/s at tt, 21.2, 27.6 and 39.0 s/s at ss_cold and 28.8,
36.4 and 50.6 s/s at ff_hot, code 24 resolved within 11.1 to 14.4 ns, y rose once a pair and the loop
broken at S had 69 to 71 degrees of margin. Linearity failed: 1.71, 2.13 and 2.51 % over ±20 ps and
2.91, 2.95 and 4.03 % over ±30 ps at tt, ss_cold and ff_hot. S now carries the keeper gates and
takes 1.5 to 2 ns to settle from vdd each cycle, and the frozen slow current has a minimum near R =
0.96 V (24.2, 25.6 and 27.3 uA at 0.96, 0.88 and 0.80 V), so the slope grows with Tin. It would need
a keeper current that is flat over the starting levels of the slow phase and falls only below them,
for example from an N1 whose current is set by a device with its gate at vdd, and S held near its
parked level between pairs at the cost of static current. None of the three was adopted, and the
item stays open with attempt 3 as its best figure.

Keeper attempt 4 ran by hand on the generator of commit 4c2eedb (slow window of about 40 ps, one
generator with its input buffers and trim bank, schematic, not a sign-off run). N1 got a device with
its gate at vdd (0.8/2 um) below its R device to set its current, B-PMOS became 4/0.5 um, and the
C-PMOS (1.05/0.5 um) took its gate from S, so that it mirrors about a quarter of the N1 current. The
legs stayed on the static K. At code 12 the gain was 28.7, 25.9 and 34.6 s/s at tt, ss_cold and
ff_hot, the linearity of one generator over ±20 ps before trim 1.15, 0.82 and 1.39 % (1.43, 1.22 and
1.60 % with static keepers), and the window 33, 35 and 26 ps. Switching off the in1 device of N1
moved the output at +20 ps by 95 ps, 8 % of the span over ±20 ps, so N1 did act on the timing. The
shift was only 0.5 ps at -20 ps, though, and grew with the length of the slow phase: S falls from vdd
after IN1 and settles about 0.7 ns later, so the C-PMOS current rises through the slow phase instead
of staying flat and falling near the end point. The window at ff_hot fell below 27 ps, and power and
the group budget were not measured. It was not adopted. A keeper current that is flat at the start of
the slow phase needs S held near its parked level between pairs, which costs static N1 current in
both generators. The static keepers stay, and N1 is cut to about 18 uA (0.6/0.13 um in1 device,
0.3/1 um R device, 1.5/0.13 um B-PMOS), which parks S at 0.48 V at ss_cold against the 0.38 V
threshold of the XOR input.

Timed model: a cancelled edge that still fired
----------------------------------------------

The first ftda_model scheduled each y edge in a forked thread that compared its own call number with
the latest one, so that an input falling before the edge cancelled it. In Icarus 13 the forked thread
read the automatic variables of the newest call, so a cancelled edge could still rise. The model now
keeps the due time of the edge at module level, and the thread fires only while that time is still
its own. tests/test_model.tcl fails if the old scheme is put back.

Timed model: the clipping window referred to the later edge
-----------------------------------------------------------

The model first clipped y between fixed delays after the later of its two input edges. A sweep of the
extracted generator at code 12 showed that outside the linear range y follows IN2 alone. With IN2
ahead by 0.5 ns or more, y comes at IN2 plus the delay of the fast phase (1.05 ns at tt) whatever IN1
does, and at ff_hot with IN2 1 ns ahead y came 134 ps before IN1. A window after the later edge
would then need a negative least delay. The window is now referred to IN2: y lies between IN2 plus
the fast-phase delay (measured with IN2 1 ns ahead) and IN2 plus the slow-phase delay (measured with
IN1 1 ns ahead), and an IN2 edge that comes alone schedules y at the early end. The model is still
263 ps early at Tin = -200 ps at tt, where the circuit leaves the linear law and the window has not
yet taken over.

Trimmed bench one code above the calibration
--------------------------------------------

The trimmed bench's search ended at codes 13 and 14 at tt and 20 and 21 at ss_cold, while the
calibrate bench, with gouge_trim in the loop, dithered between 12 and 13 and between 19 and 20. With
the calibrate bench's own netlist at a fixed code 13, hand runs (extracted core, tt, first pair after
the operating point) gave y_b 34 ps after y_a with the d_cosim instance in the deck and 43 ps without
it, and so grant_b in the first case and grant_a in the second. The trim lines, the node K, the reset
release, the kit buffers on the trim lines and a tenfold smaller step limit were each ruled out one at
a time. The cause is ngspice's truncation tolerance: a deck that holds XSPICE code models runs at
trtol=1, every other deck at the default of 7, and the looser tolerance timed generator A about 10 ps
early in a 7 ns delay, which is one trim step in the calibration arrangement. With trtol=1 the deck
without d_cosim gave 34 ps as well, in about the same CPU time. Every bench of both configurations
now runs with trtol=1.

That left ss_cold, where the calibrate bench dithers between 20 and 21 and the trimmed bench ends
at 19 and 20, both at trtol=1 and with steps of up to 1 ns. The calibrate deck of the CI run of
a44400f at ss_cold, changed by hand to 300 ns cycles (the pairs and cal_clk every 300 ns instead of
100 ns, all else alike), walked 12 to 20 and dithered between 19 and 20, locking at cycle 12. So the
difference is the settling of K after each code step: within the 100 ns cycle at ss_cold it has not
settled, and the decision at the marginal code follows the code before it. The trimmed bench starts
each transient from the settled operating point at its code. A deck by hand at codes 20 and 21
(ss_cold, the trimmed bench's netlist, pairs at -20 and +20 ps) gave 32.17 and 33.16 s/s, so the
part as the logic leaves it at ss_cold stays inside the 30.72 to 33.28 s/s of gain_trimmed, with
less margin than the trimmed bench shows. Not fixed then: a faster K, or a search in the trimmed bench
that steps the code in cycles as the logic does, would make the two agree. The switch of K (Gain that
followed the pairs before, below) leaves K where it was after a code step as well, because the step
comes while K is cut from its diode, and since then both benches end at the same codes at every
corner.

Attempt 8, input and delay buffers at 0.3 um (not adopted)
-----------------------------------------------------------

The rising-edge devices of the input buffer (M2, M3) and of the delay buffer (MD1N, MD2P, MGN, MGR)
were lengthened from 0.13 to 0.3 um, so that the kit's 2 nm of length mismatch per instance is 0.7 %
of their current. At the old widths this nearly doubled the input buffer's delay (pad to b2 from 63
to 106 ps at tt) and b2's rise time (34 to 66 ps), and the input buffers' offset did not fall. Delay
spreads of single buffers under the whole mismatch of the input buffers (scratch bench, schematic,
tt, 12 to 16 samples) gave 0.36 to 0.47 ps for two-stage buffers from 4 x 1.5/0.3 to 4 x 4/0.3 um in
the first stage, 0.54 ps for a four-stage buffer and no change with eight units in place of four.
Separate runs put 0.40 ps on the first stage and 0.21 ps on the second. The first stage sees its
input through the 2 kOhm of the pad: its threshold mismatch falls with the root of its gate area
while the input's time constant grows with that area, so its delay spread has a floor near 0.25 to
0.3 ps for a 30 ps source edge, whatever the length. The second stage is limited by its own long
delay. The input buffers stay above their 0.25 ps share at every size tried. The delay buffer meets its
share, but its delay T_d grew from 72 to 113 ps at tt, and the seventh generator's window is set for
72 ps: with the 0.3 um buffers the linearity bench at tt railed at code 24 with 30.2 s/s (schematic,
hand merge of both changes). Both buffers therefore stay at 0.13 um, with the seventh generator's
figures (0.514 and 0.336 ps in the group run of attempt 7). The runs on the sixth generator gave:

.. list-table:: Offset by device group, ``tclsh benches/offset_groups.tcl -view schematic -groups
   input_buffers,delay_buffer -samples 16`` (tt, code 12, seeds 1 to 16)
   :header-rows: 1

   * - Group
     - 0.13 um (ps)
     - 0.3 um (ps)
   * - input buffers
     - 0.518
     - 0.537
   * - delay buffer
     - 0.385
     - 0.229

With the longer devices the function bench failed at tt (works = 0): while the supply ramped, the
small reset devices let b1, b2, d1 and dn sit between the rails, and y_a and y_b rose once near 13 ns,
outside every pair window. M4, MD1P and MD2N at 6/0.13 um and M1 at 2/0.13 um held those nodes, and
the bench worked at tt, ss_cold and ff_hot.

Attempt 9, a longer first stage in the delay buffer and wider input buffers
---------------------------------------------------------------------------

On the seventh generator the input buffers (0.514 ps) and the delay buffer (0.336 ps) were the two
groups above their 0.25 ps share (group run of attempt 7). Candidates were run with ``tclsh
benches/offset_groups.tcl -view schematic -groups input_buffers,delay_buffer -samples 16`` (tt, code
12), T_d from the fastphase deck, and the linearity and function benches at the three corners on the
schematic:

.. list-table::
   :header-rows: 1

   * - Candidate
     - Input buffers (ps)
     - Delay buffer (ps)
     - T_d at tt (ps)
   * - seventh generator as in attempt 7
     - 0.514
     - 0.336
     - 70.6
   * - input buffers at twice the width, MD1N 4 x 2/0.2 um
     - 0.524
     - 0.176
     - 60.5
   * - input buffers in eight units at the old widths, MD1N 4 x 1.5/0.25 um
     - 0.557
     - 0.197
     - 67.3
   * - old input buffers, MD1N 4 x 1.5/0.25 um (adopted)
     - 0.515
     - 0.196
     - 67.3
   * - input buffers' first stage at half width
     - 0.727
     -
     -

Sixteen samples give a sigma to about 18 %, so the first three input-buffer figures cannot be told
apart, while the narrower first stage is clearly worse. The first stage sits at its best area: a wider
one slows the input behind the 2 kOhm of the pad about as fast as its threshold mismatch falls. The
delay buffer's first NMOS at 4 x 1.5/0.25 um halves its group's share at about the old T_d, and a 2 um
wide device at 0.2 or 0.25 um shortened T_d to 60.5 and 62.9 ps. With the adopted change the
linearity bench flipped at every corner (0.36, 0.57 and 0.59 % over ±20 ps at tt, ss_cold and
ff_hot) and the function bench worked at every corner.

Gain of the extracted core
--------------------------

The seventh generator, sized on the schematic, gained 27.3, 24.0 and 33.1 s/s untrimmed on the
extracted core at tt, ss_cold and ff_hot (the untrimmed bench of an aborted sign-off run), about 9 %
less than on the schematic, and ss_cold fell below the row's 24 s/s. The drawing puts about 91 fF of
wire on R against the schematic's estimate of 60 fF. The wide current device was widened from 4 x 7.5
to 4 x 9.5/1.5 um (4 x 9 um gave 30.0, 25.8 and 35.9 s/s), and the extracted core now reads 30.56,
26.08 and 36.47 s/s (``signoff sim signoff/ftda.toml untrimmed --corner tt,ss_cold,ff_hot``).

Settling of the fast phase (review H3)
--------------------------------------


The fastphase bench prints how long before its turn-off at Tin = +30 ps the wide branch's current has
settled within 1 % (settle_margin_ps). The extracted core has no device currents, so the foot of MWF
(nw) stands for the current. With in2 200 ps ahead the current rises, peaks and then falls with R.
On the sixth generator its final value was first taken as a line fitted 100 to 140 ps after b2, and
the figure moved with the fit window (76 to 93 ps at tt for windows from 90-130 to 120-180 ps). On the
seventh generator, whose fast phase takes R down by 0.5 V in 60 ps, nw is never flat there and the
fit failed, which voided the gain rows while the measure sat in the untrimmed bench. The settling is
now the time at which nw first comes within 1 % of its peak, and the measure has its own bench, which
carries no row. The extracted core is flat, so generator A's nets are xfog_a_nw and
xfog_a_shi there and xfog_a.nw and xfog_a.shi in the schematic. The deck ties both names to ground
through 1 TOhm and reads their sum. Note also that ngspice's echo does not expand $&const.NAME, so
a value kept across transients is held in a control variable.

.. list-table:: Fast phase of generator A at mid-code, sixth generator, settling from the fitted line (schematic unless named)
   :header-rows: 1

   * - Buffers, corner
     - T_d (ps)
     - b2 rise (ps)
     - shi fall (ps)
     - settling (ps)
     - margin (ps)
   * - 0.13 um, tt
     - 71.4
     - 33.8
     - 18.6
     - 48.5
     - -14.0
   * - 0.13 um, ss_cold
     - 96.1
     - 39.1
     - 22.7
     - 51.6
     - 6.6
   * - 0.13 um, ff_hot
     - 56.3
     - 29.7
     - 17.5
     - 63.2
     - -43.1
   * - 0.13 um, tt, extracted
     - 72.0
     - 36.2
     - 20.8
     - 52.1
     - -15.9
   * - 0.3 um, tt
     - 113.2
     - 66.6
     - 31.5
     - 84.4
     - -3.6
   * - 0.3 um, ss_cold
     - 131.1
     - 66.1
     - 31.3
     - 84.2
     - 13.8
   * - 0.3 um, ff_hot
     - 103.6
     - 68.6
     - 34.8
     - 90.5
     - -18.7

Rise and fall times are 10 to 90 %. The 0.13 um rows come from hand runs of the deck's fast-phase
part on the schematic of commit 9f9471c (the full deck reads within about 2 ps of them), the extracted
row from ``signoff sim`` on the drawn core of that commit, and the 0.3 um rows from ``signoff sim
signoff/ftda.toml untrimmed --corner CORNER --schematic`` on the bench of that time. The wide branch takes 48 to 63 ps after a 30 to 39 ps b2 edge and 84 to 91 ps
after a 66 to 69 ps edge, so even the old buffers needed about 100 ps of T_d at tt, and ff_hot, where
T_d is shortest and the settled current falls fastest with R, is the worst corner. A margin of 10 ps
at ff_hot needs about 29 ps more T_d there, about 145 ps at tt, which the window and the swing of R
cannot hold. On the seventh generator at tt (``signoff sim signoff/ftda.toml fastphase --corner tt
--schematic``) T_d is 70.5 ps, b2 rises in 40.5 ps, shi falls in 30.7 ps, and the current comes
within 1 % of its peak 81.9 ps after b2, so the margin is -50.2 ps. The item stays open
(fast_phase_settling in the pending list), because a T_d of about 120 ps would leave the generator no
slow window.

CI time of the seventh generator
--------------------------------

A sign-off run of the models configuration in the working tree, beside other simulations, took 40
minutes of wall time and 216 CPU minutes (commit 6ab73be's circuit). The three calibrate runs took
more than 8 CPU minutes each and started last, and the function and resolve benches took about 5.5
minutes a corner. The calibrate deck now stops 1 ns after locked rises (ngspice's stop when, then
resume), which took the run at tt from 24 cycles to 7 and from more than 8 to about 3 minutes with
the same codes and lock cycle. The function deck allows steps of up to 200 ps between its pairs, and
the resolve, untrimmed, offset, trimmed and linearity decks start their pairs 4 or 5 ns after the
operating point instead of 30 ns, because with the supply held at vdd the operating point is the
idle state.

CI time after the calibrate stop (issue 12)
-------------------------------------------

The clean-clone CI run of a5d5f37 still took 34 min 44 s and 204 CPU minutes against 30 minutes and
150 CPU minutes. Measured before changing anything (``signoff sim`` of each bench at tt, and a whole
run of the models configuration with each run's time read off its files):

- The offset bench was the largest term: 30 samples of nine transients each (codes 12, 0 and 24 at
  -10, 0 and +10 ps), 68 CPU minutes at tt alone. The row reads mid-code only.
- Every transient stepped at most 50 ps through its idle head and tail; one offset transient at tt had
  more than half of its 609 time points there.
- Before every transient the operating point took about 320 iterations: ngspice's direct iteration
  did not converge on the core and fell back to gmin stepping. A transient took about 1300.
- The model bench ran its 26 transients one after another, about 4 minutes a corner, and its planted
  fault runs it again at every corner; the faults check waited on it for about 9 minutes.

Fixes, each checked against the figures before it:

- Steps of up to 1 ns where nothing moves (tran's fourth argument) in every edge bench. Three offset
  samples at tt moved by under 0.002 ps; a whole run moved no figure by more than 0.1 % of itself.
- The offset bench runs mid-code only. Codes 0 and 24 moved to ``make calibrated-mismatch``, outside
  CI, with the 30 samples of the row.
- The untrimmed bench runs the pairs at -20 and +20 ps only; the pair at 0 ps fed no figure.
- benches/idle_nodeset.sp gives the operating point a starting guess, the idle state of the extracted
  core at tt. The operating point then takes about 20 iterations, and the trimmed deck at tt gave the
  same edges in 102 s of CPU time instead of 140 s. The function bench, which starts from a supply of
  0 V, still takes gmin stepping once.
- The model bench writes one deck a code into its own folder and runs them side by side: 34 s of wall
  time at tt instead of about 4 minutes, with the same figures.

A whole run of the models configuration with the first three fixes took 144.5 CPU minutes and 27 min
20 s (its faults check alone 540 s, waiting on the model bench). With all of them the clean-clone CI
run of a44400f took 18 min 48 s and 114.5 CPU minutes, its figures within 0.1 % of the run before
them, and the core gain of ftda_core within 0.2 %; the README has each bench's time.

The first cut of the nodesets held two nodes a line and wrote the rails as {vdd}. On the extracted
core that ran, but ``make offset-groups -view schematic`` stopped: on the schematic core the nodes do
not exist, and ngspice failed with a nodeset syntax error on a missing node whose value was {vdd},
alone on its line or not. The file now holds one node a line in plain numbers, which a schematic run
ignores with a warning each (``signoff sim signoff/ftda.toml offset --corner tt --samples 2
--schematic``).

Group runs on the extracted core
--------------------------------

``benches/offset_groups.tcl`` finds each drawn device's group by its type, length, gate and channel
nets in the extracted netlist. The inner nodes of the series stacks of the seventh generator (the
narrow branch and the keepers' reference) carry no label in the drawing, so Magic names them by
position, and the first extracted run stopped on a device that matched no schematic device. An
unlabelled net now matches a net of the schematic device that the drawing does not name either, so
that the wide device, whose foot nw is labelled, is never taken for a unit of the narrow branch.

Gain that followed the pairs before (model gain at 10 MHz)
----------------------------------------------------------

With its circuit side on pairs every 100 ns and the inputs high for 50 ns of each cycle, the model
bench missed model_gain at ff_hot: 49.47 s/s for the circuit at code 24 against 51.13 s/s for the
model, whose table came from isolated pairs, an error of 3.35 % (model bench at commit 2e8beda,
extracted core). The bench had judged and characterised the circuit on isolated pairs only, each
from the idle operating point, where the two agree within 0.3 %.

Measured first, by hand on the extracted netlist of commit 153696b (trains of four pairs, ff_hot,
code 24): K steps down by about 23 mV as R falls at each pair and up by about 25 mV as R comes back
after the inputs fall. The C-PMOS and the legs that are on leave triode and enter it again as R
moves near vdd, which moves their channel charge onto K, and the drawing adds 14 fF of wire between
R and K. The diode restores K with a time constant near 30 ns, so it delivers charge during the high
time that the rise of R then leaves on K. One nanosecond before a pair K read 0.7684 V from the
idle state and 0.7701, 0.7743 and 0.7843 V with the inputs high for 20, 50 and 80 ns, and the gain
fell from 51.26 to 46.85 s/s.

The fix had to make the charge that R's swing takes from K come back before the diode acts on K.
Every attempt below ran by hand on trains of four pairs (+20, -20, +20 and -20 ps, the gain from the
last two), not in a sign-off run:

- A PMOS switch between the diode and K, gated by in2, on the extracted netlist of 153696b. At
  ff_hot and code 24 the gain was 52.14, 52.05 and 51.70 s/s for inputs high 20, 50 and 80 ns
  against 52.23 s/s for pairs 1 us apart. The switch closed as in2 fell, while R still took about
  4 ns to return, so the diode still acted during R's rise (K 2.2 mV high after 80 ns high).
- The same switch closed 6 ns after the inputs fell, from an ideal gate source: K stayed within
  0.2 mV of its idle level. What was left, up to 1 % between pairs 100 ns and 1 us apart at
  ss_cold, came from the wide branch's node nx, which recharges towards vdd less a threshold by
  subthreshold conduction through MWS between pairs (at ss_cold 0.77 V after 50 ns, 0.84 V after
  1 us and 1.00 V at the operating point).
- A PMOS from vdd to nx on in2, which holds nx at vdd while in2 is low, removed that too (spread
  below 0.5 % at every corner), but on the drawn core it cut the untrimmed gain to 24.63 s/s at
  ss_cold against 25.75 s/s without it, 0.6 s/s above the lower limit of gain_untrimmed, while at
  ff_hot it gave 36.15 s/s against 36.43 s/s before the change, so it also widened the spread of
  the untrimmed gain across the corners. Not adopted.
- The drawn switch with its timing: a PMOS switch gated through an inverter from q, a node that
  in2 pulls down and a weak PMOS pulls up. The first sizes closed the switch 17 to 19 ns after the
  inputs fell because of the wire on q. With the delay at about 11 ns, K still crept up by about
  0.1 mV a pair at ss_cold: there K sits at 0.52 V, where a PMOS switch with its gate at 0 V
  conducts like 860 kohm, so the idle time could not undo the charge that the in2 switch's gate
  left on K. An NMOS of the same size conducts like 21, 18.5 and 18.7 kohm at ss_cold, tt and
  ff_hot.

- MQN, which pulls q down, first sat in a row of its own beyond MKD. The in2 column then reached
  that row, in2 carried 28.6 fF of wire against 17.0 fF before, and the slower b2 moved the
  fastphase bench's settling margin from -56.6 to -62.5 ps at tt and from -52.6 to -60.1 ps at
  ss_cold. MQN now sits in row 4 beside MHS, which in2 already reaches (17.9 fF, and -57.4 and
  -53.0 ps).

Adopted: MKS, an NMOS between the diode's node kd and K, gated by q. MQN pulls q down within a few
picoseconds of in2's rise, before R has moved, and MQP, a 0.15/2.8 um PMOS with its gate at vss,
pulls q up slowly, so MKS closes about 11 ns after the inputs fall (10.5, 11.1 and 10.6 ns to q at
0.85 vdd at tt, ss_cold and ff_hot on the drawn core), while R is back within 20 mV of vdd after
4.6, 5.0 and 4.3 ns. K then changes by under 0.2 mV over a train. The gains below are from trains
by hand on the drawn core of this change (gain from the last two of four pairs, s/s):

.. list-table::
   :header-rows: 1

   * - Corner and code
     - high 20 ns
     - high 50 ns
     - high 80 ns
     - 200 ns apart, high 50 ns
     - 1 us apart
   * - ff_hot, code 24
     - 52.47
     - 52.47
     - 52.52
     - 52.45
     - 52.45
   * - ff_hot, code 8
     - 32.36
     - 32.29
     - 32.10
     - 32.40
     - 32.42
   * - tt, code 24
     - 43.70
     - 43.74
     - 43.84
     - 43.64
     - 43.26
   * - tt, code 14
     - 32.42
     - 32.43
     - 32.46
     - 32.41
     - 32.23
   * - ss_cold, code 24
     - 38.94
     - 38.97
     - 39.03
     - 38.93
     - 38.56
   * - ss_cold, code 21
     - 34.70
     - 34.71
     - 34.75
     - 34.70
     - 34.47

Before the change the same trains gave 46.69 to 51.10 s/s at ff_hot and code 24, 31.12 to 33.45 s/s
at ss_cold and code 21 and 30.88 to 31.90 s/s at tt and code 14. What is left at 100 ns spacing is
under 0.3 % across the input high time, except 0.8 % at ff_hot and code 8 between inputs high for
20 and for 80 ns. Between pairs 100 ns and 1 us apart up to 1.1 % is left, from nx. The model bench now takes its table from the same trains as its circuit
side, and the datasheet states the spacing and high time under which the table and the trimmed gain
hold.

Holding K through the high time at its level after the step down leaves the keepers stronger there
than before, which raised the supply power at tt. The power now grows with the time that the
inputs stay high, and with the inputs high for 80 ns of each cycle it is above the 120 uW of the
specification. Not fixed: the power row is judged with the inputs high for 50 ns, and the datasheet
states how the power grows. The loop and jitter benches freeze the generator
with in2 high, where K now floats, so both hold K at its idle level through an inductor. In the
jitter bench's transient K then hung on 1e15 ohm alone, and at ss_cold the operating point failed;
1 Gohm to half the supply now gives it one, and the noise runs hold K through 1 ohm as before.

The switch slowed power-up. K starts near vdd after the supply ramp, because MKD ties it to vdd, and
now comes down only while the inputs are low and MKS is closed, through a 1 um MKS whose source sits
at kd near 0.63 V with its gate at vdd. The powerup bench, extended from 12 to 30 pairs
so that it reaches the settled interval, puts the output interval within 0.5 % of its settled value
after 18, 21 and 18 pairs at tt, ss_cold and ff_hot (``signoff sim``, extracted core), against three
pairs before the switch; at tt K read 1.177, 0.916, 0.813 and 0.752 V before pairs 0, 2, 4 and 6 and
reached 0.6331 V at pair 20. MKS widened to 4 um, by hand on the extracted netlist at tt, settled
after 8 pairs (K at 0.6335 V by pair 8), where the 10 uA of the reference, on for about 40 % of each
cycle, sets the pace. Not adopted: it would change the charge that MKS moves onto K at each pair, and
the train figures above and every row would have to be run again. The datasheet states the wait
before cal_en from the 1 um switch.

In the sign-off run of the drawn switch, gain_trimmed_mismatch missed in one of its 20 samples:
sample 16 trims to 36.80 s/s against 35.84 s/s at tt, and its offset in the offset row is 2.08 ps,
which calibration turns into gain error of offset/20 ps. The drawing renumbers the extracted
devices, so each seed draws another die than before. A threshold shift of 30 mV on MKS, MQN or MQP
of generator A moved the output interval at tt by at most 0.1 ps, under 0.002 ps referred to the
input (hand runs on the drawn core), and the offset row reads 0.695 ps over its 30 samples against
0.717 ps before, so the miss is the tail of the offset that the offset row already lists, not the
switch. At ss_cold a sample misses the ±12 % as well, by the same cause. The row stands in
signoff/pending behind the offset row, and make calibrated-mismatch was not run again on the
switched circuit.

Gain before trim above 40 s/s on the schematic at ff_hot
--------------------------------------------------------

gain_untrimmed names the schematic, but the models configuration runs every bench on the extracted
core, so the schematic was never judged against the row. The schematic configuration
(signoff/ftda_schematic.toml, every block of gouge_ftda from its schematic) showed the miss: 34.98,
30.91 and 42.22 s/s at tt, ss_cold and ff_hot against at most 40 s/s (commit c7d05b0). fog.sch
estimated wire only on R (60 fF), S (5 fF), y (3 fF) and K (10 fF), while the drawing puts 10 to
53 fF on each node of the fast phase, the delay buffer, the end point and the narrow branch, and
94 fF on R and 114 fF on K. The wide current device, widened so that the extracted core meets
24 s/s at ss_cold, raised the fast current, and without the wire of the other nodes the schematic
rose above 40 s/s at ff_hot.

Fix: fog.sch carries on each of its nets the wire capacitance of the drawn core, read off the
extracted netlist of the models configuration at tt (each net's wire capacitances, couplings summed
to ground, rounded to 1 fF; both generators read the same). LVS drops these loads as before. The
schematic then gives 34.41, 31.03 and 37.19 s/s (``signoff run signoff/ftda_schematic.toml``). The
trim legs' tail nets carry about 0.3 fF each in the drawing, and each trim line 2.9 fF for both
banks against 2 fF in each bank's netlist, so trim_leg and the bank keep their estimates. The input buffers are not
drawn, and the wire from them into the core is on fog's in1 and in2. The extracted core is
unchanged. The loop bench and the jitter bench run fog's schematic, so their figures moved: phase
margin 84.2, 84.8 and 83.3 degrees against 76.2, 76.8 and 75.7, and the slow phase at Tin = 0 1.16,
1.39 and 0.85 ns against 1.49, 1.72 and 1.23 ns (``signoff sim``). Summed to ground, couplings
between nodes that swing together count in full, so the schematic's fast phase (84.3 ps at tt,
jitter bench) is longer than the extracted core's (71.1 ps, fastphase bench).
