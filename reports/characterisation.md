# Characterisation of sg13g2_dfrbp_1 and sg13g2_dfrbp_2

The six committed libraries were written by round 5 of the constraint grid study (README, "How a cell is characterised"), with the templates of 10 x 12 constraint and 7 pulse-width slews and the 0.5 ps search, with the characteriser of commit 2be4c49 (unchanged since) and those templates: `ubtau characterize --cell CELL --corner CORNER --workers 2 --run-folder /tmp/runs/CELL/CORNER --output /tmp/r5lib/CORNER/CELL.lib`, two ngspice sessions of one thread each, copied into `lib/` with the first line that names that command. `make library` runs the same command with the default run folder and `lib/` as the output. All six ran at once on the eight cores of the machine (twelve ngspice processes), each followed on the same two sessions by `constraint_check` on its library, so the wall and CPU times below are those of a machine shared three ways to two and run slower than one alone. CPU is the ngspice processes' user and system time, summed over both workers, as the command prints it on its `total` line; wall time is the command's.

| cell | corner | transients | of them constraint and pulse width | wall time | ngspice CPU | longer windows |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | 8954 | 8380 | 2600 s | 3435.6 s (57.3 min) | 0 of 400 |
| sg13g2_dfrbp_1 | ss | 8984 | 8410 | 2427 s | 3212.0 s (53.5 min) | 0 of 400 |
| sg13g2_dfrbp_1 | ff | 8935 | 8361 | 2548 s | 3414.2 s (56.9 min) | 0 of 400 |
| sg13g2_dfrbp_2 | tt | 9001 | 8377 | 2730 s | 3575.7 s (59.6 min) | 0 of 440 |
| sg13g2_dfrbp_2 | ss | 9030 | 8402 | 2607 s | 3410.5 s (56.8 min) | 4 of 440 |
| sg13g2_dfrbp_2 | ff | 8988 | 8364 | 2902 s | 3793.5 s (63.2 min) | 0 of 440 |

Against the libraries before (commit c3db0cc, the kit's three slews and ten halvings), `ubtau lib-diff` finds no value changed outside the constraint and pulse-width tables, whose indices differ, and the .stage files came out the same past their first line. The constraint and pulse-width searches now take 93% of the transients; in round 4 of the study, 10 x 11 with fewer processes sharing the machine, sg13g2_dfrbp_1 at ss took 8305 transients and 43.2 CPU minutes.

The side-by-side runs below were made before the clear pulse was searched in four states and before the constraint grids and the search step changed.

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
