..
   ------------------------------------------------------------------------------
   design_review.rst  review findings of the plan and their status
   ------------------------------------------------------------------------------

=======================
karlatch design review
=======================

1 Findings
==========

The design review of the plan gave the findings in the table below, each with
the case that fails, the fix taken into the plan and the test or run that
covers it. The status column says whether that test or run exists
in the project now or waits for a later part, and which pending row holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - 1
     - critical
     - Eq. 16 as printed requires V_CM above the input threshold, so
       ``karlatch size`` would stop at 0.45 V for every size and nothing
       downstream would be built.
     - An unmet constraint is printed with its margin and best value, and the
       sizes are still written. The low end is judged as a decision time, the
       high end as a plateau margin.
     - Waits for the sizer (``karlatch:sizing:common_mode_model``,
       ``karlatch:sizing:sizer``). The first cut is measured at 0.45 V by the
       decide bench at all five corners now. It misses at ss_cold (row
       ``common_mode`` pending).
   * - 2
     - critical
     - At Vcm 1.1 V, fn and fp fall to a plateau below the threshold of MRP and
       MRN, the latch resolves its own mismatch and the first stage overrides
       it late.
     - The plateau is kept above the MRP and MRN threshold, and a losing output
       that dips counts as a wrong decision.
     - Covered now by ``benches/decide.sp`` at 1.1 V at every corner, which
       counts a dip of the loser below VDD/2. The first cut keeps the plateau
       above the threshold only at ss_hot and ff_hot, and fails at ss_cold and
       ss_hot (rows ``common_mode_high_ss_cold`` and ``common_mode_high``
       pending, see doc/first_cut.md, section 5).
       The crossing run at ff_cold waits (``karlatch:comparator:crossings``).
   * - 3
     - major
     - With one input at half width the mean offset leaves a +/-50 mV
       bisection window, every sample ends at the edge and the fault is not
       caught.
     - Bisection over +/-250 mV in 16 steps. A search ending at an edge prints
       no value.
     - Waits for the offset bench (rows ``offset_sigma`` and ``offset_spread``
       pending, ``karlatch:fault:input_half_width``).
   * - 4
     - major
     - With a true sigma near 8 mV, a 40-sample estimate fails the offset rows
       in 30 to 50 % of seed sets.
     - The sizing targets a true sigma of at most 6.5 mV at the worst corner.
     - The first cut meets it by hand calculation (doc/first_cut.md,
       section 3). The Monte Carlo rows wait for the offset bench.
   * - 5
     - major
     - trnoise does not repeat, so tight comparisons of noise figures fail at
       random.
     - The probit fit reports its standard error, comparisons use three
       standard errors, the datasheet is made from a committed copy of a named
       run.
     - Waits for the noise bench (row ``noise_rms`` pending).
   * - 6
     - major
     - A fault whose target row is pending cannot be caught, and the
       out-of-reach record of a row lives in a locked file.
     - The locked pending list holds fault rows the project may keep, and rows
       are relocked as out of reach after three attempts.
     - Covered now. ``signoff run`` checks the lock on every CI run, and
       ``make test`` runs ``signoff lock`` as well.
   * - 7
     - major
     - A 3-bit converter at 250 MHz misses setup at ss_cold and 1.2 V.
     - The converter samples at 100 MHz through an SR latch and two flip-flop
       ranks.
     - Waits for the converter (``karlatch:flash_adc:*``).
   * - 8
     - major
     - Each comparator draws about 9 fC from its tap, about 2 LSB on a 70 fF
       tap.
     - The ladder is sized from the input charge, or each tap is decoupled.
     - Waits for the converter (``karlatch:flash_adc:ladder``,
       ``karlatch:flash_adc:ramp_test``).
   * - 9
     - major
     - Swapping C_outp and C_Lfp can leave the total delay within 1.5x, so the
       fault is not caught.
     - Discharge time, latch time and their sum are each held within 1.5x.
     - ``karlatch agree schematic`` in CI (``make agree``) holds the three
       terms apart, and the ``delay_cap_swap`` fault runs it with C_out and
       C_Lf exchanged. ``tests/agree.test`` checks the judge at 1.49x and
       1.51x on each term, above and below one, the worst term in both
       orders, and missing or garbled bench figures. On the swap the
       shipped cell's latch time at 10 mV moved 0.45x while its total moved
       1.03x, the latch term left the band and the agreement failed
       (doc/model.md, section 5.2). Every schematic term lies within the
       band (doc/model.md, section 5).
   * - 10
     - minor
     - The ideal clock source charges the clocked gates, which VDD never sees.
     - The energy bench adds the energy delivered by the clock source.
     - Covered now by ``benches/energy.sp`` (``clk_energy_pj``) and by
       ``tests/handcalc.test`` (energy-clock), which holds it between 0.5 and
       1.0 of the full gate charge of the clocked devices times VDD squared.
   * - 11
     - minor
     - With nf = 6 the kit's symbol takes total W while Magic takes W per
       finger, so one size file would draw six times the width.
     - sizes.tcl holds total W and nf, and the generator draws W/nf a finger.
     - Covered now by ``tests/layout_nf.tcl``, which extracts MTAIL1 at nf 1,
       3 and 6, and at nf 4 among the design's other sizes, and holds its
       width to the size file within 1 %.
   * - 12
     - minor
     - At VDD 0.6 V no output falls within a 2 ns evaluation phase, so the
       delay_0v6 row is never measured.
     - The row runs with a 40 ns clock period.
     - The delay bench takes ``period_ns`` and the row runs. At 0.6 V and tt
       OUTN_B falls 6.8 ns after the clock on the extracted layout of commit
       6552c41, but OUTP_B never falls within its evaluation phase, so the
       row has no value (``karlatch:comparator:delay_0v6``).

2 Second review
===============

A second review of the plan, by reading only, gave the four cases in the table
below. Each was checked with the shortest run that shows it where the part
exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Test or run, status
   * - 1
     - If the offset bisection redraws the mismatch at every reset, each step
       tests another comparator and the reported sigma reads low (about
       6.4 mV for a true 10 mV).
     - A run of ``signoff`` is one sample and keeps its mismatch across
       ``alterparam`` and ``reset``. The bench must still show one device
       threshold equal at its first and last step.
     - Not built yet. The rule stands in the reasons of the pending rows
       ``offset_sigma`` and ``offset_spread``.
   * - 2
     - One pending ``common_mode`` row hides a regression at any other common
       mode or corner once the row is out of reach.
     - The project's configuration adds the rows ``common_mode_low_ss_cold``,
       ``common_mode_low``, ``common_mode_mid``, ``common_mode_high_ss_cold``
       and ``common_mode_high``, and the pending list names each failing row
       instead of ``common_mode*``.
     - Fixed. The rows are now part of the locked specification under the same
       names. ``common_mode_mid`` (0.6 and 0.8 V at every corner) passes and
       gates CI. The other rows fail on the extracted layout and are listed.
   * - 3
     - Decisions at the common-mode ends were never run with mismatch, where
       the first-stage gain is lower and the input-referred latch offset
       larger.
     - The row ``common_mode_mismatch`` runs the decide bench on 40 mismatch
       samples at Vcm 0.45 V and 1.1 V at tt, and every sample must be right.
     - The case holds. Three of 40 samples decide wrongly at 0.45 V and two at
       1.1 V, so the row is listed. The sizing engine's budget at both ends is
       not built yet (``karlatch:sizing:offset_model``).
   * - 4
     - A datasheet regenerated from a committed copy of old figures matches the
       committed datasheet even after the design has moved.
     - Every figure of the committed copy is held to the newest sign-off
       report, within three standard errors for noise and a small numerical
       tolerance elsewhere.
     - Not built yet. The rule stands in the reason of
       ``karlatch:view:datasheet``.

3 Wire resistance
=================

The first cut was signed off on a capacitance-only extraction, although the
statement of work asks for R and C extraction. The case and its fix are given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Failing case
     - Fix
     - Test or run, status
   * - With wire resistance extracted, the worst delay of the first cut rose
       from 0.876 ns to 1.003 ns at ss_cold, so the delay row failed. A 4 ns delay run of the
       planning runs cost 4.36 s of simulation on one core against 0.37 s
       with capacitance only.
     - The locked specification sets ``parasitics = "rc"`` for every row.
       Gates are contacted on metal, the tap strips are contacted in short
       pieces, and ``klu`` is set in the simulator options (doc/first_cut.md,
       section 7).
     - Covered now. ``signoff run`` holds the delay row on the R and C netlist
       at every corner and on both output edges (0.966 ns at ss_cold on
       commit fa3f7a8), and one 4 ns delay cycle costs 0.64 s of simulation
       on one core at the bench's 5 ps step (doc/first_cut.md, section 7.5).

4 Source-node equaliser and common-mode window
==============================================

A review of the equaliser that the sizing note proposed, and of the new
account of the common-mode window, gave the findings in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - 13
     - major
     - The low end at ss_cold was expected out of reach from the fall of fn
       alone, a bound that would forbid ff_cold as well, which the schematic
       decides.
     - The low end is set by the release devices against the latch and its
       tail. Release width with MEQ in place and an input L of 1.0 um are
       among the recorded attempts.
     - Decide bench at 0.45 V at every corner on the extracted netlist (rows
       ``common_mode_low_ss_cold`` and ``common_mode_low``, pending). Nine
       attempts are recorded in doc/first_cut.md, section 8.3, each a
       netlist probe. The probe of fn at the regeneration point was not
       repeated on the extracted netlist.
   * - 14
     - major
     - Lightening fn and fp through the control pair lowers the 1.1 V plateau
       while its margin is already negative at ff_cold.
     - fn capacitance comes out of the switches, and the low end and the
       plateau are held as one pair of constraints.
     - The plateau bench runs in every sign-off run as the stretch row
       ``plateau_margin`` (doc/first_cut.md, section 8.2), and
       ``tests/plateau.test`` holds its reference device to MRP. Narrower
       switches were slower and failed at 1.1 V (section 8.3). The sizer
       cases wait for the sizer (``karlatch:sizing:sizer``).
   * - 15
     - minor
     - The effect of MEQ was not shown, since the switches already join sn
       and sp through the tail node.
     - MEQ is sized from a probe of sn minus sp at the rising edge and kept
       only if the extracted decide bench needs it.
     - The probe with and without MEQ is in doc/first_cut.md, section 8.1.
       Without MEQ the extracted cell makes 4 wrong decisions of 8 at
       1.1 V at ss_cold and ss_hot, so MEQ is needed. With MEQ at 6 um in the
       layout, the decide bench is right at 1.1 V at every corner and in all
       40 mismatch samples at tt (commit 6552c41, section 8.5), and rows
       ``common_mode_high_ss_cold`` and ``common_mode_high`` gate CI.

5 Work items of the second review
=================================

A reading of the four work items that followed the second review gave the
findings in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - 16
     - major
     - A table benchmark against one ngspice start per point would take
       about 19 hours on 2 cores.
     - The one-start form is timed on 20 fixed points and scaled by the point
       count, and the extrapolation is stated.
     - Run outside CI by ``tests/bench_tables.tcl``. The table build took
       24.7 s on 2 cores and 20 fixed one-start points 95.7 s, so the
       one-start form, extrapolated to all points, would take about 13,300
       times as long (doc/first_cut.md, section 9.4).
   * - 17
     - major
     - The delay row can be met by gate contacts alone while a 4 ns run still
       costs several seconds, so later benches would not fit in CI.
     - The repair is done only when one 4 ns delay run costs under 1 s on one
       core and .ci/run ends within 60 minutes on 2 cores.
     - Covered now. One 4 ns delay cycle costs 0.64 s at the bench's 5 ps
       step and 1.57 s at 2 ps (doc/first_cut.md, section 7.5), and .ci/run
       on a clean clone took 4:56 on 8 cores (commit 8048568) and 9:49 on
       2 cores (taskset -c 0,1, commit 8ff13ac).
   * - 18
     - major
     - The extracted cell's delay is 1.43 times the schematic's, so a model
       that sums device capacitances fails a 1.5x band on the extracted
       netlist.
     - The schematic cases gate CI and carry the fault, and an extracted term
       outside the band is a listed miss.
     - ``karlatch agree extracted`` runs after the sign-off run in CI. Every
       extracted discharge time and every total lies within 1.3x. Two latch
       terms at tt and ff_cold (1.60x and 1.52x) and the latch terms at
       ss_cold, a few picoseconds or zero on the bench, are listed misses
       (doc/model.md, section 5.1).
   * - 19
     - major
     - With MEQ kept, the shipped cell is no longer the paper's modified
       double-tail.
     - The modified double-tail is also drawn without MEQ, and the agreement
       runs on both forms.
     - MEQ is kept (section 4). design/modified is the shipped cell without
       MEQ, its sizes derived from the shipped ones and checked before
       netlisting. The agreement runs on both forms, and every term of both
       lies within 1.21x at tt (doc/model.md, section 5).
   * - 20
     - major
     - Comparing the Vth column with the model's vth passes whatever the
       column holds, and an ID check at the reference width never exercises
       width scaling or fingers.
     - Vth is compared with a threshold extrapolated from the table's own ID
       at peak gm, and ID with an op run of a 30/0.5 device with nf 4.
     - Covered by ``tests/tables.test`` (doc/first_cut.md, section 9.1). The
       ID check passes at a ratio of 1.093 and the nfet Vth at 0.977. The
       pfet Vth case fails at 0.686 and is a listed miss.

6 Work items of the third review
================================

A reading of the five work items that followed the third review gave the
findings in the table below, and the offset work brought up findings 26 to
30.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - 21
     - major
     - An offset bench stepped with alterparam and ``reset`` rebuilds the
       circuit at every step, about three times the cost of an ``alter``
       and a new transient on the extracted netlist.
     - benches/offset.sp steps both input sources with ``alter`` and runs a
       new transient from the reset operating point, with no ``reset``, so
       the mismatch sample stays the same by construction.
     - Covered. ``tests/trip.test`` (sample-threshold) shows the threshold of
       MINP equal before the first and after the last step of a sample on
       the schematic. One extracted sample took 5.9 s at tt on one core, of
       which loading took 0.45 s, and 7.1 s on average over the five corners
       (doc/offset.md, section 2).
   * - 26
     - major
     - Within a millivolt of the trip point both outputs fall before the
       latch parts them, so the decide bench's rule (loser above VDD/2 over
       the whole phase) left 17 of 40 schematic samples at tt without a
       value. Within about 0.1 mV the latch can still be undecided after the
       2 ns phase.
     - The offset bench judges the loser at the sampling instant and counts
       those steps, runs an undecided step again with a 10 ns evaluation, and
       takes a step that stays undecided within a bracket below 1 mV as the
       trip point.
     - Covered by the behavioural-cell cases of ``tests/trip.test``. In the
       sign-off run every one of the 200 extracted samples gave a value.
   * - 27
     - major
     - The first cut's offset budget (4.9 mV by hand, 3.55 mV from a slow
       input ramp on the schematic) was low. The bisection gives 6.50 mV on
       the schematic at tt and 15.49 mV on the extracted cell at ss_cold.
     - The rows stay pending with their figures. The offset model and its
       shift check show which pairs carry the offset (doc/offset.md), and the
       sizer re-sizes them.
     - Rows ``offset_sigma`` and ``offset_spread`` pending;
       ``offset_spread_tt`` gates CI.
   * - 28
     - minor
     - MCP at half width, a survivor of the random fault draw, failed only a
       pending row on the first cut.
     - It now fails gating rows (common_mode_high_ss_cold 4 wrong of 8,
       common_mode_high 3 of 8 at ss_hot, energy 0.692 pJ at ff_hot,
       offset_spread_tt -24.07 mV), so it is planted.
     - Covered by the ``draw_mcp_half_width`` fault on
       ``common_mode_high_ss_cold``.
   * - 29
     - major
     - The offset rows are held at Vcm 0.6 V only. On the schematic at tt
       the offset sigma is 16.6 mV at 0.45 V and 10.6 mV at 1.1 V against
       6.50 mV at 0.6 V, so a cell that meets both rows can still miss its
       budget over the input range of a converter.
     - The offset model prints every corner at 0.45, 0.6 and 1.1 V, and the
       open item ``karlatch:sizing:sizer`` holds the ends for the sizer.
       No limit is changed.
     - Open. The model gives 15.6 and 13.8 mV at the two ends (doc/offset.md,
       section 3).
   * - 30
     - major
     - The offset model follows the comparator up to the latch's first
       decision. At ff the first stage regenerates through the control pair
       before the latch is released and overrides the latch side, so the
       model gives 5.44 and 6.53 mV at ff_cold and ff_hot against 2.36 and
       2.02 mV of 40 schematic samples.
     - The model is held to the schematic bench at every corner, and the two
       ff cases are listed misses with their cause.
     - ``tests/offset_shift.test`` (sigma per corner). The model is
       pessimistic at ff, which binds no offset row (doc/offset.md,
       section 4).

7 Common-mode window model
==========================

Finding 22 of the fourth review concerns the window check, and the window
work brought up findings 31 to 36, all in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - 22
     - major
     - A window check that excuses a point where the model's margin lies
       within its error decides nothing. Within 1.5x of the schematic's
       1.24 ns (tt) and 3.51 ns (ss_cold) every value lands on the same side
       of 2 ns, and ff_cold (1.79 ns) is excused, so the check passes for any
       model.
     - Every one of the 20 points is called right or wrong with no excuse,
       on the extracted netlist and on the schematic, and a call against the
       bench is a listed miss. The decision time is held within 1.25x to
       20 ns transients of the extracted netlist at tt, ss_cold and ff_cold,
       with the extracted wiring in the model.
     - Covered. ``make window`` and ``make window-extracted`` in CI. All 40
       calls agree at commit 24f5a10. The transients gave 1.619, 4.269 and
       2.233 ns against the model's 1.394, 5.320 and 2.521 ns
       (doc/model.md, section 7.5).
   * - 31
     - major
     - The tables hold drain voltages of 0.05 and 0.3 V and nothing between.
       The chord reads a 30/0.5 input device at V_DS 0.1 V 24 % below an op
       run, so the model's MINP lets go of fn too early and the plateau
       comes out 33 to 55 mV high on every corner.
     - A cubic that meets the tabulated output conductance reads the device
       within 4 % and brings the plateaus within 17 to 35 mV, but it moves the
       low end outside 1.25x at ss_cold and ff_cold. It is left out until the
       low end of finding 32 is modelled. No band is widened.
     - Open. Ten plateau cases are listed misses (tests/misses, window).
   * - 32
     - major
     - The low-end decision time of the model is three times too sensitive
       to the capacitance of fn (+44 % against +13.6 % of a 20 ns transient
       for 17 fF on fn and fp at ss_cold). The bench spends its last 0.9 ns
       while lp climbs against MRP and the output inverter switches slowly,
       which the model leaves out, and the model starts the sources at
       0.42 V against 0.30 V.
     - Recorded with its figures in doc/model.md, section 7.5. The sizer
       must keep a guard band on the low-end margin at least the model's
       measured error there.
     - Open. The extracted decision at ss_cold sits at the edge of the
       1.25x band (bench over model 0.80).
   * - 33
     - minor
     - The wiring between fn and fp, and the gate-drain capacitance of the
       control pair, count in the capacitance of fn for the common fall of
       fn and fp, although that fall carries no current through them (2.5 fF
       of the 17.1 fF of wiring on fn). The delay and offset models share the
       sum.
     - Found by reading the model against section 3.2. Not changed, because
       the delay agreement and the offset checks rest on the present sum.
     - Open. Named in the closing note of the window work.
   * - 34
     - minor
     - The window figures of one corner take 41 to 51 ms on one core against
       the 20 ms that the sizer budgets (tests/bench_window.txt). Each end
       follows the trajectory to the decision in 13 to 15 ms, and the reset
       stepping of the source nodes adds 3 ms.
     - The speed work of the sizer (device curves read once, cached bias
       solves) takes it.
     - Open in ``karlatch:sizing:sizer``: medians of 44 to 99 ms after the
       speed work (tests/bench_predict.txt).
   * - 35
     - minor
     - The source-node difference of the extracted cell at 1.1 V is 18 to
       36 % above the schematic's and alternates by 0.1 to 1 mV between
       cycles. sn and sp of the extracted netlist are single named points on
       resistive nets, so the probed value depends on which point the
       extraction named.
     - The model is held to the extracted figure within 1.5x. ff_cold
       (9.31 against 6.06 mV, 1.54x) is a listed miss.
     - Open.
   * - 36
     - minor
     - benches/lowend.sp decides with INP leading only, so an asymmetry of
       the layout between the two sides is not seen by the 1.25x check.
     - The decide bench, which alternates the input, holds both sides in
       the calls.
     - Open.

8 Noise bench
=============

The fourth review also pointed at the noise bench. Its 11 levels must sit
around the cell's own trip point, because a systematic offset of the layout
of a few tenths of a millivolt would otherwise put every level on one side of
a curve only about 0.5 mV wide. The bench finds the trip point first, by the
offset bench's bisection without noise at each corner, and centres the levels
on it. ``make noise-repeat`` checks the centring in CI. It raises the
threshold of MINP by 2 mV on the schematic at tt, so the trip point leaves
zero, and passes only when the trip point has moved by at least 1 mV, the
fitted centre lies within three of its standard errors of the trip point and
the fitted sigma of a trrandom input of 0.30 mV comes back within three
standard errors. In the run of that change the trip point moved to
+1.972 mV, the centre lay 1.19 standard errors above it, and sigma came back
at 0.2788 +/- 0.0216 mV (doc/noise.md, section 4).

The noise work brought up findings 37 to 47, all in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - 37
     - major
     - KLU refuses the noise analysis, and on the extracted netlist it
       stopped with "timestep too small" within a few nanoseconds once an
       input source stepped every few tens of picoseconds (trnoise, trrandom
       and a PWL alike, at tt). A clock edge on a breakpoint of the source
       stopped the run in the same way.
     - The noise deck runs the sparse solver, and its clock edges sit 7 ps
       after the sampling instants of the source. A 20 ps transient step and
       a 50 ps source step keep a level of 40 comparisons near 22 s on one
       core (doc/noise.md, section 2).
     - Covered. The sign-off run measures noise_rms at all five corners on
       the extracted netlist, 292 s a corner.
   * - 38
     - major
     - The reference paper's eq. 17 takes the latch-side devices as the
       main noise source. On the shipped cell the latch devices carry 22 %
       of the input-referred variance at tt, 4.5 % at ss_cold and 1.3 % at
       ff_hot, so a model of eq. 17 alone would miss most of the noise.
     - The noise model keeps the first stage's own noise beside eq. 17, and
       its shares are printed at every corner.
     - Covered by studies/latch_noise.sp (doc/noise.md, section 5), outside
       CI, and by the model's shares (doc/model.md).
   * - 39
     - minor
     - The kit's drain current noise of the latch and release devices at the
       metastable point is 3.1 to 9.0 times 4kT gm. Noise sources sized
       from gm with the long-channel factor of 2/3 understate the latch side
       by a factor of 5 to 13 in power.
     - The latch study sizes each source from the noise of a lone copy of
       the device at its voltages.
     - Covered by the study's printed factors (doc/noise.md, section 5).
   * - 40
     - minor
     - trnoise in ngspice 45 does not repeat with ``.option seed``. Two runs
       of seed 1 gave 0.3282 and 0.2683 mV, so the bench cannot be rerun to
       the same figure and a check against it holds only to its statistics.
     - The CI check of the bench uses trrandom, which repeats. The bench's
       own scatter was measured instead.
     - Covered by studies/noise_spread.tcl: six runs at tt scattered by
       0.96 times the fit's mean standard error (doc/noise.md, section 4).
   * - 41
     - minor
     - The fitted centre of the S-curve lies up to 0.165 mV (ss_hot) from
       the bisection's trip point, several standard errors of the centre.
       The bisection judges the first comparison from the reset operating
       point and the S-curve 40 consecutive ones.
     - Not traced. The levels span +/-2.5 expected sigmas and the centre is
       a free parameter of the fit, so sigma is not moved.
     - Open. The shift is printed at every corner as noise_mean_mv.
   * - 42
     - minor
     - Up to 56 of 440 comparisons at ss_cold had not reached 0.2 and
       0.8 VDD when the clock fell. They are counted by the lower output.
     - The count is printed as noise_late with each fit. A late comparison
       within the S-curve's width is expected near the trip point.
     - Open. No row binds the decision time of a sub-millivolt input.
   * - 43
     - minor
     - The first form of the trrandom check read its figures from the run
       log, while signoff writes a post script's output to post.log, so a
       good run failed.
     - The check reads post.log, and the trip point from the run log.
     - Covered by ``tests/repeat.test`` (figures cases) and
       ``make noise-repeat`` in CI.
   * - 44
     - major
     - The kit's devices use the holistic thermal noise of BSIM4. The
       channel noise of MINP is 1.53 times 4kT gm, and a model with the
       long-channel 2/3 put the static density 1.23 to 1.35 times below the
       bench at every corner.
     - ``karlatch noise-tables`` writes the channel noise of every device
       and corner from .noise of lone devices over the grid of the device
       tables, and the model reads them.
     - Covered. ``tests/noise.test`` holds the table to a .noise run of a
       lone input device within 10 %, and ``make noise-check`` holds the
       model's density to the bench's within 1.3x (0.97 to 1.06 on the
       schematic, doc/model.md, section 8.6).
   * - 45
     - major
     - The noise bench's transient carries only the static density at its
       input and no device noise of its own, so noise_rms leaves out the
       latch and the reset charge that the model puts at 14 to 53 % of the
       variance. A check of the model's total against the bench would fail
       for that reason alone.
     - ``karlatch noise-check`` holds the figure that the bench measures,
       the static density through the model's input weights, to the fit and
       prints the model's total beside it. The totals (0.29 to 0.47 mV) lie
       under the 1.0 mV limit at every corner.
     - Covered by ``make noise-check`` and ``make noise-check-extracted`` in
       CI, with the misses of finding 46 listed.
   * - 46
     - major
     - At the slow corners the bench repeats its previous decision far more
       often than independent comparisons would (416 against 380 of 429 on
       the extracted layout at ss_hot), which steepens the S-curve. The fit
       lies 11 standard errors below the model at ss_cold and ss_hot on the
       extracted layout, and 5 to 9.5 below at ss_hot on the schematic.
     - Not repaired. A comparison of a large input of fixed sign between the
       counted ones would break the memory at the cost of a second period a
       comparison, beyond the noise row's 20 minutes on 2 cores.
     - Open, recorded here and in doc/noise.md, section 7, because the
       pending list may only drop or narrow its locked rows. Five sigma cases are
       listed misses (tests/misses, noise).
   * - 47
     - major
     - The first form of ``make noise-check`` held the model to a trnoise run
       of the schematic, which draws new noise on every run. In a CI run of
       commit f9eccf2 the ss_cold case came out 5.44 standard errors off
       after +1.16 and +2.15 in two earlier runs, so the gate was a random
       draw.
     - The schematic check runs the bench with trrandom of the same rms a
       50 ps step, which repeats with the seed (``karlatch noise-white``).
       The sign-off run's extracted sigma, drawn by trnoise, is printed as a
       score and the density alone gates there.
     - Covered. Two runs of ``make noise-check`` gave the same figures, ss_hot
       a listed miss at +3.61 standard errors (doc/model.md, section 8.6).

9 Layout library and range
==========================

Finding 25 of the fourth review concerns the layout generator ahead of the
sizer, and the layout repair brought up findings 48 to 50, all in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - 25
     - major
     - The generator stopped at four test size sets (no free column for the
       verticals of MEQ), so the sizer's re-sized cell and its candidates
       might not draw. It was one 1.7k-line script with its own size reader.
     - The generator is split into a library of generic procedures
       (layout/lib: rules, sizes, shapes, devices, rows) and a thin cell
       script (layout/comparator.tcl), and reads its sizes through
       ``karlatch::schematic::read_sizes``. The listed misses are repaired at
       their cause (findings 48 to 50). The shipped layout is the same file
       apart from its timestamps.
     - Covered by ``tests/layout_range.tcl``, which builds, checks DRC and LVS
       of and extracts the cell at 13 size sets over the sizer's range (all
       pass, doc/layout_range.md), ``tests/layout.test`` (11 size sets, DRC
       and LVS), ``tests/layout_nf.tcl`` (MTAIL1 at nf 1, 3, 4 and 6) and
       ``tests/layout_sizes.test`` and ``tests/layout_shapes.test`` (the size
       and spacing checks just past each limit).
   * - 48
     - major
     - MCKN, aligned with the clock spine on MTAIL1's gate pad, pushed MEQ off
       the axis whenever MTAIL1 had fewer or narrower fingers. The rise of
       sn was then placed on the mirror of its own pin, across the clock
       spine, whatever column the search tried.
     - MEQ stays on the axis, and MTAIL1's gate pad moves the spine and the
       centre column out instead. The search checks the two legs against
       each other, and the generator stops if the pins of sn and sp on MEQ
       are not mirror images.
     - Covered. sizes_base, probe 22, MTAIL1 at nf 1, 3 and 4 draw DRC and
       LVS clean, and their listed misses are removed (doc/first_cut.md,
       section 8.6).
   * - 49
     - minor
     - With 2 um fingers in MTAIL2 (nf 4 at 8 um, or 4 um at nf 2) its gate
       pad lies above the drain via of MCKP, and the clkb drop ran into the
       clk metal1 at the gate of MCKP.
     - The clkb track runs at the lower of the two heights, and the gate pad
       of MTAIL2 drops to it on metal1 where needed.
     - Covered by the MTAIL2 cases of ``tests/layout_range.tcl`` and
       ``tests/layout.test``.
   * - 50
     - major
     - Input fingers longer than about 23.5 um leave n-diffusion of the first
       row more than 15 um from the rail taps (Magic LU.2), so 60 um inputs in
       two fingers failed DRC while LVS passed.
     - The generator draws a p-tap column beside each input device from the
       VSS rail to the middle rail when the row reaches beyond the rail taps.
     - Covered by input_w60_nf2 of ``tests/layout_range.tcl`` and probe 22 of
       ``tests/layout.test``. Only the first row gets columns, so a tall
       device in the latch or PMOS row is not covered (open).

10 Input changed late in reset
==============================

Two findings came from the decide bench with the input applied late in the
reset phase (doc/first_cut.md, section 8.7).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - 51
     - major
     - An input applied 1 ns before the rising edge repeated the previous
       decision at ss_cold and Vcm 1.1 V, as the outputs reset late.
     - Output reset PMOS MOPR and MONR on CLK.
     - Row common_mode_late, met; 0.2 ns still fails.
   * - 52
     - minor
     - An input changed 0.2 ns before the edge fails at 1.1 V at ss_cold,
       and at ss_hot with 100 ps ramps.
     - None; README states a 1 ns setup.
     - No bench holds it (open).
