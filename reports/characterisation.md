# Characterisation of sg13g2_dfrbp_1

The three committed libraries were written by these commands, run side by side on one machine, each in one ngspice session of one thread. The times are those that `time` printed for each command.

| corner | command | wall time | CPU time | ngspice transients |
|---|---|---|---|---|
| tt | `ubtau characterize --cell sg13g2_dfrbp_1 --corner tt --output lib/tt/sg13g2_dfrbp_1.lib` | 22 min 2 s | 21 min 59 s | 1266 |
| ss | `ubtau characterize --cell sg13g2_dfrbp_1 --corner ss --output lib/ss/sg13g2_dfrbp_1.lib` | 20 min 10 s | 20 min 8 s | 1266 |
| ff | `ubtau characterize --cell sg13g2_dfrbp_1 --corner ff --output lib/ff/sg13g2_dfrbp_1.lib` | 21 min 45 s | 21 min 42 s | 1266 |

Each run covers the 10 x 10 grid of the delay tables (one clock-to-output run and four clear side states at every point), setup and hold of D and recovery and removal of RESET_B on a 3 x 3 grid with twelve runs a search, the three pulse widths at three slews, the three input pins at three slews and one long run for the twelve leakage states.

`signoff run signoff/ubtau.toml` on these libraries, with `build/lib/tt` a copy of the committed tt library, ended in SIGNOFF OPEN. The arcs check passed 134 of 134 items, and its largest delay or slew difference from the sign-off's own ngspice runs was 0.94% (0.66 ps, the 20-80 rise of Q_N from RESET_B at ss, between grid points at 407 ps and 2.4 fF). The median errors against the kit's tables were 2.2% at tt, 2.2% at ss and 2.1% at ff, and logic, reference and the liberty items of this cell passed. The liberty check stays open only for the five cells not written yet.
