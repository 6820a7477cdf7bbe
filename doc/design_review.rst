Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements, the plan and
the draft limits. Each finding below was worked as a concrete case. The table keeps the failing case,
its severity, the fix taken and the bench or row that covers it. Later reviews of the changed
generators added the cases at the end of the table. Each fix describes the generator that was current
when its finding was met: R1 to R13 and G1 to G7 the first cut, V1 to V5 the sixth generator, H1 to H8
the seventh, which is the circuit of the project now, K1 the seventh with its K switch and W1 its schematic's wire loads. Where a later generator changed a fix, its entry
says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Tapered legs add a fixed current, so a part at 24 s/s untrimmed reaches only 30.5 s/s at
       code 24 and the search saturates without dithering.
     - serious
     - First cut: the 24 legs are equal PMOS mirrors of the N1 current (0.15/3.4 um), so each takes a
       fixed share of the slow current at every corner. Seventh generator: equal 1/2 um mirrors of the
       static node K, with a step of 2.6 to 3.3 % at the lock point.
     - rows calibration and gain_trimmed at every corner; the calibrate and trimmed benches print the
       final codes. The sf and fs crossings are not run yet.
   * - R2
     - The linear window T_s0/G shrinks to about 21 ps at ff_hot, so the -20 ps point saturates and
       FOG B, which runs at -20 ps in calibration, biases the trim.
     - serious
     - First cut: the keeper delay is N1 discharging S, an NMOS current into a node that carries a MIM,
       and C_R places the start of the slow phase where the slow current is flat, with a window far
       wider than 33 ps (T_s0 near 3 ns at tt). Seventh generator: W of about 43 ps at tt, 48 ps at
       ss_cold and 34 ps at ff_hot at mid-code (schematic, hand runs).
     - rows linearity and linearity_30ps at every corner. The MIM bcs and 1.14 V crossings are not run
       yet.
   * - R3
     - Offset budget without the fast-current term and without the kit's 2 nm of length mismatch per
       instance.
     - serious
     - L of at least 1 um on the current-setting devices of N2 (1 and 4.5 um) and on N1's in1 device,
       2.2 um on the C-PMOS and the legs. B-PMOS and the detector mirror run at 0.13 um for speed, a
       listed deviation.
     - row offset, 30 samples at tt.
   * - R4
     - I_f comes from N2 with its gate at vdd, while the slow current depends on where S parks, so the
       untrimmed gain moves far with supply and corner.
     - serious
     - The gain was found at a frozen slow phase at three corners and both supply ends before sizing
       (numbers in the failure notes). The slow current no longer rests on the parked S: it comes from
       a narrow branch of N2 with its gate at vdd, so G is the ratio of two NMOS branches less keeper
       and leg currents that mirror N1.
     - row gain_untrimmed at every corner; frozen slow-phase sweeps recorded in the failure notes.
   * - R5
     - A balanced XOR reads the parked S as low and y rises about 40 ps after the first input for
       every Tin.
     - serious
     - S is read through an inverter with a threshold near 0.3 V, below the level at which B-PMOS
       parks S at every corner (about 0.48 V at ss_cold).
     - row function counts the y edges of every pair at every corner.
   * - R6
     - The keeper loop rings at about 150 ps, so S crosses the XOR threshold several times.
     - serious
     - B-PMOS is a diode on the node that N1 drives, which the level above joins to S, so the keeper
       loop has a single pole. The loop bench breaks it at that join. Since the sixth generator that
       loop no longer sets the timing (V1, H5).
     - loop bench (row stability), resolve bench (row stability_resolve).
   * - R7
     - The model's gain taken from 10 ps points and judged at 20 ps differs by 7 % for a cubic bow.
     - serious
     - G and T_Y0 from the 20 ps points, each generator referred to the midpoint of its input edges,
       measured by the model bench on generator A of the extracted core at codes 0, 6, 12, 18 and 24.
     - row model_gain at every corner, worst of codes 0, 12 and 24; planted fault
       fog_b_in2_from_pad.
   * - R8
     - The CPU time of the mismatch rows and faults was not budgeted.
     - serious
     - Edge benches use one transient per pair, with steps of up to 1 ns where nothing moves, and
       start from a guess of the idle core's operating point (benches/idle_nodeset.sp), which spares
       the gmin stepping before every transient. The offset bench runs mid-code only (codes 0 and 24
       moved to make calibrated-mismatch), the untrimmed bench only the pairs its figures use, the
       model bench runs its decks side by side, the trim search takes five transients, and the
       calibrate bench stops once gouge_trim locks.
     - the CPU and wall time of the clean-clone CI run recorded in the README.
   * - R9
     - The crossings named only sf and fs.
     - minor
     - Crossings extended to ss_cold with MIM bcs, ff_hot at 1.14 V and ff with MIM wcs.
     - the crossing run, not run yet (listed).
   * - R10
     - The gain budgets counted half a trim step, while each row takes the worse dither code.
     - minor
     - The trimmed figure is the dither code farther from 32 s/s.
     - rows gain_trimmed and gain_trimmed_mismatch.
   * - R11
     - Matching devices put about 1.3 pF on each S node, about 116 uW in all.
     - minor
     - The first cut switches far less capacitance. Power is measured, not estimated (seventh
       generator: 98.6 uW at tt).
     - row power.
   * - R12
     - In calibration pair B couples into R_A through the supply.
     - minor
     - Every bench feeds vdd through 2 Ohm with 50 pF.
     - trimmed bench.
   * - R13
     - Offset was measured only at mid-code, while the calibrated code moves with the corner.
     - minor
     - The offset row takes input_ps at mid-code (pairs at -10, 0 and +10 ps). Since issue 12 the
       offset at codes 0 and 24 at tt, and at the code where ss_cold and ff_hot calibrate, comes
       from make calibrated-mismatch with the same 30 samples, outside CI.
     - row offset, make calibrated-mismatch; tests post_offset and post_offset_three_codes.
   * - P1
     - ngspice's reset redraws the kit's mismatch, so the five search transients and the gain runs
       would be different circuits and the offset of a sample would never meet its own trimmed gain.
     - serious
     - The trim code and input edges are set with alter on the bench sources and no reset is issued.
       The trimmed bench measures one code twice and prints the difference: 0 ps in each of the 20
       mismatch samples and at every corner.
     - trimmed bench, figure repeat_ps.
   * - P2
     - Trimmed gain, linearity and offset are required on extracted transistors but judged only in the
       schematic configuration, so a layout that shifts the offset by 1.5 ps would pass.
     - serious
     - ftda_core is drawn point-symmetric, passes DRC and LVS in its own configuration of kind
       analog, and its core bench runs on the extracted netlist. The models configuration runs
       every bench that holds gouge_ftda on the extracted core (capacitance only). The first cut
       lost its gain to the drawn wiring (0.58 s/s at tt, failure notes), the rebuilt generator
       does not. The first drawing of the rebuilt generator coupled R_A to R_B by 5.85 fF and K_A to
       K_B by 17.6 fF. On it the untrimmed and trimmed gain at tt were 26.2 and 30.1 s/s, against 27.9
       and 31.4 s/s once the generators were shielded from each other (signoff sim, extracted,
       same sizes, layout notes).
     - row offset of the ftda_core configuration, every row of the models configuration.
   * - P3
     - The plan's delay buffer from T to S was replaced by a diode-connected B-PMOS on the joined node,
       N2 was split into a switched wide branch and a fixed narrow branch, and a detector of S high
       was added, without a review of its own.
     - serious
     - The changed generator was reviewed by a reviewer with no part in it, who worked cases by hand
       and checked them against the first cut's sign-off run. The findings are G1 to G7 below.
     - rows G1 to G7.
   * - G1
     - The fast phase ends about 240 ps after IN1, because N1 discharges about 120 fF of gates on
       S (12 of the 16 um2 there are the legs), and the slow phase at Tin = 0 lasts about 3 ns.
       Every relative mismatch of the fast phase enters the offset multiplied by that time. The
       sign-off run measured 7.29 ps sigma.
     - serious
     - Partly fixed by the sixth generator, which has a delay buffer from IN1 (T_d about 72 ps at tt),
       a matched end-point inverter on R that restarts the wide branch, and keepers on their own
       static node K (failure notes, attempt 6). The offset row measures 1.36 ps on the extracted
       core (1.09 ps on the schematic) against 0.6 ps.
       The slow phase is still about 4 ns, so the keepers and the narrow branch remain the largest
       terms with the input and delay buffers.
     - row offset (pending), make offset-terms.
   * - G2
     - The 3.4 um legs move G by about 1.5 % a step, so twelve legs reach 25.8 to 36.4 s/s at tt and
       a part at 24 s/s untrimmed can't reach 32 s/s.
     - serious
     - Fixed in the sixth generator. The legs mirror K and step the gain by about 3 % at the lock point (31.8 and 32.8 s/s
       at codes 13 and 14 at tt). Codes 0 and 24 give 22.9 and 48.1 s/s at tt, 18.9 and 37.0 s/s at
       ss_cold and 27.3 and 64.0 s/s at ff_hot, and code 24 resolves within 14 ns.
     - figures gain_code0 and gain_code24 of the untrimmed bench, rows calibration, gain_trimmed
       and gain_trimmed_mismatch.
   * - G5
     - The specification names a delay buffer in each generator, and the changed generator has none
       that can be pointed at.
     - minor
     - Fixed. The delay buffer (MD1, MD2 and the NAND MG of fog.sch) sets T_d.
     - schematic fog.sch.
   * - G6
     - The latest edge at code 24 and Tin of +2 ns is 18.7 ns at tt against the 20 ns row.
     - minor
     - Improved to 13.3, 13.5 and 13.6 ns at tt, ss_cold and ff_hot in the sixth generator by the
       stronger slow current at code 24. The seventh generator, with its slow phase of about 1.3 ns,
       resolves within 4.3 to 5.3 ns.
     - row stability_resolve.
   * - G3
     - The binary trim search always returns two adjacent codes, also when the arbiter never flips,
       so a railed sample reported a dither pair where calibration never dithers.
     - serious
     - The trimmed and linearity benches run grant_a at the lower final code and grant_b at the upper
       one, reusing the search's own transient where the code was already run, and write both grants
       to search.txt. The post script prints flipped and railed. A railed sample (grant_b at 0 and 1,
       or grant_a at 23 and 24) takes the gain of its rail code at both codes, and any other
       unflipped search fails the bench.
     - figures flipped and railed of the trimmed and linearity benches; tests post_trimmed_railed_high,
       post_trimmed_railed_low, post_trimmed_inconsistent, post_trimmed_unflipped,
       post_trimmed_no_grant_at_rail and post_linearity_railed.
   * - G4
     - The decks read m_ya and m_yb after a measure without clearing them, and ngspice keeps the old
       value when a measure fails.
     - serious
     - Every edge and grant that a deck measures is set to -1 before its measure. These measures are
       listed in may_fail, so that the post script, which fails on any -1 in a record, is the check
       that stops the run. The resolve bench counts a missing edge as its 25 ns window explicitly.
     - tests post_untrimmed_missing_edge, post_offset_missing_edge, post_trimmed_missing_edge and
       post_trimmed_grant_sentinel.
   * - G7
     - The operating point of the function, untrimmed, trimmed and linearity benches converged only
       by ngspice's transient fallback (seen at ss_cold in the trimmed and linearity benches).
     - minor
     - The operating point is taken at t = 0, where the supply ramp is still at 0 V, while the bench
       held the trim lines of off legs at vdd. Each such line drove about 3 pA of gate current into
       its leg, whose tail floated to 0.18 V between two unpowered PMOS (R at 13 mV), and Newton,
       gmin stepping and source stepping all failed. The trim lines now take their high level from
       vdd, as from logic on the same supply, so the operating point at t = 0 is the trivial one.
     - signoff's notes on those benches.
   * - P4
     - The generator was rebuilt a second time (failure notes, attempt 6): the delay buffer runs
       from IN1, a matched inverter on R ends the slow phase and restarts the wide branch, and the
       keepers hang on a static node K.
     - serious
     - The rebuilt generator was reviewed by a reviewer with no part in it, who had the
       specification, the plan and the netlists and ran single-generator decks of their own. The
       findings are V1 to V5 below.
     - rows V1 to V5.
   * - V1
     - S, N1 and B-PMOS no longer act on the output. The XOR reads S below its parked level at
       every corner and code (lowest 8 mV below vdd), so y is the inverse of rh, and switching N1
       off in both generators moved the output interval by 3 ps at +20 ps. The loop bench measures
       B-PMOS on its own node, which is on no signal path, and the keepers are a static mirror
       rather than the feedback keepers of the source paper.
     - serious
     - Not fixed. The feedback that remains is the regeneration at the end point (R, the end
       inverter, the NAND and the wide branch). Three keeper attempts are recorded in the failure
       notes: keepers on K fed by a copy of the N1 current (attempts 1 and 2) settle too slowly to
       follow N1, and keepers gated from S (attempt 3) put N1 in the timing but miss the linearity
       row at every corner. The stability row is kept, and what it measures is written in the
       datasheet.
     - pending item keeper_feedback, with attempt 3 as its best figure.
   * - V2
     - At power-up with both inputs low, R lags vdd, the end inverter reads it as low and y_a was
       high from 11.4 to 17.5 ns of a 20 ns ramp at tt, with grant_a at 1.12 V.
     - serious
     - rh is now nand(rl, in2), so it stays high while in2 is low. In the same single-generator
       run y peaks at 0.27, 0.28 and 0.63 V at tt, ss_cold and ff_hot. At ff_hot y follows vdd
       while vdd is below about 0.64 V.
     - function bench (power-up ramp), whose check now reports any output edge outside the pairs
       from where the supply passes 0.7 V; tests post_function_power_up_pulse,
       function_power_up_glitch_after_ramp.
   * - V3
     - Threshold shifts alone give 0.85 ps of offset (input buffers 0.43, end point 0.41, narrow
       branch 0.36, keepers 0.33, delay buffer 0.29, wide branch 0.22 ps), with a slow phase of
       about 5 ns and C_R/I_f of about 0.43 ps/mV against 0.2.
     - serious
     - Not fixed. The offset row stays pending with 1.36 ps after six recorded attempts, and
       gain_trimmed_mismatch with it (one of 20 samples outside).
     - row offset (pending), make offset-terms.
   * - V4
     - At ss, 1.14 V and 85 C with MIM wcs, which no bench runs, the latest edge at code 24 with a
       2 ns lead is 17.2 ns against the 20 ns row.
     - minor
     - Not fixed. It is within the row, and the crossings do not include this case.
     - reviewer's run only.
   * - V5
     - R's swing kicks K by about 11 mV a cycle, and K recovers over tens of ns. With pairs 30 ns
       apart K creeps up by 6 mV and the gain falls by 1.8 %. At 100 ns spacing the change is
       0.1 %.
     - minor
     - Not fixed then (K1 fixes it). The datasheet gives 100 ns as the shortest pair spacing, which
       calibration and the power row use.
     - power bench (settled cycles at 100 ns).
   * - L1
     - rst_n is released without a synchroniser, so a release near the cal_clk edge could leave the
       code register and the lock detector in different states.
     - minor
     - rst_n is timed as an input from a register on cal_clk (5 ns after the edge), and its recovery
       and removal enter the slacks of the flow at both corners.
     - rows logic_setup_slow, logic_hold_slow, logic_setup_fast and logic_hold_fast (flow bench);
       reset test with reset asserted at four points of the cycle.
   * - L2
     - The timed model's arbiter never grants both generators, so the logic bench cannot show that
       a cycle with both grants holds the code.
     - minor
     - Both grants are driven from sources in the trim_search testbench and in the d_cosim test of
       gouge_trim.
     - tests trim_search_testbench and gouge_trim_cosim.
   * - L3
     - A code loaded far from the lock point takes up to 24 steps before the first reversal, so a
       start from code 0 at ss_cold locks within 20 cycles in 5 % of the dies.
     - minor
     - Calibration starts from reset at mid-code, where 98 % or more of the dies lock within 20
       cycles at every corner. The datasheet says so.
     - make calibration-records (timed model, outside CI).
   * - P5
     - The sixth generator and the point-symmetric drawing of the core were reviewed again, with
       the project's netlists, decks and CI figures and one probe transient of the whole circuit.
     - serious
     - The findings are H1 to H8 below. They were met by the seventh generator (short slow window,
       failure notes) and a redrawing of the core with its static devices common-centroid.
     - rows H1 to H8.
   * - H1
     - Offset 1.36 ps sigma on the extracted core against 0.6 ps, with six device groups at 0.32 to
       0.42 ps each. The slow window W = T_s0/G was about 140 ps, C_R/I_f 0.43 ps/mV and the buffers'
       devices 0.13 um long.
     - serious
     - Partly fixed. The seventh generator has W of about 43 ps at tt (T_s0 1.3 ns), C_R/I_f of
       0.17 ps/mV, a wide current device of 45 um2, a narrow branch at the wide device's length and a
       keeper reference of four 4/15 um units in series. Every group of the generator is below 0.25
       ps on the schematic (make offset-groups at f3cc4c7: wide branch 0.19, delay buffer 0.20,
       narrow branch 0.13, end point 0.09, keepers 0.07, XOR and output 0.06 ps; root sum 0.61 ps).
       On the extracted core the wide branch (0.27 ps) and the XOR and output pair (0.28 ps, not
       traced) are above it (root sum 0.72 ps). The input buffers (0.52 ps in both views) are the
       largest term. At 0.3 um the input buffers did not improve and T_d grew to 113 ps, more
       than the short window allows (failure notes, attempts 8 and 9). The
       offset row reads 0.717 ps on the extracted core.
     - row offset (30 samples, extracted), make offset-groups (schematic and extracted).
   * - H2
     - The offset grew with the code (1.03, 1.36 and 2.69 ps at codes 0, 12 and 24), ss_cold
       calibrated near code 20 with an untrimmed gain of 24.96 s/s, and 8 of 20 mismatch samples at
       ss_cold missed ±12 %.
     - serious
     - Fixed in the generator for the gain. With the short window the offset no longer grows with
       the code at tt (0.739, 0.717 and 0.767 ps at codes 0, 12 and 24, extracted), and the
       untrimmed gain is 30.53, 26.00 and 36.43 s/s at tt, ss_cold and ff_hot. Under mismatch the
       trimmed gain keeps every sample within ±12 % at every corner (ss_cold 29.47 to 35.48, ff_hot
       30.79 to 33.61 s/s). The offset at the calibrated code is 1.020 ps at ss_cold (code 20) and
       0.572 ps at ff_hot (code 8), so the design target of 0.6 ps is missed at ss_cold as at tt.
       The calibration records draw each die's offset with the sigma measured at its code.
     - make calibrated-mismatch (ss_cold and ff_hot at the codes where the trimmed bench ends, 30
       offset and 20 trimmed samples; tt at codes 0 and 24), make calibration-records.
   * - H3
     - The fast phase follows the edge shapes of the buffers: the wide branch was on for about 70 ps
       while b2 was still rising, and the core driven by kit inverters gained 11.6 s/s.
     - serious
     - Not met. The fastphase bench measures T_d, the edges at the wide switch and the time after b2
       at which the wide branch's current comes within 1 % of its peak. That takes about 90 ps at tt
       on the extracted core, so at Tin = +30 ps the branch is turned off 53 to 57 ps before it has
       settled at every corner. A T_d long enough to
       settle (about 120 ps at tt) leaves no slow window at the generator's C_R/I_f. The linearity
       rows hold at every corner over ±20 ps, and the ±30 ps stretch row misses at ff_hot.
     - fastphase bench (signoff sim, outside CI), pending item fast_phase_settling, rows linearity and
       linearity_30ps.
   * - H4
     - The drawn core's offset row could not fail: 0.000 ps is an identity of a point-symmetric
       netlist driven identically, and the planted layout fault was caught by LVS. Its bench drove
       the core through kit inverters.
     - serious
     - Fixed. The core bench drives each input through the input buffer's own netlist and the pad
       resistance, core_gain is now a binding row of the project, and a second planted fault (about
       5 fF more on R_B's track, clean in DRC and LVS) is caught by the offset row alone.
     - core bench, faults r_b_track_widened and leg_on_partner_track in the ftda_core configuration.
   * - H5
     - S, N1 and B-PMOS did no work, N1 parked S with about 61 uA per generator through the slow
       phase, and the loop bench measured B-PMOS's own diode.
     - serious
     - Not fixed, recorded as keeper attempt 4. Keepers fed from S made N1 act on the timing (95 ps
       at +20 ps) but rose through the slow phase, because S settles about 0.7 ns after IN1. The
       static keepers stay, N1 is cut to about 18 uA, and the README and datasheet say that the
       keepers are static mirrors.
     - pending item keeper_feedback, row power.
   * - H6
     - Point symmetry cancels no linear gradient, and the static devices that set I_s lay farthest
       from the axis.
     - minor
     - Fixed. The narrow branch and the keepers' reference and diode are drawn in a band of rows on
       the axis, A and B common-centroid with dummies, while the fast nodes keep their point symmetry
       and shields.
     - make offset-gradient (-0.025 ps along x and -0.040 ps along y at commit a44400f).
   * - H7
     - The trimmed bench landed one code above the calibrate bench at tt and at ss_cold.
     - minor
     - Partly fixed. ngspice runs a deck with XSPICE models at trtol=1 and every other deck at 7,
       which timed generator A about 10 ps early. Every bench now runs at trtol=1, and both benches
       end at the same codes at tt (14 and 15) and ff_hot (7 and 8). At ss_cold the calibrate bench
       dithers between 20 and 21 and the trimmed bench ends at 19 and 20. Traced: K does not settle
       within the 100 ns cycle after a code step at ss_cold. With 300 ns cycles the calibrate deck
       dithers between 19 and 20, as the trimmed bench does. The trimmed bench searches from a
       settled operating point at each code, so at ss_cold it holds the gain one code below where
       the logic dithers; at codes 20 and 21 the gain is 32.17 and 33.16 s/s, inside the row's
       30.72 to 33.28 s/s. Fixed by K1, after which both benches end at the same codes at every
       corner.
     - trimmed and calibrate benches, the calibrate deck with 300 ns cycles and a deck at codes 20
       and 21 by hand (failure notes).
   * - H8
     - The datasheet stated neither the input edge behind its figures nor the wait after power-up,
       and an empty file was committed at the root.
     - minor
     - Fixed. The datasheet states both (the power-up bench gives the pairs to wait), and the file
       is removed.
     - datasheet, powerup bench.
   * - K1
     - On 10 MHz pairs K had not recovered from the pair before: model_gain missed by 3.35 % at
       ff_hot.
     - serious
     - MKS joins K to its diode only while idle; table from 10 MHz trains.
     - row model_gain.
   * - W1
     - The schematic's untrimmed gain was 42.22 s/s at ff_hot, above 40 s/s, since fog.sch lacked
       the drawing's wire on most nets.
     - minor
     - fog.sch carries each net's drawn wire capacitance.
     - schematic configuration, gain_untrimmed.
   * - D1
     - Datasheet: every trimmed sample met ±12 % at all corners; power at one high time. Now a
       sample misses at ss_cold, and power grows with high time.
     - minor
     - Documents corrected.
     - none; not run here.
