# Characterisation of sg13g2_dfrbp_1

The three committed libraries were written by these commands, run side by side on one machine, each in one ngspice session of one thread. The times are those that `time` printed for each command.

| corner | command | wall time | CPU time | ngspice transients |
|---|---|---|---|---|
| tt | `ubtau characterize --cell sg13g2_dfrbp_1 --corner tt --output lib/tt/sg13g2_dfrbp_1.lib` | 18 min 39 s | 18 min 39 s | 1846 |
| ss | `ubtau characterize --cell sg13g2_dfrbp_1 --corner ss --output lib/ss/sg13g2_dfrbp_1.lib` | 17 min 11 s | 17 min 12 s | 1846 |
| ff | `ubtau characterize --cell sg13g2_dfrbp_1 --corner ff --output lib/ff/sg13g2_dfrbp_1.lib` | 18 min 2 s | 18 min 3 s | 1846 |

Each run covers the 18 x 12 grid of the delay tables (one clock-to-output run and four clear side states at every point), setup and hold of D and recovery and removal of RESET_B on a 3 x 3 grid with twelve runs a search, the three pulse widths at three slews, the three input pins at three slews and one long run for the twelve leakage states.

`signoff run signoff/ubtau.toml` on these libraries, with `build/lib/tt` a copy of the committed tt library, ended in SIGNOFF OPEN. The arcs check passed 134 of 134 items. Its largest delay or slew difference from the sign-off's own ngspice runs was 1.64 ps (4.2%, the 20-80 rise of Q_N at ss, 329 ps input slew, 1 fF), against a limit of 2 ps there. The median errors against the kit's tables were 2.0% at tt, 2.0% at ss and 1.9% at ff, and logic, liberty (for this cell) and reference passed. The liberty check stays open only for the five cells not written yet.
