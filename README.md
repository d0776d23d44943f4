# ubtau

ubtau is a net-analysis kit for the IHP sg13g2 sequential cells. It characterises the flip-flops, latches and clock gates with ngspice into Liberty, and (in later landings) reads RC trees from SPEF, computes their moments, Elmore bounds, pi models and effective capacitance, and writes reduced SPEF and SDF. Every figure is checked against ngspice and OpenSTA.

This landing carries the characteriser and its first cell, sg13g2_dfrbp_1, at the three corners tt, ss and ff. The parts still to come are listed in `signoff/pending`.

## Two commands

```
make run     # characterise sg13g2_dfrbp_1 at tt into build/lib/tt/sg13g2_dfrbp_1.lib
make test    # build and run every test
```

Both install the Debian packages they need (`scripts/install-packages`, as root), configure and build with CMake. `make run CELL=... CORNER=ss` takes another cell or corner, and `make library` writes the committed copy under `lib/`.

## What the machine must have

| tool | used for |
|---|---|
| `signoff` | the project's sign-off, `signoff run signoff/ubtau.toml`; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, one session per cell and corner |
| the ihp-sg13g2 kit in `$PDK_ROOT` | netlists, `cornerMOSlv.lib`, its `.spiceinit` and the shipped Liberty headers |
| OpenSTA (`sta`) and Yosys | read and map the written libraries |

The Debian packages are CMake, g++, ccache, Eigen, Boost (program_options), GoogleTest (`libgtest-dev`), jq and rsync. Every package named in the project's requirements is served by Debian, so none was replaced.

## How a cell is characterised

`ubtau characterize --cell CELL --corner CORNER` reads our Liberty template `cells/CELL.lib` (pins, `ff` group, timing groups with no tables, the index templates) and runs the SPICE decks of `decks/` in one ngspice session, in its own run folder under `build/run/`. The header, its units and thresholds come unchanged from the kit's shipped Liberty of the same corner; no table or value is taken from it.

| corner | models | vdd | temperature | header from |
|---|---|---|---|---|
| tt | `mos_tt` | 1.20 V | 25 C | `sg13g2_stdcell_typ_1p20V_25C.lib` |
| ss | `mos_ss` | 1.08 V | 125 C | `sg13g2_stdcell_slow_1p08V_125C.lib` |
| ff | `mos_ff` | 1.32 V | -40 C | `sg13g2_stdcell_fast_1p32V_m40C.lib` |

Delay and slew tables are measured at every grid point in every sensitising side state, and the slowest is kept; every output carries the table's load, as in the sign-off's own runs. Constraints come from a bisection of fixed count: a point passes when the outputs reach their value with a clock-to-output push-out of at most 10% of the same arc at a generous margin (removal: the outputs stay cleared). Pin capacitance is charge over swing, leakage is measured per state of the template, and internal energy is the supply's less leakage and, on a rising output, the load's CV². Any failed run or measure fails the cell with the deck and point named, and nothing is written.

The grid of the delay tables comes from a study at tt (`ubtau grid-study`, `reports/grid-study.md`). It measures the midpoint of every interval of every delay and slew table, along each axis and at the centres, and adds index points until each midpoint lies within 1.5% of linear interpolation. Starting from the kit's 7 x 7 grid it converged in four rounds at 10 x 10, mostly by splitting the first load interval, where the slews bend most.

## Layout

| folder | contents |
|---|---|
| `src/liberty` | Liberty reader and writer, NLDM lookup, header units |
| `src/charact` | decks, the ngspice session, measurements, searches, the characteriser |
| `app/` | the `ubtau` command |
| `cells/`, `decks/` | Liberty templates and SPICE deck templates |
| `lib/CORNER/` | the written libraries, one per cell and corner, generated |
| `designs/` | the shift register that Yosys maps onto every written library |
| `signoff/` | `ubtau.toml`, the locked limits and `pending` |
| `tests/` | GoogleTest units, the Yosys mapping test, fixtures |
| `reports/`, `doc/` | short reports and the design review table |

CI (`.ci/run`) installs the packages, runs `make test`, rebuilds the sample sg13g2_dfrbp_1 at tt into `build/lib/`, runs `signoff run signoff/ubtau.toml` whole and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR and when a pending row names an accuracy check.
