# Characterisation of sg13g2_dfrbp_1 and sg13g2_dfrbp_2

The six committed libraries were written by `make library CELL=CELL CORNER=CORNER`, which runs `ubtau characterize --cell CELL --corner CORNER --workers 2 --output lib/CORNER/CELL.lib` on two ngspice sessions of one thread each. The last runs of that command, whose output is the committed bytes (commit 7cd866e, where the pulse of a clear pin is searched in every CLK and D state), ran four at a time on the eight cores of the machine (eight ngspice processes): tt and ss of both cells first, then each ff as a run before it ended. CPU is the ngspice processes' user and system time, summed over both workers, as the command prints it on its `total` line; wall time is from the first to the last line of each run's log.

| cell | corner | transients | of them pulse width | wall time | ngspice CPU | longer windows |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | 1201 | 180 | 247 s | 474.8 s (7.9 min) | 0 of 400 |
| sg13g2_dfrbp_1 | ss | 1226 | 190 | 225 s | 438.2 s (7.3 min) | 0 of 400 |
| sg13g2_dfrbp_1 | ff | 1182 | 171 | 221 s | 437.3 s (7.3 min) | 0 of 400 |
| sg13g2_dfrbp_2 | tt | 1248 | 179 | 262 s | 506.4 s (8.4 min) | 0 of 440 |
| sg13g2_dfrbp_2 | ss | 1279 | 190 | 256 s | 493.8 s (8.2 min) | 4 of 440 |
| sg13g2_dfrbp_2 | ff | 1231 | 171 | 254 s | 506.0 s (8.4 min) | 0 of 440 |

The side-by-side runs below were made before the clear pulse was searched in four states; that search adds about 95 transients and 20 CPU s a cell and corner.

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
