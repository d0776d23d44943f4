# Characterisation of sg13g2_dfrbp_1 and sg13g2_dfrbp_2

The six committed libraries were written by `make library CELL=CELL CORNER=CORNER`, which runs `ubtau characterize --cell CELL --corner CORNER --workers 2 --output lib/CORNER/CELL.lib` on two ngspice sessions of one thread each. The last runs of that command, whose output is the committed bytes, ran in two batches on the eight cores of the machine: the three corners of sg13g2_dfrbp_1 with sg13g2_dfrbp_2 at ss (eight ngspice processes), then sg13g2_dfrbp_2 at tt and ff. CPU is the ngspice processes' user and system time, summed over both workers, as the command prints it on its `total` line.

| cell | corner | transients | wall time | ngspice CPU | longer windows |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | 1107 | 347 s | 530.6 s (8.8 min) | 0 of 400 |
| sg13g2_dfrbp_1 | ss | 1125 | 338 s | 497.1 s (8.3 min) | 0 of 400 |
| sg13g2_dfrbp_1 | ff | 1094 | 341 s | 513.7 s (8.6 min) | 0 of 400 |
| sg13g2_dfrbp_2 | tt | 1155 | 283 s | 562.8 s (9.4 min) | 0 of 440 |
| sg13g2_dfrbp_2 | ss | 1178 | 363 s | 552.5 s (9.2 min) | 4 of 440 |
| sg13g2_dfrbp_2 | ff | 1143 | 297 s | 587.4 s (9.8 min) | 0 of 440 |

The libraries of sg13g2_dfrbp_1 differ from the ones they replace in their first line only, which now names `--workers 2`; their `.stage` files likewise. An earlier run of the same six with twelve processes at once took 630 to 735 CPU seconds each for the same bytes. sg13g2_dfrbp_2 has a 10 x 11 delay grid (`reports/grid-study.md`) and so 10 more clock runs and 40 more clear and preset runs. The last column counts the clear and preset runs that had not settled in the window of the settle rule and were made again with a longer window (design review row 52).

CPU seconds on this machine move by up to a third between runs that do not share the same load, so the per-kind figures below compare runs made side by side. The transient counts do not depend on the load.

## Where the time goes

One run of the code as it stood before this work (sg13g2_dfrbp_1 at tt, one session, 809.8 s of ngspice CPU) was taken apart per check kind. Time points are ngspice's accepted steps.

| check kind | transients | CPU s | CPU s a transient | time points a transient | window (tstop) | repeated runs |
|---|---|---|---|---|---|---|
| clock to output | 100 | 113.4 | 1.13 | 985 | 2.5 to 69.3 ns | none, both edges share one run |
| clear to output | 400 | 266.4 | 0.67 | 622 | 2.0 to 55.4 ns | four side states a point, of which the stage file holds two or three |
| setup, hold | 216, 216 | 125.7, 141.0 | 0.58, 0.65 | 620, 703 | 3.2 to 65.7 ns | 11 of the 12 runs of every search |
| recovery, removal | 108, 108 | 43.0, 45.2 | 0.40, 0.42 | 373, 367 | 2.3 to 45.9 ns | the same |
| pulse width, CLK and RESET_B | 72, 36 | 28.1, 18.6 | 0.39, 0.52 | 339, 514 | 1.1 to 45.9 ns | the same |
| input pins, leakage, output stage | 9, 1, 64 | 5.5, 5.5, 17.0 | | | | |

Most time points sit on the edges rather than under the 100 ps step ceiling, and every run also pays about 54 ms for ngspice's `reset` after `alterparam`.

## Cheaper settings

A setting was taken only where the library it gives differs from today's by no more than 0.1% in any table or constraint value (`ubtau lib-diff A.lib B.lib --limit 0.001`). The candidates were run on a copy of the characteriser with a switch for each (not kept), first one check kind at a time and then the whole cell. Four passed, each with no change at all:

| change | kinds |
|---|---|
| the clear deck stops at the end of the clear edge's window, since nothing is measured after it | clear to output |
| a constraint run stops one settle after the later of the clock and the constrained edge | setup, hold, recovery, removal |
| a search starts at the 1/64 interval of its bracket that its neighbours in the table predict and walks from there, then halves four more times; under a monotone pass test it ends where the search from both ends would | setup, hold, recovery, removal, pulse width |

These candidates moved values by more than 0.1% and were not taken:

| kind | candidate | largest change |
|---|---|---|
| clock to output | step ceiling 400 ps | 0.33%, Q_N fall_transition at 2.5074 ns, 1 fF: 0.039733 to 0.0398658 ns |
| clock to output | step ceiling 200 ps | 0.28%, Q rise_transition at 0.4851 ns, 1 fF |
| clock to output | reltol 1e-4 | 2.3%, Q rise_transition at 0.9519 ns, 1 fF |
| clock to output | the state prepared by a RESET_B release, not a clock edge | 0.47%, rise_power at 0.0186 ns, 0.3 pF |
| clock and clear | 50 ps edges for the preparation | 0.33% and 0.16% |
| clear to output | leaving out the side state CLK=1, D=1 | 4.7%, fall_power from RESET_B at 2.5074 ns, 3.8 fF |

The rule judges against today's run, and today's run is itself not converged to 0.1%: a tighter run (reltol 1e-6, 25 ps step ceiling) moves the 1 fF slews by up to 0.49% and energies by 0.15%, and a 50 ps ceiling moves them by 0.31%. So every setting that changes the sequence of time steps fails the rule, tighter ones too, and only the exact savings above could be taken.

## Before and after

The code before the four changes (commit 76beabe) and after them ran side by side, one corner at a time, sg13g2_dfrbp_1 with two workers each, both writing libraries identical to the committed ones:

`ubtau characterize --cell sg13g2_dfrbp_1 --corner CORNER --workers 2 --run-folder RUN --output OUT`

| check kind | tt transients | tt CPU s | ss transients | ss CPU s | ff transients | ff CPU s |
|---|---|---|---|---|---|---|
| output stage | 64 / 64 | 12.0 / 13.3 | 64 / 64 | 12.8 / 16.1 | 64 / 64 | 12.0 / 13.1 |
| clock to output | 100 / 100 | 88.3 / 93.4 | 100 / 100 | 85.9 / 86.1 | 100 / 100 | 94.4 / 94.4 |
| clear to output | 400 / 400 | 252.2 / 233.5 | 400 / 400 | 296.9 / 260.6 | 400 / 400 | 248.2 / 212.2 |
| data constraint | 432 / 297 | 234.0 / 163.7 | 432 / 311 | 249.1 / 189.9 | 432 / 291 | 241.4 / 175.2 |
| recovery and removal | 216 / 150 | 60.8 / 44.0 | 216 / 151 | 66.9 / 41.5 | 216 / 146 | 73.0 / 45.5 |
| pulse width | 108 / 86 | 39.5 / 30.9 | 108 / 89 | 42.6 / 31.6 | 108 / 83 | 40.0 / 33.7 |
| input pin | 9 / 9 | 3.9 / 4.1 | 9 / 9 | 4.4 / 4.0 | 9 / 9 | 4.3 / 5.6 |
| leakage | 1 / 1 | 3.7 / 3.3 | 1 / 1 | 3.4 / 3.2 | 1 / 1 | 3.5 / 4.5 |
| **total** | 1330 / 1107 | 694.4 / 586.0 | 1330 / 1125 | 762.1 / 633.0 | 1330 / 1094 | 716.7 / 584.3 |
| wall time | | 351 / 296 s | | 449 / 389 s | | 361 / 295 s |

So a cell and corner takes 9.8 to 10.6 CPU minutes after the changes against 11.6 to 12.7 before, in these side-by-side runs, and 5 to 6.5 minutes of wall time on two workers. The goal of 5 CPU minutes is not reached. The largest exact saving left is ngspice's `reset`, about 60 s a cell and corner, which needs the sources changed with `alter` and the measures issued after each run instead of `.meas` lines with parameters.

The report before this one gave 20 to 22 CPU minutes for the same library bytes in one session. A run of that code in one session on this machine took 13.5 CPU minutes (809.8 s of ngspice at tt); the difference was not traced.

## Sign-off

`signoff run signoff/ubtau.toml --only arcs,liberty,logic,reference` on these libraries (from a copy of the project, before the libraries of sg13g2_dfrbp_1 were written again with their new first line) passed the arcs check on 269 of 269 items and logic on 12 of 12. The largest delay or slew difference from the sign-off's own ngspice runs, per cell and corner:

| cell | tt | ss | ff |
|---|---|---|---|
| sg13g2_dfrbp_1 | 0.71% (0.46 ps, Q_N fall slew between grid points) | 0.55% (2.0 ps, CLK to Q fall between grid points) | 0.52% (3.2 ps, CLK to Q_N fall slew) |
| sg13g2_dfrbp_2 | 0.33% (2.4 ps, CLK to Q_N fall slew at 480 fF) | 0.84% (0.90 ps, CLK to Q_N fall slew between grid points) | 0.54% (0.11 ps, CLK to Q fall slew between grid points) |

The liberty check was then open only for the four cells not written yet, and for the row of sg13g2_dfrbp_2 that had still to be removed from `signoff/pending`.
