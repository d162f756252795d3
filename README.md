# Uprise

Uprise is a library of clock delay slices for SKY130 and the study that ranks them for rise/fall
balance per um2 after extraction, beside the kit's own hd delay cells. A slice is a four-stage,
non-inverting delay element (A to X) drawn to a fixed frame of 7.82 um by 3.40 um, so slices
stack end to end into a column with no routing. Gates run in y and diffusion strips in x, with
the nfets low and the pfets in an n-well band at the top of each slice. X of one slice lands on
A of the next on a met2 track at x = 0.825 um, and the VGND and VPWR rails run through on met1 at
the two sides.

Every cell comes from one topology table (`uprise/topologies.py`), which gives each stage's
widths, stack, fingers and cap units. The same row drives the layout generator, which writes
Magic `.mag` text directly, and the Hdl21 schematic, which is netlisted to SPICE. The schematic is
never derived from the layout.

## Cells

The library cells built so far are listed below. The rest of the plan stands in
`signoff/pending`.

| cell | function | devices | size (um) |
|---|---|---|---|
| uprise_dly4_std_1 | four inverters, X = A | per stage nfet_01v8 0.42/0.15, pfet_01v8 1.22/0.15; a trim comb on node 3 | 7.82 x 3.40 |
| uprise_dly4_stk_1 | four inverters of stacked pairs, X = A | per stage nfet_01v8 2 x 0.42/0.15, pfet_01v8 2 x 1.26/0.15; a trim comb on node 3 | 7.82 x 3.40 |
| uprise_dly4_cap_1 | four inverters with MOS gate caps 1-2-1 on nodes 1 to 3, X = A | per stage nfet_01v8 0.42/0.15, pfet_01v8 1.09/0.15, each cap unit one 0.15 um gate across both strips; trim combs on nodes 1 and 3 | 7.82 x 3.40 |
| uprise_clkbuf_1 | two-stage clock buffer of the std_1 column and the kit's reference chains, X = A | std_1's stage 1, a trim comb, pfet 1.23/0.15 in stage 2 | 7.82 x 3.40 |
| uprise_clkbuf_stk_1 | two-stage clock buffer of the stk_1 column, X = A | stk_1's stage 1, a trim comb, pfet 2 x 1.27/0.15 in stage 2 | 7.82 x 3.40 |
| uprise_clkbuf_cap_1 | two-stage clock buffer of the cap_1 column, X = A | cap_1's stage 1 with one cap unit and a trim comb, pfet 1.085/0.15 in stage 2 | 7.82 x 3.40 |
| uprise_dly4_std_2 | std slice with stage 4 of two fingers, X = A | nfet_01v8 0.42/0.15, pfet_01v8 1.09/0.15 (1.125 in stage 3); trim combs on both sides of node 2 | 7.82 x 3.40 |
| uprise_dly4_stk_2 | stk slice with stage 4 of two fingers, X = A | nfet_01v8 2 x 0.42/0.15, pfet_01v8 2 x 1.30/0.15 (1.33 in stage 3); trim combs on both sides of node 2 | 7.82 x 3.40 |
| uprise_dly4_cap_2 | cap slice with stage 4 of two fingers, X = A | as cap_1, pfet 1.11/0.15 in stage 3; trim combs on both sides of node 2 | 7.82 x 3.40 |
| uprise_dly4_hvt_1 | std slice with high-threshold pull-ups, X = A | per stage nfet_01v8 0.42/0.15, pfet_01v8_hvt 1.30/0.15; std_1's trim comb on node 3 | 7.82 x 3.40 |
| uprise_dly4_lvt_1 | std slice with low-threshold pull-downs, X = A | per stage nfet_01v8_lvt 0.42/0.15, pfet_01v8 1.20/0.15 (1.205 in stage 3); std_1's trim comb on node 3 | 7.82 x 3.40 |
| uprise_clkbuf_hvt_1, _lvt_1 | two-stage clock buffers of the flavour columns, X = A | the slice's devices, a trim comb; pfets 1.38 and 1.31 (hvt), 1.22 and 1.22 (lvt) | 7.82 x 3.40 |
| uprise_clkbuf_2, _stk_2, _cap_2 | two-stage clock buffers of the drive-2 columns, X = A | the slice's stage 1 and its stage 4 of two fingers | 7.82 x 3.40 |
| uprise_endcap_1 | no logic: taps, decap, the I/O track passed through | nfet_01v8 4 x 0.42/1.2 on VPWR, pfet_01v8 4 x 1.255/1.2 on VGND | 7.82 x 3.40 |
| uprise_col8_std_1, _stk_1, _cap_1, _std_2, _stk_2, _cap_2, _hvt_1, _lvt_1 | end cap, the family's buffer, eight slices, the same buffer, end cap; taps t0 to t8 labelled | the above | 7.82 x 40.80 |

A trim comb is met1 on one inner node facing met1 fingers hung from the VPWR strap. It is a
linear capacitor, which LVS sees as wiring only, and it is sized with P/N from sweeps of each
extracted column at both corners (`doc/frame.rst`, section 13).

The ports of every slice, buffer and column are A, VGND, VPWR and X, in that order, and those
of the end cap are VGND and VPWR. Wells are tied inside each cell, and the LEF class is BLOCK.
The frame, its budget for every cell of the plan, the buffer, the end cap and the per-slice edges
of the columns are in `doc/frame.rst`.

## Commands

Two commands do all the set-up on a fresh machine and run the work.

| command | does |
|---|---|
| `make study` | the main job: builds the venv and every view, runs the kit's chains (`make kitref`), the flavour benches (`make flavours`) and the study benches (`signoff run signoff/uprise.toml --only spec`), then writes the report `doc/study.rst` with its plots `doc/study_balance_density.svg`, `doc/study_imbalance.svg`, `doc/study_delay_area.svg` and `doc/study_duty_loss.svg` |
| `make check` | the tests: pytest, a rebuild of every view, the pulse check of the views, the whole sign-off run, then prints `signoff/pending` |

`make study` prints the sign-off run's table of figures and ends by naming the report. The report
ranks the topologies and the nearest kit cell of each by the duty loss of a 1 ns tapped line at
ss_100C_1v60 times the square root of the line's area, with the per-slice sigma taken from the
committed mismatch table of `make montecarlo` (`doc/montecarlo.csv`), which `make study` does not
rerun. Where that table is not complete (a column missing, short of 50 samples or marked not
complete), the report prints the earlier ranking (balanced ones first, by imbalance times own
area) under a title of its own. It also lists the topologies that miss 5 %, names each one's worst
corner and slice, and sets each one beside the nearest kit delay cell by mean delay. It fails with
a message on any missing or garbled figure, a missing corner or a kit run that did not happen. The
plots need matplotlib, which `make study` installs into the venv as the `study` extra.

CI runs `bash .ci/run`, which checks the tools and calls `make check`. The other targets are
listed below.

| target | does |
|---|---|
| `make mag`, `make schematics`, `make lef` | layout, schematic SPICE and LEF of every cell |
| `make extract` | `signoff extract`: the RC netlists that characterisation and the benches simulate |
| `make liberty` | Liberty at tt_025C_1v80 and ss_100C_1v60 for every cell, per cell and corner one ngspice session that sets the transients' window and one for the grid |
| `make verilog` | Verilog with transport delays taken from the committed Liberty |
| `make views`, `make install-views` | all of the above, and a copy of build/views into views/ for a commit |
| `make datasheet` | doc/datasheet.rst from the committed Liberty |
| `make junctions` | entry edge, exit load and per-slice delays of each final column at both corners |
| `make irsim` | the kit's IRSIM seed resistances beside ngspice VDD/Idsat |
| `make pulses` | one pulse at A per case of `tests/cases/pulses` through the extracted cell in ngspice and through its committed Verilog view in Icarus at tt, the view's width at X held within 10 % of the circuit's but for the listed misses, also run by `make check` |
| `make models` | ngspice's model check of every device size of the library and the study's kit cells at both corners, also run by `make check` |
| `make kitref` | the kit's 14 hd delay cells, eight to a chain between two clkbuf_1, on the study bench at both corners (`signoff sim signoff/kitref.toml`) |
| `make trial` | the abutment trial: std_1, hvt_1 and lvt_1 slices stacked so that every ordered pair meets, through `signoff run signoff/trial.toml --only drc`, also run by `make check` |
| `make flavours` | b - a per fF of each device mix at both corners, on the drawn columns and on schematic chains with the pfet_01v8_lvt probe, also run by `make study` |
| `make montecarlo` | 50 mismatch samples at ss_100C_1v60 of every final column and of the nearest kit cell of each, eight to a chain (`signoff sim signoff/montecarlo.toml`), the duty loss split into its systematic and random parts, the drain-current spread of every device size (200 instances each, both corners) and the second reading of std_1 by one-sigma device shifts; written to `doc/montecarlo.rst` with its tables (`doc/montecarlo.csv`, `doc/devices.csv`, `doc/sensitivity.csv`, `doc/montecarlo_std_1.csv`), which the study report ranks from. CI runs two samples of std_1 and holds the committed std_1 samples against the committed second reading (`make montecarlo-check`) |
| `make sizing` | the mismatch sizing sweep of the std slice: ten points of nfet fingers, gate length and nfet flavour from the topology table drawn with their columns, checked by drc and lvs (`signoff run signoff/sizing.toml --only drc,lvs`), RC-extracted, run on the study bench at both corners and 20 times with mismatch at ss_100C_1v60; writes `doc/mismatch.rst` with `doc/sizing.csv` and `doc/mismatch_sigma.svg`. The points are trials, not library cells |
| `make slices` | the own check of the narrowed pull-up fault: every slice of the std_1 column under 5 % at tt |
| `make cost` | CPU seconds of every sign-off check per cell, of each study bench and of the characteriser, each run alone on one core (`CORES=2-5` runs four at once) |

The flow, its time per step and per cell on two cores and the cuts that keep CI inside its budget
are described in `doc/flow.rst`. The Liberty, its characterisation and the datasheet are described
in `doc/liberty.rst` and `doc/datasheet.rst`, the IRSIM table in `doc/irsim.rst`, the study bench
and its figures for std_1, stk_1 and cap_1 in `doc/bench.rst`, the device flavours in
`doc/flavours.rst`, the mismatch run in `doc/montecarlo.rst`, the sizing sweep for mismatch in
`doc/mismatch.rst`, and the kit's delay cells on the
same bench in `doc/kitref.rst`. The study benches run in every `signoff run`, one [[bench]] per
topology.

## Tools

The project needs the machine's `signoff` command, which is its sign-off. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason. It also needs Magic, netgen, ngspice, KLayout, Icarus Verilog (iverilog, vvp) and Verilator on PATH and
the kit's sky130A under `$PDK_ROOT`. Python 3.11 with the packages hdl21 6.0.0 and sky130-hdl21
6.0.0, which the venv installs from PyPI; both were served as named, so no package stands in.
