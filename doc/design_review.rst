Design review
=============

The plan was broken by reviewers who had no part in it, working concrete cases through it. Each finding
is kept here with its fix and the test or run that covers it. Rows whose part is not built yet say so,
and the part carries the rule when it lands. Rows 10 to 12 are cases from a second reading of the plan,
rows 13 to 17 were found while building the characteriser, row 18 comes from the reading of the issues
for the pi, the solver and the effective capacitance, and row 19 was found while building the invariant
tests, row 20 while reading the reduced SPEF back into OpenSTA, rows 21 to 24 while building the
transient solver, rows 25 to 28 from a fresh reading of it, rows 29 and 30 from the plan's review
of the issues for the effective capacitance, and rows 31 and 32 were found while building it. Rows 33
to 37 are rows 26 and 28 to 31 of the plan's review, which land with the output stage, and rows 38
to 40 were found while building it. Rows 41 and 42 are rows 27 and 32 of the plan's review, which
land with the sink timing through the stage, and rows 43 and 44 were found while building it. Rows 45
to 48 were found while building the SDF and the proof on the unseen nets; row 45 is the fault that
the first unseen run showed, and its mend also settles rows 40 and 44. Rows 49 and 50 are rows 24
and 25 of the plan's review, which land with the second flip-flop and the characteriser's workers,
rows 51 to 54 were found while building them, and rows 55 to 59 come from a fresh reviewer's
reading of that work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The pi fell back to a lumped capacitor whenever y3 < 1e-30 in SI. Every generated net is below
       that (a 200-node chain of 30 ohm and 2 fF has y3 = 3.3e-31), so Ceff became the total
       capacitance and the C1/C2 fault could never be seen.
     - high
     - Lumped only when y2 and y3 are exactly zero; every other net keeps its pi.
     - ``PiModel.NoResistanceIsOneCapacitor`` and ``PiModel.OneOhmOneFemtofaradKeepsItsPi`` on either
       side of the rule; ``PiMoments.MatchTheTreeOrAreListed`` on every case, which also fails on a
       lumped pi; the ``[[fault]]`` entry ``pi_capacitor_swap``.
   * - 2
     - ``*C2_R1_C1`` lists the driver-side capacitor first while the paper's C1 is the driver side.
       Written in the paper's order, 337 fF landed at the driver of a net whose near capacitor is
       68 fF, and OpenSTA read it without a warning.
     - high
     - Fields are named ``near``, ``resistance`` and ``far`` in code; the near one is written first.
     - ``reduce_hand_and_refusals`` (one resistor with 1 fF at the driver, written as
       ``*C2_R1_C1 1 0.1 3.72044``); the ``ReducedSpef`` round trips; the OpenSTA test, where
       ``find_pi_elmore`` on the read file equals ubtau's pi and OpenSTA's own reduction of the detailed
       net agrees with it.
   * - 3
     - Invariant failures were to be listed as misses automatically, so a planted fault would list its
       own failures and pass.
     - high
     - Misses are an exact committed list of ``misses:`` rows; an unlisted miss fails, a listed row
       that passes fails, rows are never patterns.
     - ``Invariants.HoldOnEveryNodeOrAreListed`` on every case, with ``ListedMisses`` tests (a pattern,
       a duplicate or a row without values is refused); the ``[[fault]]`` entries ``elmore_full_path``,
       ``mu3_sign`` and ``spef_femtofarad_as_picofarad`` in ``signoff/ubtau.toml``.
   * - 4
     - An ideal ramp at the driver pin leaves the far capacitance to charge through the wire alone:
       a 200-node chain's far sink came out 10% early in delay and 45% short in slew.
     - high
     - The driver is a ramp behind a Thevenin resistance, proven on 200-node development nets before
       the unseen run.
     - ``benches/ceff`` on the nine 200-node development nets at tt, ss and ff (``reports/ceff.md``):
       with Rd every sink delay is within the limit, and the slews still miss on the heavy nets,
       near sinks as well as far ones, because the ramp behind Rd is short in slew already at the
       driver pin (worst error ratio 1.96 at ff). They stand as ``ceff-thevenin`` rows of
       ``signoff/pending`` until the output-stage driver lands. The unseen run is not made yet
       (``brief:proof-unseen``).
   * - 5
     - Every side state that ``when`` allows was measured, and an opaque latch, a disabled gate or an
       asserted reset gives no crossing, so every cell failed. The push-out rule had no reference on a
       latch's closing edge, a disabled gate or SET_B against RESET_B.
     - high
     - Only sensitising side states are measured, found from the template's ``ff`` group: the data
       values that move next_state for clock arcs, and every clock level and data value while the
       clear pin is asserted. Each constraint kind has its own pass test. Latches and clock gates get
       theirs when those cells land.
     - ``FlipFlopModel`` tests (side states of the template and of a scan mux); the flip-flop pass
       test and bisection tests; signoff ``arcs`` constraint items of sg13g2_dfrbp_1 at every corner.
   * - 6
     - Generated nets exceed the last load index (0.3 pF), and out-of-grid lookups were only counted;
       extrapolated slews reached 5 to 8.6 ns against a 2.5 ns axis.
     - medium
     - Lookups outside the grid are refused unless extrapolation is allowed, then linear on the edge
       segment and counted. The generator's load cap comes with the cases.
     - ``TableLookup`` tests just past each edge, refused and then allowed and counted;
       ``Manifest.LoadsStayWithinTheDriversTable`` on every net of ``tests/cases`` and ``unseen/``
       (0.8 of the 0.3 pF index, two named ``_over`` edge cases past it) and
       ``Generator.ScalesJustPastTheLimit``.
   * - 7
     - ``.ci/run`` failed only on SIGNOFF FAIL or ERROR, but SIGNOFF OPEN exits 0, so a missed
       accuracy row on the pending list would pass CI.
     - high
     - ``.ci/run`` also fails when a pending row names ``reference``, an ``arcs`` delay or slew item
       or a ``spec`` row (``scripts/check-pending``).
     - ``check_pending`` test; every CI run.
   * - 8
     - The 5% unseen-sink limit had no split, and the kit's 7 x 7 grid has midpoint errors of 2.8% to
       3.7% in the first load interval, where the Ceff of small nets lands.
     - medium
     - Budget of 1.5% for table interpolation. A one-time study at tt measures every interval
       midpoint and fixes denser indices in the template.
     - ``reports/grid-study.md`` (four rounds to a 10 x 10 grid, every midpoint within 1.5%); signoff
       ``arcs`` between grid points; the development-net bench draws its input slews off the grid
       (``reports/ceff.md``), but its Ceffs lie between 85 and 192 fF and do not reach the first
       load intervals, which the light nets of the output-stage bench are to cover.
   * - 9
     - CI lines added to 55 of 60 minutes before four fresh fault builds and the repeated solver bench.
     - medium
     - Faults build one test target through ccache on one small case; the solver bench is one
       command, which signoff 1.6c nonetheless runs at each corner (row 24).
     - CI time on two cores in the closing note of each landing; the three faults of this landing
       build one test target through ccache and run it on one case (unbalanced_10_b).
   * - 10
     - NLDM tables give two equations (50% delay, 20-80 slew) for the three unknowns of the driver
       (ramp start, duration, Rd). A 60 ps slew at 50 fF fits a 100 ps ramp with Rd = 0, a step
       behind 866 ohm and everything between, and these give different far-sink timing.
     - high
     - Rd is ln 2 times the change of the table's delay over 1 fF at the pi's total capacitance, as
       OpenSTA's DMP calculator takes it, and stays fixed through the iteration. Only the ramp's start
       and duration are fitted to the 50% delay and the 20-80 slew.
     - ``DriverResistance.IsLogTwoTimesTheSlopeOfALinearTable`` (rise and fall);
       ``RampFit.ReproducesTheTablesOwnClockToQFallAtTwoTenthsPicofarad``; the hand checks of
       ``RampResponse`` and ``EffectiveCapacitance``; the development-net bench (``reports/ceff.md``).
   * - 11
     - The clock-gate hold test accepts a truncated GCLK pulse: GCLK passes 90% on time, then drops
       while CLK is still high, so bisection settles on a runt pulse and an optimistic hold ships.
     - high
     - In the enabled case GCLK must also stay above 90% until CLK falls, with its falling-edge delay
       within 10% of the value at a generous margin.
     - Not built yet (sg13g2_slgcp_1, ``ubtau:liberty:sg13g2_slgcp_1/*/present``).
   * - 12
     - A 0.1 ps margin exceeds the whole Elmore delay of star nodes (0.06 ps) and hides a 40% error
       at the end of a 5-node chain, so the invariant tests would be empty there.
     - high
     - The 0.1 ps floor is for the solver against ngspice only. The invariants allow 0.5% of the
       node's Elmore delay, with ngspice steps and tolerances set to resolve it.
     - ``InvariantChecks`` tests just inside and just past 0.5% of T_D for each check;
       ``TruthBench.TighterRunAgrees`` (largest change 5.8e-5 of T_D against a run with ten times
       smaller steps and tolerances a hundred times tighter, chain_200_a and star_5_a).
   * - 13
     - A deck with an undefined parameter makes ngspice in pipe mode ask "Run Spice anyway? y/n" into
       a buffered pipe and take the session's end marker as its answer, so both sides wait forever.
     - high
     - The session unsets ``interactive``, so ngspice ends on such an error and the read reports it.
     - ``NgspiceSession.UndefinedParameterFailsInsteadOfWaiting``.
   * - 14
     - With a 50 ps step ceiling and the default truncation control, a 19 ps output edge came out
       as 28 ps, while a 2 ps ceiling made every run three times slower. At ``reltol=1e-5`` alone,
       a 40 ps edge of Q_N under a 4 ns input ramp at 1 fF still came out 1.7 ps slow (41.2 against
       39.4 ps at ``reltol=1e-6`` and a 1 ps ceiling), the sign-off's runs gave 39.6 ps, and the grid
       study read such errors as curvature: it grew the slew axis to 18 points without converging.
       (One-off runs of ``decks/ff_clock_to_output.sp`` at tt with the options edited for each run;
       the runs are not kept.)
     - medium
     - ``reltol=1e-5 trtol=0.3`` with a 100 ps ceiling. In the same one-off runs that edge came
       within 0.1 ps of the tight run, and the study then converged at 10 x 10 in four rounds.
     - ``reports/grid-study.md``; signoff ``arcs`` delay and slew items at every corner.
   * - 15
     - Leakage averaged over the last 2 ns of a 6 ns window came out 15 times the kit's (9.4 nW
       against 0.57 nW for the cell at tt, in a trial characterisation on a 2 x 2 grid), because
       internal nodes settle through leakage over microseconds.
     - high
     - Each state is held for 20 us with gear integration. In one-off runs at tt (CLK=0, D=0, Q=1,
       not kept) the supply current after 20 us lay within 0.1% of the operating point of the same
       state.
     - Signoff ``arcs`` leakage items at every corner.
   * - 16
     - Each output was measured with the other one open. The sign-off's runs load every output with
       the table's load, and there Q's clock-to-output delay came out 2.4% faster (245.0 ps against
       the table's 250.9 ps at tt, 174 ps slew, 3.8 fF, in the run of ``signoff run
       signoff/ubtau.toml`` on the libraries of that time; a one-off run of our deck with Q_N loaded
       gave the same 245.0 ps).
     - medium
     - Every output carries the table's load in the delay decks, one instance with one supply; the
       internal energy of an edge goes into the table of each output that switches at it.
     - Signoff ``arcs`` delay and slew items at every corner.
   * - 17
     - The leakage average before an edge failed as a measure when the 100 ps step ceiling left no
       time point inside its window (tt, 18.6 ps slew, 5.2 fF, in the grid study).
     - medium
     - The step ceiling of the delay decks is also at most a sixteenth of the settling time.
     - Every characterisation; a failed measure fails the cell with the deck and point named.
   * - 18
     - Sinks on the five cells that have no written Liberty yet have no pin capacitance, and OpenSTA
       links such a case only as a black box with a warning.
     - high
     - Sinks are inputs of sg13g2_dfrbp_1 (D, CLK, RESET_B) until the other cells are written.
     - ``Manifest.SinkCellsAreInTheLiberty`` on every net of ``tests/cases`` and ``unseen/``;
       ``OpenSta.ReadsAndReducesLikeUbtau`` links every case of ``tests/cases`` from its Verilog with no
       warning.
   * - 19
     - The area between input and output, measured as ``integ par('v(in)-v(node)')``, stops ngspice
       with "More than 99 function calls to par()" on any net of more than 99 nodes (a 200-node chain
       in a trial deck, not kept).
     - medium
     - The difference is formed with ``let`` in the deck's control block and integrated with
       ``meas ... integ``; a missing measure fails the run.
     - Every truth run of ``Invariants.HoldOnEveryNodeOrAreListed``, the 200-node cases included.
   * - 20
     - OpenSTA 3.1 files the pi of a reduced SPEF under the rise edge only. After ``read_spef`` of a
       written ``*R_NET``, ``find_pi_elmore`` on the driver has no fall pi, and the falling CLK to Q
       arc is timed with the load pins' capacitance alone. On chain_200_a the fall delay drops from
       451.8 ps (detailed SPEF) to 157.6 ps (reduced), and on star_5_c, the closest case, from 176.7 to
       170.2 ps. The rise edge agrees to 1.3e-4 (all figures printed by
       ``build/tests/opensta_tests --gtest_filter='Cases/*'``).
     - high
     - None in ubtau, because ``*C2_R1_C1`` has no edge. The pi is written once and is read back
       exactly on rise. A timing run from reduced SPEF in OpenSTA must take its falling driver delays
       from elsewhere (SDF, or the detailed SPEF), which the path proof has to respect.
     - ``OpenSta.ReadsAndReducesLikeUbtau`` on every case, whose ``opensta-read-pi-fall`` check misses
       on each and is listed by name in ``signoff/pending``; the delays of both sessions are printed
       side by side.
   * - 21
     - With the local truncation error taken from divided differences of the node slopes, a chain of
       10k sections (2 kohm and 500 fF in all) under a 50 ps ramp took 6158 steps against 324 for 1k
       sections (a run of ``solver_timing`` before the change). A node whose own time constant is far below the step keeps the trapezoidal ringing in
       its slope, amplified by the ratio of step to time constant, so the control held the step near
       0.1 ps.
     - medium
     - The error comes from divided differences of the node voltages since the latest corner, as in
       SPICE.
     - The chain table of ``reports/solver.md`` (330 to 335 steps from 1k to 100k sections);
       ``TransientStiff.NoRingingAfterAStep``.
   * - 22
     - With longer steps, the crossing placed on the cubic through both ends' voltages and slopes put
       the 50% point of unbalanced_100_c node 1 under the 1 ns ramp at 0.29 ps against ngspice's
       0.63 ps (an error ratio of 3.5, printed by ``solver_bench`` before the fix). The node's own
       time constant is near 1e-18 s, so its slope holds the ringing of row 21.
     - high
     - The crossing is placed on the polynomial through the step's ends and up to two earlier
       voltages of the same segment; the slopes are not used.
     - ``TransientHand.StiffNodeUnderSlowRampTrailsByItsElmoreDelay``; the solver bench on every node
       of every case.
   * - 23
     - ngspice looks for a relative ``.include`` in its working folder before the including deck's
       folder. A bench trial started from a folder that held another ``deck.sp`` took that one as the
       reference, with no message.
     - high
     - ngspice is started inside each job's own folder.
     - Every job of the solver bench and ``NgspiceReference.IsTight``.
   * - 24
     - signoff 1.6c runs a command bench with ``no_corners`` at each of the three corners of
       ``ubtau.limits.toml`` at the same time, so the solver bench costs three times its CPU in CI.
     - medium
     - None in ubtau; the bench is written to run in its own ``SIGNOFF_DIR`` and is cheap enough to
       repeat. The three figures of each run are judged.
     - CI time on two cores in the closing note.
   * - 25
     - The first step after a corner still took its error from the slopes, and a step below 1e-9 of
       TSTOP stopped the run. Decks that ngspice runs were refused: two RC sections with TSTOP of
       10 us, chain_200_a behind a 5 ohm resistor under the step, and a 10 mohm section at the driver
       (time constant 1e-16 s) with TSTOP of 20 ns.
     - high
     - The first step's error is one backward Euler step against two of half the size. The floor in
       seconds is gone; the run fails after 20 million steps or when a step no longer advances the
       time.
     - ``TransientStiff.TinyDriverSectionWithALongStopTime`` at TSTOP of 20 ns and 10 us against the
       closed form.
   * - 26
     - A deck line holding only a form feed, or only carriage returns, crashed the reader (an empty
       card).
     - high
     - Any line of whitespace is blank.
     - ``DeckLines.LinesOfOtherWhitespaceAreBlank``.
   * - 27
     - The input's swing ended at its first reversal, so a 1 mV dip half way up a 0 to 1 V PWL made
       the swing 0 to 0.5 V and the 50% delay 11.4 ps against 15.0 ps at the 0.5 V level (``ubtau
       simulate`` before the fix and ``ngspice -b`` on that deck). A small
       undershoot before the rise made the edge a falling one.
     - medium
     - The swing runs from the value at time 0 to the value farthest from it.
     - ``InputEdge.RunsToTheValueFarthestFromTheStart``.
   * - 28
     - The bench printed its error ratios to four significant digits, so a ratio of 1.00004 would read
       as 1 and meet a limit of at most 1.
     - medium
     - The figures are printed to nine significant digits.
     - ``SolverComparison.FigureJustPastTheLimitIsNotRoundedToIt``.
   * - 29
     - Rd taken as the slope of the table's delay over load leaves no fit on falling outputs at large
       loads. CLK to Q fall at tt, 18.6 ps, 0.2 pF: the slope is 2191 ohm, a step behind it gives a
       20-80 time of 607 ps against the table's 601 ps, and a ramp behind Rd is never faster than a
       step.
     - high
     - Rd is ln 2 times the slope, as in OpenSTA's DMP calculator, and is held at slew / (Ceff ln 4)
       where it would pass that bound. The ramp is then a step, and the report says
       ``rd_limited = yes``.
     - ``RampFit.ReproducesTheTablesOwnClockToQFallAtTwoTenthsPicofarad`` (slope 2191 ohm, no fit with
       the slope alone, the fit with ln 2 of it reproduces delay and slew);
       ``RampFit.ASlopePastTheStepBoundIsLimitedToAStep``;
       ``EffectiveCapacitance.ATableThatBreaksTheStepBoundIsLimitedAndSaysSo``; the "Rd limited"
       column of ``reports/ceff.md`` (no job of the development run was limited).
   * - 30
     - The tables load Q and Q_N alike, and a proof deck with the other output at 1 fF sees CLK to Q
       about 2% slower than the lookup assumed.
     - high
     - The proof decks load the other output with a capacitor equal to the arc's Ceff. A run with the
       other output at the table's smallest load index is reported beside it and not gated.
     - ``benches/ceff``; the section "The other output light" of ``reports/ceff.md`` (chain_200_a,
       CLK to Q rise at tt: the sink's ngspice delay is 918.3 ps with Q_N at Ceff and 927.0 ps with
       Q_N light).
   * - 31
     - Ceff matched to the charge that the pi took by the lumped waveform's 50% time came out short,
       because the pi's own pin crosses later. The cell driving that Ceff crossed 50% at 473.6 ps
       against 558.9 ps for the cell driving the tree (chain_200_b, CLK to Q_N rise at tt), playback
       error ratios of 3.05, 2.52 and 2.93 at tt, ss and ff and sink delay ratios up to 1.56
       (``scripts/ceff-report`` before the fix, with the same slews; the run is not kept).
     - high
     - Each load is taken at its own 50% point: Ceff holds at its 50% point the charge that the same
       source pushed into the pi by the pi's 50% point. The same run then gives playback ratios of
       0.65, 0.62 and 0.59 and sink delay ratios of at most 0.99.
     - ``EffectiveCapacitance.ShieldedFarCapacitorCountsInPart`` (the fixed point holds the pi's
       charge at its own 50% point); the playback column of ``reports/ceff.md``.
   * - 32
     - The damped iteration, half the charge-matched step each time, shrinks the error by
       1 - (1 - slope) / 2 per iteration, where the slope is how the matched charge follows Ceff.
       With the charge matched at the lumped waveform's time (row 31) the slope was 0.73 and
       chain_200_b, CLK to Q fall at tt, took 49 of the 50 iterations; with the matching of row 31 it
       is at most 0.37 and the same net takes 21 (one-off ``ubtau delay`` runs and a fresh reader's
       study over seven nets, none kept).
     - medium
     - After the first damped step, the step is stretched by the secant of the matched charge over
       Ceff, to at most four times the charge-matched step; the same net then takes 5.
     - ``EffectiveCapacitance.OneIterationShortOfTheLimitFailsWithTheLastValues``; the
       ``delay_hand_and_refusals`` refusal after one iteration; the development run, in which every
       job converged.
   * - 33
     - The ramp behind Rd misses the far sinks of long resistive nets. On a 150-node chain of 2.3 kohm
       and 209 fF, CLK to Q rise at tt comes out 4.5% early in delay and 6.9% short in slew, and no
       variant of Rd holds both edges. On the development nets the sink slews of the rising arcs miss
       at every corner and of all arcs at ff (``reports/ceff.md``, slew error ratios up to 1.96).
     - high
     - The output stage of every output is characterised from our own ngspice runs: its DC current
       I(Vgate, Vpin), its pin-to-ground and gate-to-pin capacitances and the internal node's
       waveform at every grid point, in ``lib/CORNER/CELL.stage``. Sinks are timed through it
       (``ubtau delay --driver stage``, the default), with the Thevenin ramp kept for the Ceff
       iteration and as the reported baseline. On the development nets, light ones included, the
       worst sink error ratios with the stage are 0.097, 0.094 and 0.191 at tt, ss and ff (at most
       1% of the sink's value), against 4.70, 5.32 and 4.53 in slew with the ramp.
     - ``CurrentTable.MatchesAnOperatingPoint`` (the table against ngspice's operating point of the
       same two devices); ``CapacitanceTable.MatchesAnAcAnalysis`` (both capacitances against
       ngspice's small-signal analysis at one knot, 1.7098 and 1.2647 fF alike); ``stage_replay_tt``,
       ``stage_replay_ss`` and ``stage_replay_ff``; ``stage_playback_tt``, ``_ss`` and ``_ff``;
       ``reports/ceff-development.md`` and ``reports/ceff.md`` (both drivers per arc class and
       corner); the ``ceff`` bench of ``signoff/ubtau.toml`` on three unseen nets at every corner.
       The ramp's misses stay in ``signoff/pending`` as the baseline's.
   * - 34
     - Internal waveforms kept at 5% steps lose the part of the swing that still drives the output:
       on the 150-node chain a waveform held at 95% puts the far sink 6.5% late, and a literal 100%
       point, which the node reaches only nanoseconds later, gives +4.4% to +5.8%.
     - high
     - The crossings are kept at 5% steps to 95%, then at 97, 98, 99, 99.5, 99.8, 99.9, 99.95 and
       99.99%, with no 100% point.
     - ``GateWaveform.LevelsKeepTheTailAndNoFullSwing``; the ``.stage`` reader refuses any other
       list of levels; ``stage_replay`` rebuilds stored points from the file, at the heaviest grid
       point too, and drives the two devices with them against the raw waveform. Into a lumped load
       that is a weak guard of the tail: a copy of the tt file with every time past 98% pulled in to
       0.1 ps after the one before missed the 0.5% only at CLK to Q_N fall (3, 8) and (9, 9), by up
       to 1.2% (one-off run, not kept). Through the stage on the three 200-node chains at tt, that
       copy moves the far sinks by up to 0.9% in delay and 0.46% in slew (CLK to Q_N fall), against
       at most 0.21% and 0.28% off ngspice with the committed file (one-off ``ubtau delay`` runs
       against the development run's ngspice figures, not kept). A tail lost past 98% is therefore
       seen but is well inside the 5% limit, so no gate catches it.
   * - 35
     - The clear and preset arcs keep their delay and their slew from different side states, so a
       stored waveform and a proof deck can come from different states.
     - high
     - The ``.stage`` file holds, for each arc, the whole grid of every side state that the slowest
       delay or the slowest slew at some grid point needs (row 45). ``ubtau delay`` times each held
       state and keeps each pin's latest delay and slowest slew, and the proof bench runs one deck a
       held state, each read back against its state, and keeps the same.
     - ``KeepSlowest.WaveformFollowsTheKeptDelay`` (delay and slew from different runs, in both
       orders, and a tie); ``stage_replay`` runs each point again in the state the file names, so a
       waveform filed under the wrong state fails it (at tt the replayed clear points are kept in
       CLK=0,D=1 and CLK=1,D=1, the preset points in CLK=1,D=0 and CLK=1,D=1, ``reports/stage.md``;
       a copy of the tt file with the CLK level of every clear and preset state flipped missed at
       three of the four heavy points, by 2.4% to 11.2% in delay, one-off run, not kept);
       ``HeldStates`` tests of ``chooseHeldStates``; ``CeffSideState.AsyncDeckSetsTheStageFileState``
       and ``CeffSideState.DeckThatSetsAnotherStateIsRefused``.
   * - 36
     - A lightly loaded pin overshoots the rails (1.256 V at tt and 1.392 V at ff on a 5-node net),
       so a current table swept only between the rails is left on every edge.
     - medium
     - Both voltages are swept from 0.15 V below ground to 0.15 V above the supply at each corner.
     - ``CurrentTable.HoldsTheOvershootAtFf`` (1.39 V inside, just past 1.47 V refused).
   * - 37
     - A cap of 100 kB cannot hold the waveforms of a 10 x 10 grid.
     - medium
     - The file states its number format (``%.7g``) and units; about 200 kB per cell and corner with
       one side state an arc, and at most 600 kB for the largest cell of the release, is allowed, and
       the README says why the file is a model's tables and not a stored waveform.
     - The committed files of sg13g2_dfrbp_1, with the held side states of row 45, are 283,422,
       284,274 and 255,484 bytes at tt, ss and ff (``reports/stage.md``).
   * - 38
     - A latch node can stop short of its rail within the edge's window. net5, the gate of Q_N,
       reached 1.19960 V (99.97% of the rail) by the end of the window at tt, 18.6 ps and 1 fF,
       so a swing taken from rail to rail had no 99.99% crossing and the first characterisation
       run refused the cell.
     - high
     - The swing is the node's own: its voltage at the edge's start and at the end of its window,
       both stored with the point. The levels are measured on the same run by ``meas`` commands
       after those two values are known, so no transient is added.
     - The characterisation of sg13g2_dfrbp_1 at tt, ss and ff; ``ArcWaveforms.EachLevelBilinearOverTheGrid``
       (the swing's ends are interpolated with the times); the reader refuses a gate that swings
       the same way as its output.
   * - 39
     - Straight lines between the kept levels put the slew of a lightly loaded pin up to 0.87% off
       the raw waveform's (CLK to Q_N fall at tt, 18.6 ps and 1 fF: 31.67 ps against 31.40 ps), past
       the replay's 0.5%. Curvature inside each 5% step is lost; the part below 5% does not matter.
     - medium
     - The waveform is rebuilt as a cubic through the knots with a natural spline's slopes, limited as
       Fritsch and Carlson do so that it never turns back or overshoots. The same point then comes
       out 0.11% off. A plain spline turned back in the long tail of CLK to Q rise.
     - ``stage_replay`` at every corner (worst 0.20%, 0.32% and 0.29% at tt, ss and ff, ``reports/stage.md``);
       ``GateWaveform.StraightCrossingsStayStraight`` and ``GateWaveform.FastEdgeSlowTailNeverOvershoots``.
   * - 40
     - The side state that a clear or preset table keeps can flip between neighbouring grid points,
       and the two states give the latch node waveforms of different shape. RESET_B to Q_N rise at
       tt keeps CLK=1,D=0 at (0, 0) and (1, 0) and CLK=0,D=1 at (0, 1) and (1, 1); in the middle of
       that cell (42.4 ps, 1.95 fF) the interpolated waveform gives the stage a 33.29 ps slew against
       40.75 ps from the raw gate of the slowest state, 18.3% off. Elsewhere the middles of the two
       cells replayed at each corner stay within 1.4%.
     - high
     - Mended with row 45: each held state has its whole grid and is interpolated only within it.
       The middle of that cell now replays within 1.3% in each of the three held states
       (``reports/stage.md``), and its ``misses:`` row is gone.
     - ``stage_replay`` in the middle of two grid cells of every arc at every corner, with a limit of
       1.5% (the table interpolation's share of the budget); its misses must stand in
       ``signoff/pending`` and its listed rows must still miss (``StageBetween`` tests).
   * - 41
     - A falling-edge proof deck that clocks Q high and then low 3 ns later starts the fall from
       1.18 V instead of 1.2 V on a 150-node chain, because the far capacitance is still charging,
       and the measured fall comes out 2% early against every model.
     - medium
     - Every proof deck waits a settling window of 0.5 ns, 1.5 input ramps and 20 kohm times the
       whole load between edges, and every measured node (driver pin, sinks and the other output)
       must start within 0.1% of the supply of its rail at the measured edge, or the run fails.
     - ``CeffStart.ATenthOfAPercentOfVdd`` (0.11% off either rail fails on both sides of it, and
       0.09% inside passes); the development run of ``reports/ceff.md``, where no run failed the check. The
       playback bench holds every node of its decks to the same 0.1% at the gate's first knot.
   * - 42
     - Every planned check ran on heavy nets, where the stage's own capacitance hardly shows:
       0.5 fF more at the root moves the 150-node chain's far sink by 0.18% but the slew of a
       5-node net at 20 ps by 1.97 ps, just inside the 2 ps floor.
     - medium
     - The playback runs on chain_200_b at the middle slew index and on the lightest development net
       (chain_5_c, 10.3 fF) at the first slew index, with a limit of 0.5% or 0.1 ps, for all six
       arc classes at every corner. The development bench adds chain_5_c, star_5_c and
       unbalanced_5_c to the nine 200-node nets.
     - ``stage_playback_tt``, ``stage_playback_ss`` and ``stage_playback_ff`` (worst ratios 0.32,
       0.24 and 0.35 of that limit, every worst on chain_5_c but the ff slew, which is the driver
       pin of chain_200_b on RESET_B to Q fall); the light nets of ``reports/ceff.md``.
   * - 43
     - The stage's run starts at the gate's first knot, where the rebuilt cubic already has a slope.
       The DC point took that slope into the gate-to-pin coupling, so on the hand check of 2 fF
       against 20 fF it put a current of the order of amperes into the pin and left the current
       table before the first step.
     - medium
     - The gate holds before its first knot, so the drive sees no gate slope at time 0 and the DC
       point is the stage's true operating point.
     - ``StageDrive.GateCouplingSharesItsChargeWithThePin`` (the pin starts at the rail within
       1 nV and moves by the charge shared through Cgd within 1e-4 of the supply).
   * - 44
     - A clear or preset table keeps its slew from the slowest side state, while the stage carries
       the state whose delay was kept, so the two drivers time the sinks of one event in different
       states. On chain_5_c, RESET_B to Q_N rise at tt and 519.8 ps, the deck in the stage's state
       (CLK=1,D=1) gives a sink slew of 57.1 ps, the ramp from the table's slew 70.5 ps (error ratio
       4.70), and the same deck with CLK low 71.0 ps (one-off run, not kept). The stage's sink
       slews of these arcs can therefore lie up to a fifth below the slowest state's.
     - medium
     - Mended with row 45: the stage now gives each sink the slowest slew over the held states, as
       the table does, and the proof deck takes the slowest over the same states, so the ramp's
       light-net misses of RESET_B to Q_N rise are gone too.
     - The RESET_B to Q_N rows of ``reports/ceff-development.md`` and ``reports/ceff.md``.
   * - 45
     - The first run on the unseen nets missed at ff: RESET_B to Q_N rise on chain_5_u (Ceff 8.05 fF,
       input slew 177 ps) gave a sink slew of 38.85 ps against 36.39 ps from ngspice in the state
       that the report named (error ratio 1.23). The grid cell's corners kept three side states, and
       ngspice gives 46.2 ps with CLK low and 36.4 ps with CLK high at that point (one-off runs of
       the bench's deck in each state, not kept), so the blend
       followed no state. This is row 40's case on a net lighter than every development net.
     - high
     - The characteriser keeps every state's waveform at every grid point and holds, for each arc,
       the whole grid of the states needed so that the slowest delay and the slowest slew at every
       grid point are each within 0.1 ps or 0.05% of a held state's, chosen greedily in the
       template's order (``chooseHeldStates``). Each state is interpolated only within itself.
       ``ubtau delay`` times every held state and keeps each pin's latest delay and slowest slew, and
       the proof bench runs one deck a held state and keeps the same. The Liberty files came out
       byte-identical. This is the one change to the driver model after the first unseen run, and
       ``reports/ceff.md`` names it.
     - ``HeldStates`` and ``StageFile`` tests; ``HeldStates.EachPinKeepsTheLatestDelayAndSlowestSlewInBothOrders``;
       ``CeffRun.SlowestOverHeldStatesInBothOrders``; the second unseen run of ``reports/ceff.md``
       (worst stage ratios 0.116, 0.091 and 0.221 at tt, ss and ff; chain_5_u is in the sign-off's list).
   * - 46
     - Every unseen net at every corner, with the other output light as well, takes about 45 CPU
       minutes for one flip-flop and 82 for both (``make ceff-unseen``), which does not fit the spec
       stage's share of the CI budget.
     - medium
     - The sign-off runs a fixed list of three unseen nets at every corner (chain_5_u, the lightest,
       and unbalanced_100_u and star_200_u, the most sinks for their run time), every arc class of
       both flip-flops on each, 588 sink, arc and net triples a corner, from the gate list
       ``benches/ceff/unseen_gate.csv``; the spec stage took 9.0 minutes on two cores with it. ``make ceff-unseen`` runs all 18 and writes
       the histograms into ``reports/ceff.md``. A change that breaks only another unseen net is seen
       by that run and not by CI.
     - The ``ceff`` bench of ``signoff/ubtau.toml``; ``reports/ceff.md``; the gate list's tests in
       ``ceff_bench_tests``.
   * - 47
     - The held states are chosen at the grid points only. Between two grid points a state that is
       not held could be slower than every held one by more than the tolerance, and nothing in the
       file shows it, because the file carries no per-state delays.
     - low
     - None. The proof decks run the held states only, so such a case would not show in the proof
       either. The unseen run's worst stage ratios (at most 0.22) leave room for it.
     - ``reports/ceff.md``.
   * - 48
     - SDF has one INTERCONNECT per wire and edge, while ubtau's wire delay depends on the arc that
       drives the net: the clear arc's fall, at its own Ceff and gate waveform, differs from the
       clock arc's. OpenSTA applies the one value to every arc into the net, and the last file read
       wins. OpenSTA also ignores an IOPATH of the wrong edge without a warning.
     - low
     - ``ubtau sdf`` writes one arc (the clock arc by default, ``--arc`` for another), and the
       OpenSTA test compares the arrival at every load with ubtau's sink delay, so a swapped edge or
       a unit slip fails it. Swapping the INTERCONNECT's rise and fall is caught on 50 of the 56
       development nets (one-off run on an edited copy, not kept); on the others the two edges'
       wire delays differ by less than the 1 fs of the written precision.
     - ``sdf_tests``; ``sdf_hand_and_refusals``; ``OpenStaSdf`` in ``opensta_tests`` (every
       in-range net of ``tests/cases`` and ``tests/cases/unseen``).
   * - 49
     - Two budget lines did not match the runs. The fixed sample took 20 to 22 CPU minutes in one
       session, so 10 to 11 minutes at best on two workers, and the sign-off runs the ``no_corners``
       solver bench once per corner, about 4 minutes. A byte-identity test of the split would also
       break on any setting that moves a value, since values are written to six digits.
     - medium
     - The identity runs came first (one worker at every corner, two at tt, all identical), the
       cheaper settings were taken only where they changed no value, and the committed libraries
       were then written again. A clean clone on two cores (``taskset -c 0,1``, empty HOME, commit
       da09b29) took 20.6 minutes in all: build and tests 318 s, the fixed sample on two workers
       203 s against its 11-minute line, and the sign-off 715 s, its checks running side by side
       (logic 365 s and arcs 506 s for two cells at three corners against the 15-minute line for
       six, spec 589 s against 12 minutes, faults 121 s). Logic and arcs grow with every cell, so
       their line will not hold for six cells at this rate.
     - CI time on two cores, from the lap lines of ``.ci/run``.
   * - 50
     - The grid study's point cache was keyed on slew and load alone. A study of sg13g2_dfrbp_2 in
       the same folder would have taken 13 points of its first load column from sg13g2_dfrbp_1
       (the kit gives 243.6 against 189.9 ps CLK to Q rise at 18.6 ps and 1 fF), and a change of
       windows or step ceiling reused stale points with no warning.
     - medium
     - ``points.csv`` starts with a header of the cell, the corner, the template's starting indices
       and an FNV-1a hash of the clock and clear decks, the ngspice options and the settle and step
       rules sampled at 16 slews and loads. A file with another header, or none, is refused with
       both headers printed. The default folder is ``build/run/grid-study/CELL/CORNER``.
     - ``PointCache`` in ``charact_tests``: another cell, corner, deck text and indices each refused,
       a file with no header refused, a matching one reused, and ``RulesFollowTheDecks`` (one added
       comment line in the clock deck changes the key).
   * - 51
     - The output stage of sg13g2_dfrbp_2 at ff was refused: the pin to ground part, the pin's total
       less the gate coupling, came out at -0.0296 fF with the gate at 0.606 V and the pin at
       0.174 V (total 2.3953 fF, coupling 2.4249 fF). The transistor model's capacitances are not
       reciprocal, and where both devices conduct the coupling seen at the pin exceeds the pin's
       own total. The same two triangle runs with a 10 ns leg in place of 1 ns give 2.3953 and
       2.4250 fF (one-off ngspice runs, not kept), so it is the model's, not the measurement's.
     - medium
     - The stage drive only uses the total and the coupling, so the characteriser and the stage
       file's reader now require those two to be positive, at every knot of either table, and let
       the pin to ground part go below zero. A capacitance whose mean is not above zero is kept as
       a table, never as one value.
     - ``StageFile.ReadsAPinPartBelowZero`` and the total just past zero in
       ``StageFile.RefusesWrongCountsAndOrder``; ``StageGrid.CapacitanceKeptAsOneValueUpToItsSpread``;
       the sg13g2_dfrbp_2 rows of the effective-capacitance proof at ff.
   * - 52
     - The clear of sg13g2_dfrbp_2 at ss outlasts the window of the settle rule: at 18.6 ps and
       1 fF, RESET_B to Q takes 454 ps of its 488 ps, and Q is still at 0.148 V when the window
       ends, so the cell was refused.
     - medium
     - A clear or preset run whose outputs or stage gates are not within 10% of their rails at the
       end of the edge's window, or whose delay or slew crossing falls after it, is made again with
       that window doubled, twice at most. The preparation and the step ceiling stay as the rule
       gives them, so the stretch only moves the end of the run: at the point above, the window at
       one, two and eight times gives the same delays (453.557 and 322.783 ps) and slews to the
       last printed digit (one-off ngspice runs of the written deck, not kept). The characteriser
       prints how many runs needed it (4 of 440 for sg13g2_dfrbp_2 at ss, none for sg13g2_dfrbp_1,
       whose libraries came out byte-identical), and the run records its stretch so that the stage
       replay cuts the raw waveform from the same window (row 55). A longer preparation as well
       (the whole settle eight times) moves the same delays by up to 0.3% (454.9 against 455.9 ps
       for Q), because the Q_N stage gate then starts 0.6 mV nearer its rail; the rule's
       preparation stays, which is part of the step noise of row 53.
     - The count line of ``ubtau characterize``; the arcs check of ``signoff run``.
   * - 53
     - A cheaper setting may be taken only where it moves no value by more than 0.1%, judged
       against today's run. Today's run is not converged to that: reltol 1e-6 with a 25 ps step
       ceiling moves the 1 fF slews by up to 0.49% and a 50 ps ceiling by 0.31%. Any setting that
       changes the time steps, tighter or looser, fails the rule on step noise alone.
     - low
     - Only savings that leave every value exactly as it was were taken (the windows and the
       guessed start of the searches), so the goal of 5 CPU minutes a cell and corner is not
       reached (9.8 to 10.6). A converged reference to judge settings against is not built.
     - ``reports/characterisation.md``.
   * - 54
     - A search that starts from a guess simulates its tight end only when its walk reaches it,
       and its result equals the search from both ends only when the pass test is monotone. A
       tight end that passes behind failing grid points, or a pass test that flips back, would no
       longer be seen.
     - low
     - None. The generous end is still simulated first, and every committed library of
       sg13g2_dfrbp_1 came out byte-identical with the guessed start at all three corners. A
       constraint whose pass test is not monotone would be wrong with either search, since the
       bisection from both ends also assumes one flip.
     - ``BisectionWithGuess`` in ``charact_tests`` (every guess interval, both orientations and the
       pulse bracket, bit-identical to the plain search); the byte-identical libraries.
   * - 55
     - The stage replay cut a stretched run's raw gate waveform from the rule's window, which ends
       before the clear starts, so it replayed a flat gate (1 to 3 mV) and failed on the committed
       ss file of sg13g2_dfrbp_2 at point (0, 0).
     - medium
     - The clear run records its stretch and ``rawWaveform`` takes the window from it. The retry
       first stretched the preparation and the step ceiling as well; it now stretches only the
       window after the edge (row 52).
     - ``stage_replay`` of sg13g2_dfrbp_2 at ss (``reports/stage.md``).
   * - 56
     - A run is accepted when its outputs and stage gates are within 10% of their rails at the end
       of the window, so a gate edge cut short at 96.6% or 93.5% of its swing (sg13g2_dfrbp_2 at ss,
       point (0, 2), unstretched) is written into the stage file as if complete, and its energy
       leaves out the tail (8.7% low in the worst side state, 0.55% in the kept table value).
       Replacing two such points with settled waveforms moves ``ubtau delay`` sinks on chain_5
       nets by 1.2 ps (0.25% to 0.33%).
     - low
     - None yet. Judging the end within 0.1% of the rail would stretch more runs of both cells and
       change their stage files and energies, so it waits for a run of every library.
     - Found by a reviewer's probes on edited copies (not kept).
   * - 57
     - The grid study's point cache key left out the values the decks are filled with other than the
       options (thresholds, supply, the kit's file paths), the step ceiling of a sixteenth of the
       settle, and the runs' own code, and a line cut short by a stopped study was read as a smaller
       number.
     - low
     - The key now hashes every deck value, the ceiling rule and a rules version, and a file whose
       last line has no newline is refused. The contents of the kit's model files and the ngspice
       version are still not in the key.
     - ``PointCache.LineCutShortIsRefused``; ``PointCache.RulesFollowTheDecks``.
   * - 58
     - The test that one and three workers write the same bytes used one constraint point and one
       pulse slew, so no search waited on its neighbours and the guessed start was never run
       with workers.
     - low
     - The test template has 2 x 2 constraint tables and three pulse slews, with three search
       steps; the test takes about 45 s.
     - ``Workers.OneAndThreeWriteTheSameBytes``.
   * - 59
     - The characteriser writes the Liberty before the stage file, so a stage file refused at
       writing leaves a Liberty without one; tables of different voltage ranges are refused by the
       stage file's reader without file and line; when two jobs fail, only the first by index is
       printed; a hung ngspice stops the pool with no limit.
     - low
     - None. Each still fails the command, and only the message or the leftover file is wanting.
     - Found by a reviewer's probes (not kept).
   * - 60
     - The output stage of sg13g2_dfrbp_2 misses its replay limits near the first grid point: at
       (0, 0), CLK to Q_N fall, the rebuilt gate gives a slew 0.70% to 0.85% off the raw gate's
       (limit 0.5%), and between (0, 0) and (1, 1), at 42.4 ps and 1.97 fF, every arc class misses
       in slew by 1.57% to 2.82% (limit 1.5%), at every corner. The pin switches while the gate
       crosses a shoulder between its 60% and 70% levels, which the cubic between those knots does
       not follow, and the shoulder moves up one or two levels between the loads 1 and 3.863 fF.
     - medium
     - None yet; the 21 rows stand in ``signoff/pending`` as misses, and ``stage_replay`` now lists
       grid points (``stage-point``) as it lists cell middles. More waveform levels between 60% and
       70% (the raw samples there bring the grid point to 0.011% at tt) or a load index between 1
       and 3.863 fF would mend it, and either changes the libraries. The unseen nets give the cell
       a Ceff of 7.87 fF at the least (chain_5_u, CLK to Q fall at ss), past that interval, and
       its proof there is within 0.27 of the limit.
     - ``stage_replay_dfrbp_2_tt`` (points (0, 0) and (0, 0) to (1, 1)); ``reports/stage.md``.
   * - 61
     - sg13g2_dfrbp_2's Q depends on the load of Q_N far more than sg13g2_dfrbp_1's. With Q_N at the
       smallest load index in place of Ceff, ngspice's sink delays of CLK to Q rise and RESET_B to
       Q fall come out up to 6.1% earlier (against 3.2% for sg13g2_dfrbp_1), while the tables and
       the stage, characterised with both outputs at the table's load, cannot follow. On the
       unseen nets these light runs reach error ratios of 1.12 in delay and 1.30 in slew (CLK to Q
       rise at tt and ss), where sg13g2_dfrbp_1 stays within 0.63.
     - medium
     - None. The light runs are reported and not gated, as for the first cell; the gated runs load
       the other output with the arc's Ceff, as the tables do. A model of the other output's load
       would need tables that NLDM has no axis for.
     - "The other output light" in ``reports/ceff.md``.
   * - 62
     - A RESET_B pulse of the min_pulse_width table left Q set with CLK high; the search ran with
       CLK low only.
     - high
     - The search runs every CLK and D state and keeps the longest width.
     - ``pulse_check_sg13g2_dfrbp_1``, ``pulse_check_sg13g2_dfrbp_2``.
   * - 63
     - Constraint and pulse-width tables on the kit's three slews, searched to 17 ps, missed 5%
       or 2 ps between grid points.
     - high
     - A 0.5 ps search; indices from the grid study's rule.
     - ``constraint_check_sg13g2_dfrbp_1_tt``; ``reports/constraint.md``.
   * - 64
     - The CLK pulse widths were searched capturing 1 only; a low pulse of the table's width
       capturing 0 pushed Q and Q_N out 26 to 35% at fast slews (tt, ss).
     - high
     - Each clock pulse is searched capturing 0 and 1, and each slew keeps the longest.
     - ``constraint_check_sg13g2_dfrbp_1_tt``; ``constraint_check --tables CLK/min_pulse_width``.
