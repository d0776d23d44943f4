# ubtau

ubtau is a net-analysis kit for the IHP sg13g2 sequential cells. It characterises the flip-flops, latches and clock gates with ngspice into Liberty, reads RC trees from SPEF, computes their moments, Elmore bounds, pi models and effective capacitance, times every sink through the cell's own characterised output stage, and writes reduced SPEF and SDF. Every figure is checked against ngspice and OpenSTA.

So far it carries the characteriser with the two plain flip-flops, sg13g2_dfrbp_1 and sg13g2_dfrbp_2, at the three corners tt, ss and ff, and the net analysis for them: the generated test nets, the SPEF reader and the moment engine with its invariants against ngspice, the pi models and the reduced SPEF, the transient solver, the effective capacitance with the sink timing through the output stage, the SDF, and the proof on the unseen nets under the sign-off. The parts still to come (the other four cells, the path proof, the next release) are listed in `signoff/pending`.

## Two commands

```
make run     # characterise sg13g2_dfrbp_1 at tt into build/lib/tt/sg13g2_dfrbp_1.lib and .stage
make test    # build and run every test
```

Both install the Debian packages they need (`scripts/install-packages`, as root), configure and build with CMake. `make run CELL=... CORNER=ss` takes another cell or corner, and `make library` writes the committed copy under `lib/`.

## What the machine must have

| tool | used for |
|---|---|
| `signoff` | the project's sign-off, `signoff run signoff/ubtau.toml`; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, one process of one thread per worker |
| the ihp-sg13g2 kit in `$PDK_ROOT` | netlists, `cornerMOSlv.lib`, its `.spiceinit` and the shipped Liberty headers |
| OpenSTA (`sta`) and Yosys | read and map the written libraries |

The Debian packages are CMake, g++, ccache, Eigen, Boost (program_options), GoogleTest (`libgtest-dev`), jq and rsync. Every package named in the project's requirements is served by Debian, so none was replaced.

## How a cell is characterised

`ubtau characterize --cell CELL --corner CORNER --workers N` reads our Liberty template `cells/CELL.lib` (pins, `ff` group, timing groups with no tables, the index templates) and runs the SPICE decks of `decks/` on N ngspice sessions of one thread each, in the run folders `build/run/CELL/CORNER/w0`, `w1` and so on. Each check kind (clock to output, clear and preset to output, data constraint, recovery and removal, pulse width, input pin, leakage, output stage) is a class in `src/charact` that cuts its work into jobs: a grid point over all its side states, one constraint search, one pin. A pool hands the jobs to the sessions and puts every result in its slot, so the written library is the same for any N and any order of finishing (`Workers.OneAndThreeWriteTheSameBytes`). `make run` and `make library` use two workers. At the end the command prints the transients and the CPU seconds of each check kind, read from each ngspice process. The header, its units and thresholds come unchanged from the kit's shipped Liberty of the same corner; no table or value is taken from it. The decks simulate the kit's schematic SPICE netlist of each cell, which has no layout parasitics, so the tables describe that netlist and not the drawn cell.

| corner | models | vdd | temperature | header from |
|---|---|---|---|---|
| tt | `mos_tt` | 1.20 V | 25 C | `sg13g2_stdcell_typ_1p20V_25C.lib` |
| ss | `mos_ss` | 1.08 V | 125 C | `sg13g2_stdcell_slow_1p08V_125C.lib` |
| ff | `mos_ff` | 1.32 V | -40 C | `sg13g2_stdcell_fast_1p32V_m40C.lib` |

Delay and slew tables are measured at every grid point in every sensitising side state, and the slowest is kept; every output carries the table's load, as in the sign-off's own runs. Constraints come from a bisection that halves its bracket until it is at most 0.5 ps wide (`bisectionSteps`; 11 to 16 halvings over the brackets of the kit's slews), and the table takes its passing end. It starts at the 1/64 interval of its bracket that the points before it in the table predict (a plane through three neighbours, a line in a pulse-width table) and walks from there, which for a pass test that is monotone ends exactly where a bisection from the two ends would, in about 11 runs in place of 13 to 18; the points of a table wait for the ones they read, so the guess never depends on the workers. A point passes when the outputs reach their value with a clock-to-output push-out of at most 10% of the same arc at a generous margin (removal: the outputs stay cleared). The pulse width of a clear or preset pin is searched in every state of CLK and D, and each slew keeps the longest width: with CLK high the closed master latch holds its state against the pin, so that state needs the longer pulse. The clock's high and low pulse widths are searched capturing 0 and capturing 1, the flop first set to the other value by an earlier capture, and each slew keeps the longest. `pulse_check` (in `benches/pulse`, ctest `pulse_check_CELL`) pulses each clear or preset pin of a written library for exactly its table's width at every slew of the table, in every state of CLK and D, at tt, ss and ff, and every output must end at its forced level; a pulse that does not must stand in `signoff/pending` as a `misses:` row. `constraint_check` (in `benches/constraint`) looks at every setup, hold, recovery, removal and min_pulse_width table of a written library between its grid points: at the midpoint of every interval, along each axis at each grid point of the other, and at the centre of every grid cell (and at each grid point of the clock's pulse widths), it runs the characteriser's own pass test (`pointTests` of the check kinds, every side state that the table takes the greatest over) at the two ends of the specification's bound around the table's interpolated value, 5% of the searched value or 2 ps, whichever is larger. The table is within the bound there when every state passes at the far end and one fails at the near end; a point that is not is searched in full and its error printed. A table and corner past the bound must stand in `signoff/pending` as a `misses:CELL/PIN/TIMING_TYPE/TYPE/CORNER-between` row, except a clock pulse too short for one captured value, which stands as `misses:CELL/CLK/min-pulse-width-low-capture-0` (or `-high`, `-capture-1`) over every corner. The ctest `constraint_check_sg13g2_dfrbp_1_tt` runs the hold of D falling and the pulse widths of CLK and RESET_B of sg13g2_dfrbp_1 at tt, and `make constraint-report` every table of both cells at tt, ss and ff into `reports/constraint.md`. Pin capacitance is charge over swing, leakage is measured per state of the template, and internal energy is the supply's less leakage and, on a rising output, the load's CV². Any failed run or measure fails the cell with the deck and point named, and nothing is written. A clear or preset run whose outputs or stage gates have not reached their rails at the end of its window is made again with the settle time doubled, twice at most, and the command counts such runs: 4 of the 440 runs of sg13g2_dfrbp_2 at ss needed it, none of sg13g2_dfrbp_1.

The grid of the delay tables comes from a study at tt (`ubtau grid-study`, `reports/grid-study.md`). It measures the midpoint of every interval of every delay and slew table, along each axis and at the centres, and adds index points until each midpoint lies within 1.5% of linear interpolation. Starting from the kit's 7 x 7 grid it converged in four rounds at 10 x 10 for sg13g2_dfrbp_1 and in five rounds at 10 x 11 for sg13g2_dfrbp_2 (loads up to 0.6 pF), mostly by splitting the first load interval, where the slews bend most. The study keeps its points in `points.csv` of its run folder (`build/run/grid-study/CELL/CORNER`), under a header of the cell, the corner, the starting indices and a hash of the decks, the ngspice options and the window and step rules; a study that finds another header there stops and prints both.

The constraint and pulse-width grids come from the same rule with the specification's bound, 5% or 2 ps, in place of 1.5%, judged by `constraint_check` on the libraries of each round: each midpoint past the bound adds itself to its axis, and a centre past it adds to the axis whose edge midpoints are further off (`GridStudy::refinement`, with the bound's 2 ps as a floor). From the kit's three slews it took five rounds: 0.2675 and 1.512 ns on every axis; then 0.1431, 0.3919 and 1.014 on both constraint axes, 2.01 on the clock's and 0.1431 on the pulse axis; then 0.08085 and 0.7652 on both constraint axes and 0.08085 on the pulse axis; then 1.263 on the clock's axis, for two midpoints of the setup of D falling of sg13g2_dfrbp_1 at ss just past 2 ps. The constraint tables are 10 x 12 (the constrained pin's slew, then the clock's) and the pulse-width tables have 7 slews, the same for both cells. Rounds one, two and five ran both cells at tt, ss and ff, and where both ran the two cells asked for the same points; round three ran sg13g2_dfrbp_1 at the three corners, round four sg13g2_dfrbp_1 at the three corners and sg13g2_dfrbp_2 at tt. Every class of arcs is held to the specification's bound; none has a wider one.

## Nets, moments and bounds

`ubtau moments NET.spef` reads one detailed net, roots the tree at the driver pin (the `*CONN` pin of direction O) and writes one CSV row a node: `m1`, `m2`, `m3`, `elmore`, `sigma`, `mu3`, `skew`, `lower_bound` and `ln2_estimate`, all in SI (s, s², s³). With `--simulate` it also runs ngspice on the same wire under a step and adds the simulated `t50` and `slew_10_90` beside `sigma_as_rise`; these are for comparison and nothing is gated on them. `reports/moments.md` (written by `scripts/moments-report`) sums them up over every case: the measured 10-90 slew runs at about 2.1 to 2.2 times sigma at the median node.

The moments follow "The Elmore Delay as a Bound for RC Trees with Generalized Input Signals", section II: m_q = (-1)^q / q! times the integral of t^q h(t), so m1 = -T_D. Each order takes two passes over the preorder arrays, the downstream charge going up and the moment coming down. The central moments are mu2 = 2 m2 - m1² and mu3 = -6 m3 + 6 m1 m2 - 2 m1³, and the lower bound is max(T_D - sigma, 0). The driving-point admittance moments y1..y3 come from the same sums.

The reader takes IEEE 1481 detailed nets with `*NAME_MAP`, `*PORTS` and the header units, and reduced nets (`*R_NET`) in a file of their own. It refuses a coupling capacitor, a loop, a node with no path to the driver, a second driver, a zero or negative resistance, a negative capacitance, a missing unit and any line it cannot parse, naming the file and line, and then writes nothing.

### Test nets

`ubtau cases` writes the nets of `tests/cases/` and `tests/cases/unseen/` from fixed seeds, one seed a net, listed with topology, size and load in each folder's `manifest.csv`. There are chains, stars (one segment to a hub, then branches) and unbalanced trees (one subtree takes most of the nodes at every split) of 5 to 200 nodes, with segments of 1 to 30 ohm and nodes of 0.05 to 2 fF. The driver is Q of sg13g2_dfrbp_1 and the sinks are its inputs. Node capacitances are scaled so that the wire plus 5 fF a sink is at most 0.8 of the last load index of the driver's table (0.24 pF); `star_200_over` and `unbalanced_200_over` are kept past that as edge cases. The SPEF files use FF or PF, OHM or KOHM, some with a name map. Each net is also written as a SPICE subcircuit in SI straight from the generator (`NAME.sp`), and every ngspice run uses that deck, so no reference passes through the reader. A Verilog module per net (`NAME.v`, the driver and sink instances with the net named as in the SPEF) lets OpenSTA link the case. The OpenSTA test links those of `tests/cases`, and the unseen nets are not given to OpenSTA yet. A test regenerates every file and compares the bytes.

### Invariant tests

`Invariants.HoldOnEveryNodeOrAreListed` runs ngspice in batch on the truth deck of every net of `tests/cases` for a step and 0-100% ramps of 10, 50, 200 and 1000 ps (`reltol=1e-6`, `abstol=1e-15`, `vntol=1e-9`, `chgtol=1e-22`, a step ceiling of a hundredth of the sum of path time constants or 1/2000 of the ramp, at most 1 ps). On every node it checks:

| check | holds when |
|---|---|
| `lower-INPUT`, `upper-INPUT` | max(T_D - sigma, 0) <= t50 <= T_D |
| `mu2`, `mu3` | mu2 and mu3 are not below -1e-12 of m1² and abs(m1)³ |
| `additive` | the parent's mu2 and mu3 plus those of the parent-to-node stage, computed on its own, equal the node's to 1e-9 |
| `area-INPUT` | the integral of v(in) - v(node) equals T_D |
| `gap-rise-INPUT` | (T_D - t50) / T_D is no larger than at the next faster input |
| `gap-path-INPUT` | (T_D - t50) / T_D is no larger than at the parent |

Every comparison with ngspice allows 0.5% of the node's Elmore delay (in gap units, 0.005). `TruthBench.TighterRunAgrees` shows that the reference is well inside that (its printed figures, from `ctest --test-dir build -R TruthBench -V`): ten times smaller steps and tolerances a hundred times tighter move no delay or area by more than 5.8e-5 of T_D on chain_200_a and star_5_a. A miss stands in `signoff/pending` as an exact row `misses:CASE/NODE/CHECK` with its values. A miss that is not listed fails, and so does a listed row that passes or a row with a `*`. The gap along a path is not a theorem for every edge, and the two listed misses are both of that kind.

Four faults are planted as patches in `tests/faults/` and run by `signoff run` as `[[fault]]` entries: the Elmore sum with each node's full path resistance, the 6 m1 m2 term of mu3 negated, a SPEF capacitance in FF read as PF, and the two capacitors of the pi swapped. Each builds only its test target (`invariants_tests` or `pi_tests`) in a fresh `build/fault` of the copy, through ccache, and runs it on `unbalanced_10_b`.

## Pi models and the reduced SPEF

`ubtau reduce NET.spef --lib LIB` writes a reduced SPEF with one `*R_NET` a net. The driving point of each tree is matched by a pi (O'Brien and Savarino, as cited in Lemma 2 of the Elmore bound paper) from its first three admittance moments, where y1 is the total capacitance, y2 < 0 and y3 > 0:

| value | formula | written as |
|---|---|---|
| far capacitor | y2² / y3 | third number of `*C2_R1_C1` |
| resistance | -y3² / y2³ | second number |
| near capacitor (at the driver) | y1 - far | first number |

SPEF and OpenSTA call the near capacitor C2 and the far one C1, the paper the other way round, so the code says `near` and `far`. Only a net with no resistance at all (y2 and y3 exactly zero) becomes one capacitor, and the command says so on standard error. Every other net keeps its pi, because y3 is far below 1e-30 in SI on every real net. Moments that no RC tree can have (y1 <= 0, y2 > 0, y3 < 0) are refused with the net named. `*LOADS` carries each load's Elmore delay in `*RC`. The header keeps the input's capacitance and resistance units (FF or PF, OHM or KOHM, any other unit is written in FF or OHM), its divider, delimiters and name map. A net driven by a port is refused, because `*CELL` needs the driving cell, and a refused net leaves no file.

OpenSTA takes a reduced pi as the whole load of the driver and adds no pin capacitance to it. So each written pi and `*RC` includes the input capacitance of the load pins from the Liberty given with `--lib` (the `capacitance` attribute, or `rise_capacitance` or `fall_capacitance` with `--pin-capacitance`), and the file's header comment says so. A sink on a cell that no Liberty given has is refused. The moments of the wire alone are the paper's RC tree and stay in `ubtau moments`.

`PiMoments.MatchTheTreeOrAreListed` forms the pi of every case, on the wire alone and with the load pins, and compares its own moments in closed form (y1 = near + far, y2 = -R far², y3 = R² far³) with the tree's to 1e-9 relative. A miss would stand as a row `misses:CASE/drv:Q/pi-moments-wire` or `pi-moments-pins`, and none misses.

### Reading it back in OpenSTA

`OpenSta.ReadsAndReducesLikeUbtau` runs two OpenSTA sessions on every case of `tests/cases` (`sta/reduced_net.tcl` and `sta/detailed_net.tcl`, which share `sta/net_setup.tcl`). Each links the case's Verilog against `lib/tt`, reads one SPEF, times the path through the driver and prints its values on lines that begin with `result`. Any line with a warning or error fails the test.

| check | compares | within |
|---|---|---|
| `opensta-read-pi-rise`, `opensta-read-pi-fall` | `find_pi_elmore` after reading ubtau's reduced SPEF, against the written pi | 1e-6 |
| `opensta-read-elmore` | `find_elmore` to each load, against its `*RC` | 1e-6 |
| `opensta-reduction-rise`, `opensta-reduction-fall` | OpenSTA's own reduction of the detailed SPEF, against ubtau's pi with `rise_capacitance` or `fall_capacitance` | 1e-3 |

OpenSTA reduces each edge with that edge's pin capacitance, so the second computation is compared per edge rather than against the mean `capacitance`. On the 56 cases the largest differences were 8.5e-8 (read pi), 9.0e-8 (read Elmore) and 1.3e-7 (OpenSTA's reduction, star_10_c), all at the float precision that OpenSTA stores (`build/tests/opensta_tests --gtest_filter='Cases/*'`).

OpenSTA 3.1 keeps a reduced pi under rise only, so `opensta-read-pi-fall` misses on every case and stands in `signoff/pending` once a case. The test also prints the CLK to Q delay at the driver from both sessions side by side (same command as above). Rise agrees to 1.3e-4, while fall from the reduced file sees only the load pins and comes out 4% (star_5_c) to 65% (chain_200_a) early (design review row 20).

## Transient solver

`ubtau simulate DECK.sp [--nodes a,b] [--output FILE]` runs the same deck text as ngspice and writes, for every node but ground and the input (or for the nodes named), the 50% delay from the input's 50% point and the node's own 20-80 and 10-90 slews as CSV in ps. For chain_200_a under the 50 ps ramp (the deck that `scripts/solver-report` times) the row of the far sink is:

```
node,delay_ps,slew_20_80_ps,slew_10_90_ps
t_s1_clk,220.597941,319.775681,510.482943
```

The levels are shares of the input's swing, which runs from the source's value at time 0 to the value farthest from it, and each is taken at its first crossing in that direction. A node that never crosses a level before TSTOP is an error.

It reads a SPICE subset: R, C to ground, one V source to ground (DC, PWL or PULSE with ngspice's defaults), `.subckt` of these with `X` instances, one `.tran` and `.end`, with SPICE's scale suffixes. Nodes inside an instance are named as ngspice prints them (`xnet.chain_200_a_1`). Anything else is refused with the file and line, and so are a PWL whose times do not increase, a missing `.tran` or `.end`, a capacitor between two nodes, a second source, a source across a node with only capacitors, a loop of resistors and a node with no DC path to the input. TSTEP of `.tran` is a print step and does not bound ubtau's step; TMAX does when it is given.

The resistors form a tree from the driven node, so each step is solved by one elimination from the leaves to the root and one back, in O(N) with no fill. The integration is the trapezoidal rule with two backward Euler steps after every corner of the input. The local truncation error of every capacitive node must stay below 1e-6 of the input's swing. It comes from divided differences of the node voltages since the latest corner, as in SPICE, and on the first step after a corner, which has no earlier point, from one backward Euler step against two of half the size. The step grows at most twice and shrinks at most five times a step. Error estimates from the node slopes are not used, because on a node whose own time constant is far below the step the slope carries the trapezoidal ringing (design review rows 21, 22 and 25). A crossing is placed on the polynomial through the step's two ends and up to two earlier points of the same segment. The run stops at TSTOP or once every node has crossed every level. It fails after 20 million steps, accepted and rejected, and when a step becomes too small to advance the time.

### Against ngspice

`benches/solver` (the `solver_bench` program) simulates every case of `tests/cases` under the step and the four ramps, with `ubtau simulate` and with `ngspice -b` on the same `deck.sp`. The ngspice side includes the deck with `reltol=1e-6 abstol=1e-15 vntol=1e-9`, and the deck's `.tran 0.1p STOP` caps its step at 0.1 ps. Every node is compared, and the error ratio is |ubtau - ngspice| over 0.5% of the ngspice value or 0.1 ps, whichever is larger. `signoff run` takes `delay_error_ratio`, `slew_error_ratio` and `points_compared` from it against `signoff/solver.limits.toml`. A failed run, a failed measure, an unparsed CSV line or a node set that differs stops the bench with an error.

`reports/solver.md` (written by `scripts/solver-report`) holds the figures of one run, the worst node of each input with both values, and the run times.

`NgspiceReference.IsTight` shows that the reference is tight and that looser settings are not. On chain_200_a under the step, ngspice at its default tolerances with a print step of STOP/100 misses the reference by an error ratio of 9.7, while a run with tolerances ten times tighter and half the step agrees to 0.0083. Most of the reference's accuracy comes from the 0.1 ps step cap: the defaults at TSTEP 0.1 ps agree with the reference (the settings table of `reports/solver.md`).

signoff 1.6c runs a `no_corners` command at each of the three corners of `ubtau.limits.toml`, at the same time, so the bench runs three times in CI with two workers each.

### The output stage

Every output of these cells is driven by a plain inverter: two devices whose drains are the pin and whose gates share one internal node (`net1` for Q of sg13g2_dfrbp_1, the slave latch node `net5` for Q_N). The characteriser reads that pair from the kit's netlist and refuses a cell whose output is driven any other way. Beside each Liberty it writes `lib/CORNER/CELL.stage`, the tables of that inverter at the corner. They are a model's tables, like the current vectors of a CCS Liberty, and not a stored simulation result; ubtau alone reads them, because neither OpenSTA nor Yosys reads such a model.

| table | how it is measured |
|---|---|
| DC current I(Vgate, Vpin) into the pin | `decks/stage_current.sp`: a DC sweep of the two devices with the corner's models, temperature and supply, both voltages from 0.15 V below ground to 0.15 V above the supply, because a lightly loaded pin overshoots the rails. The grid starts at 16 points a side and is refined until bilinear interpolation at the centre of every cell lies within 0.5% of the largest current, checked by a second sweep at those centres (`grid_error` in the file). |
| pin to ground, gate to pin capacitance | `decks/stage_capacitance.sp`: one node held, the other driven up and down at the same slope. At each level the DC current is the same on both legs, so half the difference of the pin current over the slope is the capacitance. Each is kept as a table over both voltages, or as one value when it varies by no more than 5% between the rails. |
| internal waveforms | the same clock-to-output and clear or preset transients that fill the delay tables. At every grid point the internal node's voltage at the edge's start and at the end of its window is measured, and then, on the same run, the time from the input's threshold at which it crosses 5%, 10%, ... 95%, 97, 98, 99, 99.5, 99.8, 99.9, 99.95 and 99.99% of that swing. A latch node can sit just short of its rail for hundreds of picoseconds while the output still moves, so the swing is the measured one and there is no 100% point. |

ubtau rebuilds a point's waveform as a cubic through the kept levels with the slopes of a natural spline, limited so that it never turns back or passes a level (Fritsch and Carlson), and interpolates the crossing times bilinearly in input slew and load. A clock arc has one side state (`D=0>D=1` for the data before a clock edge and at it). A clear or preset runs every state of CLK and D at every grid point, and the tables keep the slowest delay and the slowest slew, which can come from different states: at ff and 177 ps, RESET_B to Q_N rise on chain_5_u gives a slew of 46.2 ps with CLK low and 36.4 ps with CLK high, and the delay is the other way round (one-off ngspice runs of the proof bench's deck in each of the four states, not kept). So the file holds, for each arc, the whole grid of every side state that is needed so that at every grid point the slowest delay and the slowest slew over all states are each within 0.1 ps or 0.05% of a held state's (`chooseHeldStates`, greedy over the grid in the template's fixed order of states). Each held state is interpolated only within its own grid, because crossing times blended between two states describe neither. The clear and preset arcs of sg13g2_dfrbp_1 hold two or three states at each corner, and a file is 255 to 284 kB. A missing crossing fails the point and the cell. The file states its units (ps, V, uA, fF) and number format (`%.7g`), names the kit's device lines, and is refused by its reader, with file and line, when a line is garbled or missing, a unit is unknown, or it belongs to another cell or corner.

`stage_replay` (in `benches/stage`) checks a stored point against the run it came from. It runs the point's transient again in the stored side state, records the internal node, and drives the kit's two devices into the point's load once from that raw waveform and once from the waveform rebuilt from the file as ubtau uses it. Delay and slew at the pin must agree within 0.5% at three grid points of every arc (the first, (3, 8) and the last). A wrong side state shows here, where a playback of ubtau's own waveform would not. A lost tail shows less well, because into a lumped load the last percent of the gate moves the pin little: with every time past 98% pulled in to 0.1 ps after the one before, only CLK to Q_N fall at (3, 8) and (9, 9) went past 0.5% at tt (one-off run on an edited copy of the tt file, not kept). Through the stage on the three 200-node chains the same copy moves the far sinks by up to 0.9% in delay (CLK to Q_N fall at tt, one-off `ubtau delay` runs against the development run's ngspice figures, not kept), which the sink timing sees but which is well inside its 5% limit. The middle of two grid cells of every held state, where the crossing times are interpolated, is replayed the same way against the raw run in that state, with a limit of 1.5% (the table interpolation's share of the error budget); a miss there, or at a grid point, must stand in `signoff/pending` as a `misses:` row (`stage-between` or `stage-point`). The ctest entries `stage_replay_tt`, `_ss` and `_ff` run it on the committed files of sg13g2_dfrbp_1, `stage_replay_dfrbp_2_tt` runs sg13g2_dfrbp_2 at the two places where it misses, and `make stage-report` writes `reports/stage.md` for both cells. sg13g2_dfrbp_2 misses at the first grid point and between it and the next, at every corner, where the pin switches while its gate crosses a shoulder between the 60% and 70% levels (design review row 60); its grid's last point is (9, 10), which the default points leave out. `stage_playback` still plays back sg13g2_dfrbp_1 only.

## Effective capacitance and sink timing

`ubtau delay NET.spef --lib LIB --arc CLK-Q --edge rise --slew S [--driver stage|thevenin]` times one driver arc of the cell that drives the net (the arc's output must be the net's driver pin) at the input slew S, in the Liberty's time unit. It writes the pi, Ceff, the cell's delay and slew from the tables at Ceff, the driver resistance and ramp, the driver that timed the tree, the driver pin's delay and 20-80 slew on that run, then one CSV row per load pin with its delay from the input's 50% point to the pin's 50% point and its 20-80 slew, all in the Liberty's units (named in the report's first lines). A refusal writes nothing. The driver pin's delay is the cell delay that the SDF will carry, and a sink's time less it is the interconnect delay.

Ceff always comes from the Thevenin driver below. The tree is then timed through the characterised output stage (`--driver stage`, the default) or through the same ramp behind Rd (`--driver thevenin`, kept as the baseline).

The driver follows Dartu, Menezes and Pileggi ("Performance computation for precharacterized CMOS gates with RC loads"): a saturated ramp behind a resistance Rd. The tree carries the wire and every load pin's `rise_capacitance` or `fall_capacitance` (by the output's edge), and its pi comes from the first three admittance moments as in `ubtau reduce`.

| step | what is done |
|---|---|
| Rd | ln 2 times the change of the table's delay over 1 fF at the pi's total capacitance, as OpenSTA's DMP calculator takes it |
| ramp | start and duration such that the ramp behind Rd into a lumped Ceff gives the table's 50% delay and 20-80 slew at Ceff |
| step bound | a ramp behind Rd is never faster than a step, so where Rd Ceff ln 4 would reach the table's slew, Rd is held at that bound and the ramp becomes a step (`rd_limited = yes`) |
| Ceff | the capacitance that holds at its 50% point the charge that the same source pushed into the pi by the pi's own 50% point |
| iteration | from the pi's total; the first step is half the charge-matched one, later steps are stretched by the secant of the matched charge (at most four times); converged when Ceff moves by less than 1e-4 of itself, an error after 50 iterations with the last values |
| sinks | the same ramp behind Rd drives the full tree in the transient solver |

The waveforms of the ramp into a lumped capacitor or a pi come in closed form from the two modes of the pi, so the fit and the charge match involve no time stepping. Every table lookup must lie inside the grid; `ubtau delay` never extrapolates. The header's thresholds must be 50% and 20-80%, because the sinks are timed at those levels.

Each load is taken at its own 50% point because the pi's pin, shielded by its resistance, crosses later than the lumped Ceff under the same source. Matching the charge at the lumped waveform's 50% time left Ceff short, and the cell driving that Ceff crossed 50% up to 15% before the cell driving the tree (design review row 31).

### Sinks through the output stage

With `--driver stage` the internal node's waveform is taken from `CELL.stage` beside the driver's Liberty (or `--stage FILE`), interpolated at the input slew and Ceff. The file's corner is the Liberty's folder name unless `--corner` is given, and its supply and temperature must be the Liberty's nominal ones. The stage then drives the driver pin with

    I(Vgate(t), V) - (Cd + Cgd) dV/dt + Cgd dVgate/dt

where I is the DC current table and Cd and Cgd are the pin-to-ground and gate-to-pin capacitances at (Vgate, V). The tree below the pin is linear, so each step of the transient solver eliminates it to the root, which leaves one equation in the pin's voltage. That equation is solved by Newton's method inside a bracket, with bisection when a Newton step leaves it, to 1e-10 of the supply. A root that needs more than 60 iterations, or a pin that leaves the current table, fails the run with its time and values. The step control and the crossing search are the solver's own, with the pin counted as a node. The levels are shares of the supply. The net is timed once for each held state of the arc, and every pin keeps its latest 50% time and its slowest slew over them, as the tables do. The report lists the held states (`side_state = CLK=0,D=0;CLK=1,D=0`), and `--side-state S` times one of them alone.

The hand check is a stage that is a resistor from a source at vdd - Vgate, against the linear solver with that resistor and a step (`StageDrive.ResistorToTheRailTimesLikeAStepBehindIt`, within 1e-4). The gate holds at its 99.99% level after its last knot, so with a rail-to-rail gate the sink came out 1.2e-4 late in delay and 2.7e-4 in slew; the test sets the gate's swing so that its last level is the rail.

### The Thevenin baseline

The ramp behind Rd gives slews that are too short on the heavy nets. A ramp behind a fixed resistance does not have the waveform of a real output stage, so the slew is already short at the driver pin, and near sinks miss as well as far ones (every sink of unbalanced_200_b on CLK to Q rise at ff). Its misses stand in `signoff/pending` as the baseline's.

### Against the transistor-level cell

`benches/ceff` (the `ceff_bench` program) runs, for every net it is given and every arc class of sg13g2_dfrbp_1 and sg13g2_dfrbp_2 that ends in an output (CLK to Q and to Q_N, rise and fall, RESET_B to Q clear and to Q_N preset), one input slew drawn off the grid from a fixed seed. ubtau times the sinks twice, with `ubtau delay --driver stage` and `--driver thevenin`, and both reports must carry the same Ceff. ngspice runs the kit's netlist of the cell driving the full tree, each sink loaded by its pin capacitance from our Liberty and the other output by a capacitor equal to the arc's Ceff (the tables load both outputs alike). The bench runs one deck for each held state that the stage report lists (CLK and D while RESET_B falls, or D before and at the clock edge), reads every deck back and refuses one whose levels differ from its state, and keeps each node's latest delay and slowest slew over the decks, as ubtau does. Every node must start within 0.1% of the supply of its rail at the measured edge. Every sink's delay and 20-80 slew are compared for both drivers, and so are the driver pin and the playback: the cell driving the lumped Ceff against the cell driving the full tree, by the 50% delay at the driver pin. The error ratio is |ubtau - ngspice| over 5% of the ngspice value or 2 ps, whichever is larger. The bench prints `delay_error_ratio` and `slew_error_ratio` of the stage driver, `thevenin_delay_error_ratio` and `thevenin_slew_error_ratio`, `playback_error_ratio` and `sinks_compared`.

`make ceff-report` (`scripts/ceff-report`) runs it at tt, ss and ff on the nine 200-node development nets and on chain_5_c, star_5_c and unbalanced_5_c, and writes `reports/ceff-development.md`. The driver model was developed on these nets alone.

### The unseen-net proof

The nets of `tests/cases/unseen/` come from a seed range of their own (18 nets, 5 to 200 nodes, 150 sinks) and were first read by this proof. The sign-off holds it: the `ceff` bench of `signoff/ubtau.toml` runs `ceff_bench` at tt, ss and ff on the net, cell and arc class triples of `benches/ceff/unseen_gate.csv`: both flip-flops, every arc class, on chain_5_u, unbalanced_100_u and star_200_u (588 sink, arc and net triples a corner, with the other output light on chain_5_u as well; the spec stage took 9.0 minutes on two cores), and the locked limits hold the stage driver's worst delay and slew ratios and the playback to 1 and the triples to at least 200. The Thevenin figures and the light runs are printed beside them and not gated. The list is fixed so that the spec stage keeps its share of the CI budget (design review row 46), and CI prints the error histograms of the rows that the bench wrote under `build/signoff/ubtau/spec/ceff/`.

`make ceff-unseen` runs every unseen net, cell, arc class and corner, with the other output at Ceff and again light, and writes `reports/ceff.md` with the histograms (`ceff_histogram`: signed error ratios in bins of 0.1 from -1 to 1 and one bin beyond each end, per cell, arc class and corner). With both flip-flops it took 18 minutes with the three corners at once on two workers each (82 CPU minutes). A run on the unseen nets must start from a commit, which the report names. The first run missed at ff on RESET_B to Q_N rise (error ratio 1.23 in slew on chain_5_u), because a grid cell's corners kept different side states and their waveforms were blended; that fault was mended by holding whole grids of side states (design review row 45), which is the only change to the driver model since, and the report says so. The second run has every sink within 0.22 of the limit with the stage driver. The first run of sg13g2_dfrbp_2 has every sink within 0.27 of it (slew of RESET_B to Q fall at tt); the nets, drawn against the load limit of sg13g2_dfrbp_1, reach 36% of its last load index.

### The SDF

`ubtau sdf NET.spef --lib LIB --slew S [--arc RELATED-OUTPUT] [--design NAME]` writes an SDF 3.0 file for one SPEF net, so that a static timing tool can use ubtau's delays in place of its own. It times the net as `ubtau delay` does with the characterised output stage, once for each output edge that the Liberty arc has (rise and fall for CLK to Q, the default, and the fall alone for the clear arc RESET_B to Q). The driving instance gets an IOPATH with the driver pin's delay, and each load an INTERCONNECT with its own delay less the driver pin's, in the Liberty's time unit with six decimals (1 fs at 1ns). An edge that the arc does not have is written as the empty value `()`, and a negative or non-finite figure is refused before anything is written. OpenSTA reads the SDF of every in-range net of `tests/cases` and `tests/cases/unseen` over its reduced SPEF with no warning, and `opensta_tests` checks that its arrival at every load, rising and falling, is ubtau's sink delay within 2 fs. SDF has one INTERCONNECT per wire and edge, so the file carries the wire delays of the one arc it was written for (design review row 48).

### Playback of the stage

Neither OpenSTA nor Yosys reads the `.stage` file, so `benches/stage` (the `stage_playback` program, ctest `stage_playback_tt`, `_ss` and `_ff`) plays it back. For every arc class it takes chain_200_b at the middle slew index and the lightest development net (chain_5_c) at the first, runs `ubtau delay --driver stage`, rebuilds the gate waveform at the report's slew and Ceff, and has ngspice drive the same tree with the kit's two devices of the pin, their gate a PWL of that waveform (20 samples a knot interval). Every sink and the driver pin must agree within 0.5% or 0.1 ps in delay and slew. A miss must stand in `signoff/pending` as `misses:NET/PIN/stage-playback-FIGURE-CORNER-ARC-EDGE`; none does.

## Layout

| folder | contents |
|---|---|
| `src/liberty` | Liberty reader and writer, NLDM lookup, header units |
| `src/spice` | the ngspice session and its measurements, deck templates, the kit lookup and the program runner |
| `src/charact` | the check kinds, the worker pool, the bisection, the grid study and the output stages |
| `src/stage` | the output stage's tables and internal waveforms, their lookups and the `.stage` file |
| `src/rctree`, `src/spef` | the RC tree in preorder arrays, the SPEF reader and writer for detailed and reduced nets |
| `src/moments` | moments, central moments and bounds, and a dense second method for the tests |
| `src/pi` | the pi model from y1..y3 and the load pin capacitances from Liberty |
| `src/sim` | the SPICE subset reader, the RC tree and its elimination, the transient run and its crossings |
| `src/ceff` | the driver arc's tables, the ramp behind Rd in closed form, its fit, the Ceff iteration, sink timing behind the ramp or through the output stage, the timing of one net, and the `ubtau delay` report |
| `src/sdf` | the SDF writer and the net's IOPATH and INTERCONNECT delays |
| `src/cases`, `src/invariants` | the net generator, truth decks and netlists, the truth runs and invariant checks |
| `app/` | the `ubtau` command |
| `cells/`, `decks/` | Liberty templates and SPICE deck templates |
| `lib/CORNER/` | the written libraries and their `.stage` files, one per cell and corner, generated |
| `designs/` | the shift register that Yosys maps onto every written library |
| `benches/` | the solver's bench against ngspice (`solver`), its run-time benchmark (`timing`), the effective-capacitance bench against the transistor-level cell (`ceff`), the replay of stored internal waveforms (`stage`), the pulses of each clear or preset pin for its table's width (`pulse`) and the constraint and pulse-width tables between their grid points (`constraint`) |
| `sta/` | OpenSTA sessions that read a case with its detailed or reduced SPEF |
| `signoff/` | `ubtau.toml`, the locked limits and `pending` |
| `tests/` | GoogleTest units, the Yosys mapping test, fixtures from elsewhere (`fixtures/`) |
| `tests/cases/` | the generated nets, truth decks and manifests (generated by `ubtau cases`, committed) |
| `tests/faults/` | the planted faults, as patches, and the script that builds their test |
| `reports/`, `doc/` | short reports and the design review table |

CI (`.ci/run`) installs the packages, runs `make test`, rebuilds the sample sg13g2_dfrbp_1 at tt into `build/lib/`, runs `signoff run signoff/ubtau.toml` whole and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR and when a pending row names an accuracy check.
