====================
Uprise design review
====================

1 Findings on the plan
======================

The plan was reviewed before any design work, and its findings (R1 to R8) are carried here with
the test or run that covers each. A second review of the plan raised four cases (S1 to S4), and
the changes made for them were reviewed once more (F1 to F5). The drawn first frame was reviewed
against all eleven cells (G1 to G5), and the turned frame that replaced it was reviewed as it was
first drawn (H1 to H4). The fixes of R3, R4, S3 and F1 name the first frame's lanes and keep-outs,
which change C6 replaced. The drc runs that cover them now run on the turned frame. Every finding is listed below with
its failing case, severity, the fix or the reason for none, and what covers it. A cover named as a
later issue has not run yet and stands in ``signoff/pending``.

1.1 First review
----------------

The first review's findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Kit delay cells given [[cell]] entries to get RC extraction become library cells, so
       original, logic and liberty fail on them and ``signoff run`` can never pass.
     - serious
     - Kit cells never appear in ``signoff/uprise.toml``. They will live in
       ``signoff/kitref.toml``, run only by ``signoff sim``.
     - The whole ``signoff run`` in CI, whose configuration lists no kit cell, and
       ``test_netlist_without_a_resistor_is_refused`` in ``tests/test_bench.py``. The kit chains
       run from ``signoff/kitref.toml`` by ``make kitref``.
   * - R2
     - At ss_100C_1v60 a chain of dlymetal6s6s_1 eats a 4 ns clock's low phase, and one failed
       measure in a shared session voids every topology's figures.
     - serious
     - T = 10 ns at both corners, one session per column per corner, one bench per topology,
       and a lost pulse is the figure lost_at with a failing row.
     - The rows ``*_lost_at`` of std_1, stk_1 and cap_1 at both corners in every ``signoff run``,
       ``test_lost_pulse_is_a_figure`` in ``tests/test_bench.py`` and the ss runs of every kit
       chain in ``make kitref`` (kit reference chapter).
   * - R3
     - A lone slice with p diffusion 0.135 um from a y edge fails diff/tap.8, and a poly contact
       at half its spacing sits 0.22 um from the next slice's p diffusion.
     - serious
     - Keep-outs of 0.18 um (p diffusion, n tap), 0.135 um (n diffusion, p tap) and 0.12 um
       (poly, contacts, li1, inner met1), refused by the generator.
     - ``signoff run`` drc of uprise_dly4_std_1 and uprise_col8_std_1, and the keep-out tests
       in ``tests/test_frame.py``.
   * - R4
     - A width of 4.60 um was never worked cell by cell, and the stacked and cap chains need more.
     - serious
     - The x budget of all five central cells is worked in the frame chapter, and W is set from
       it (7.82 um).
     - The frame chapter, and drc of uprise_dly4_stk_1, the widest cell, at P/N 3.1. drc of each
       further cell as it lands.
   * - R5
     - A topology that misses 5 % blocks every release, while "at least three" gates nothing.
     - serious
     - A binding imbalance row per topology, a goal of at least three balanced topologies, and
       out_of_reach as a recorded reason (changed by S4).
     - The rows ``*_imbalance`` and the goal ``balanced_topologies`` in every ``signoff run``,
       pending until the benches exist.
   * - R6
     - A shift of X below w_io plus the met2 spacing leaves a legal jog, so the X fault is missed.
     - serious
     - The shift is fixed at w_io + 0.07 um, a 0.07 um corner gap against met2.2's 0.14 um.
     - The fault ``x_off_abutment``, which fails drc of uprise_col8_std_1 in every run.
   * - R7
     - duty_change = pulse_change / T mixes units.
     - minor
     - duty_change = 100 x pulse_change / T, both in ps, and the identity
       pulse_change = -8 x rise_minus_fall is held by the rows ``*_identity_error``.
     - ``test_worked_column_by_hand`` in ``tests/test_bench.py`` (a 10 ps pulse change over 10 ns
       reads -0.1 points), and the rows ``*_identity_error`` of std_1, stk_1 and cap_1 in every
       ``signoff run``.
   * - R8
     - The kit chains need clkbuf_1, which came after the study. The kit has no drive-2 dlygate
       or dlymetal cells. The narrowed pull-up patch stops applying once buffers join the column.
     - minor
     - Clock buffer and end cap come second and the study fourth. Drive-2 matches come from the
       clkdlybuf4s cells. The patch is written against the final column.
     - The order of work. The narrowed pull-up fault stands in ``signoff/pending``.

1.2 Second review
-----------------

The second review's cases are given in the table below, with what was done for each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The balance row loads each tap with the next slice only. A tapped line hangs a gate and a
       wire on every tap, which adds one more load to one edge of each slice, so a slice whose
       stages are not balanced one by one passes unloaded and fails loaded.
     - serious
     - Each topology's bench also runs the column with a sky130_fd_sc_hd__inv_1 input and 1 fF on
       every tap, and the row ``*_imbalance_loaded`` holds it to 5 % at tt. The std slice is
       sized stage by stage (P/N 2.6), which keeps both runs balanced.
     - The rows ``*_imbalance_loaded`` of std_1, stk_1 and cap_1 at tt in every ``signoff run``
       (1.03 %, 1.55 % and 0.77 % in the CI run at commit fc0f45d, study bench chapter).
   * - S2
     - delay_per_um2 has no balance term, and every slice has the frame's area, so the ranking
       neither rewards balance nor shows the area that stacks or caps need.
     - serious
     - The ranking puts balanced topologies first, ordered by balance_area (imbalance x own area,
       own area from the own width of the frame chapter), and the rest after them. delay_per_um2
       stays on the frame area, which is what a column occupies and what the kit is compared on.
     - The stretch rows ``*_balance_area`` and the ranking table of ``doc/study.rst``, written
       by ``make study``. ``test_balanced_rank_first_by_balance_area`` in
       ``tests/test_report.py``.
   * - S3
     - Strip columns of the stacked chain need room for gate ends and contacts between them, so
       the stacked slice would not fit a width of 5.52 um.
     - serious
     - Gate contacts sit in lanes of 0.55 um to 1.055 um, and W = 7.82 um holds the stacked chain
       at P/N 3.1 (7.615 um). The stacked slice is drawn at P/N 3.1 in that frame.
     - drc and lvs of uprise_dly4_stk_1 and uprise_col8_stk_1 in every ``signoff run``.
   * - S4
     - out_of_reach may stand at a release, which ships a cell that fails its specification and
       contradicts the rule that no release is cut while the pending list holds a row.
     - serious
     - out_of_reach is only a reason recorded in the row, which stays in ``signoff/pending`` and
       blocks a release.
     - ``signoff/pending``, and the rule in the plan's changes below.

1.3 Review of the changes
-------------------------

The changes below were reviewed against the plan before they were adopted. The findings are given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - A contact lane of 0.55 um between two strips leaves the pad 0.01 um from the other strip's
       poly end caps, against poly.2's 0.21 um. An offset in y does not help.
     - serious
     - Lanes between strips are 0.75 um (n) and 0.795 um (p). The stacked chain then needs
       7.615 um, which W = 7.82 um holds, and x_nw = 3.13 um stays within its window.
     - drc and lvs of uprise_dly4_stk_1 in every ``signoff run``. The cap chain's lanes wait for
       its drawing, which stands in ``signoff/pending``.
   * - F2
     - Ranked by balance_area alone, a std slice at 6 % imbalance (84.5) ranks ahead of a stacked
       slice at 3.5 % (87.6), so a topology that fails heads the table.
     - serious
     - Balanced topologies rank first, by balance_area, then the rest.
     - ``test_balanced_rank_first_by_balance_area``, which ranks this very case in both input
       orders, and the ranking of ``doc/study.rst``.
   * - F3
     - delay_per_um2 on the own area flatters a slice by up to 1.89 times against the kit, which
       is compared on LEF area.
     - minor
     - delay_per_um2 uses the frame (LEF) area, and the own area is printed beside it.
     - The stretch rows ``*_delay_per_um2``, whose LEF area the bench checks against the frame,
       and the figure tables of ``doc/study.rst``, which give ps/um2 on the frame and on the own
       area side by side.
   * - F4
     - With S4, one topology that can never meet 5 % blocks every release, so the goal of three
       balanced topologies never decides a release.
     - serious
     - None. The requirement that no release is cut while the pending list holds a row stands. A
       miss must be mended, or the topology dropped from the plan by a reviewed change.
     - ``signoff/pending``.
   * - F5
     - If t0 is A and t8 is X in the final column, the entry and exit clock buffers fall into
       slice 1 and slice 8, and the first slice reads 1.9 % imbalance where it has 0.2 %.
     - serious
     - A and X are the column's ports. t0 to t8 are labelled at the slice junctions, so in the
       final column t0 and t8 are the buffer junctions. In the eight-slice column of the first
       issue t0 is A and t8 is X, and t1 to t7 are labelled.
     - ``test_final_column_stacks_twelve_cells_with_taps_at_the_slice_junctions`` and lvs of
       the three final columns in every ``signoff run``.

1.4 Review of the drawn first frame
-----------------------------------

The first frame as drawn (W = 7.82 um, poly in x, strips in y, gate contacts in lanes) was
reviewed against all eleven cells of the plan, by reading and arithmetic. Its findings are given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Drive 2 doubles stage 4 as two fingers, as the kit's clkdlybuf4s15_2 does. In the first
       frame stk_2 needs 9.335 um and its n side passes the n-well line, cap_2 needs 8.455 um,
       and fingers stacked in y need 3.61 um of 3.40.
     - serious
     - The devices are turned (change C6). Fingers and stacked gates now cost x, and the drawn
       budget holds every cell in W = 7.82 um.
     - ``make trial``: drc and lvs of uprise_dly4_stk_2, uprise_dly4_cap_2 and
       uprise_dly4_cap_1 and of a column of eight of each, run in every CI run. The width test
       in ``tests/test_frame.py``.
   * - G2
     - std_1 contacted stages 1 and 3 in one lane and stages 2 and 4 in the other, so every far
       gate switched on the falling edge of A. The extracted column showed tpLH - tpHL of
       -0.72 ps on each inner slice.
     - serious
     - Every stage is drawn as the same island moved along x, and its gates are contacted in
       the n-p gap, so both edges of A meet two pull-downs and two pull-ups through the same
       access. Inner slices of the new std_1 column show -0.16 ps, and the remainder follows
       the extra wiring on node X (frame chapter, section 6).
     - ``make edges``, per-slice figures in the frame chapter. The test that every stage is
       drawn alike in ``tests/test_frame.py``. Later the study rows.
   * - G3
     - clkbuf_1's input is 44 % of stk_1's, so slice 8 of a stk_1 column drives a lighter load.
     - minor
     - Not in this change. The clock buffer is sized, and slice 8 handled, when the buffer is
       drawn. Change C7 keeps one buffer of std stages and reports slices 1 and 8 of the stk_1
       column apart (frame chapter, section 4).
     - ``make junctions``: the exit load of the stk_1 column is 0.534 at both corners, against
       1.000 and 0.999 for std_1 and cap_1.
   * - G4
     - A cap unit of an nfet and a pfet gate is not level independent, and the pfet column
       cost x in the first frame.
     - minor
     - In the turned frame a cap unit is one gate across both strips, so each unit holds an
       nfet and a pfet at no extra x. Change C7 keeps one gate of L 0.15 um, because L 0.30 um
       would raise W to 8.74 um (frame chapter, section 6).
     - drc and lvs of uprise_dly4_cap_1 and its column in every ``signoff run``; the inner
       slices of the cap_1 column in ``make junctions``. The study rows of cap_1 come later.
   * - G5
     - The topology table could not describe a two-stage buffer, per-stage widths, fingers,
       gate lengths or cap units, and 2/3 of 1.09 um is off the 5 nm grid.
     - minor
     - The table holds a kind and one row per stage (widths, length, stack, fingers, cap
       units). A derived width must be snapped to the grid, so the narrowed pull-up is 0.725 um.
     - ``tests/test_topologies.py``.

1.5 Review of the turned frame
------------------------------

Change C6 was reviewed by a fresh reviewer who got only the plan, the first frame's chapter and
the change. The review ran while the first cells were being drawn in the turned frame, and its
findings were taken into the drawn cells afterwards. The reviewer worked Magic and KLayout trials
of stacked slices and found the faults in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - H1
     - The estimate's stack (0.34 + Wn + a 0.705 um gap) puts p diffusion at 1.465 um, only
       0.175 um inside a well that starts at 1.29 um (diff/tap.8).
     - minor
     - The p strips start 0.18 um inside the well (1.47 um), and the well edge may lie from
       1.27 um (nwell.2a) to 1.29 um.
     - ``tests/test_frame.py`` (constants), and drc of every eight-slice column.
   * - H2
     - Drive 2 halves stage 4's rise and fall coefficients while node 3 carries both fingers'
       gates, so C1 - C2 + C3 - C4/2 leaves 1.5 input gates of first-order skew load in std_2,
       stk_2 and cap_2. The 1-2-1 cap units do not remove it.
     - serious
     - None in this change, which draws the drive-2 cells only as trials. They are sized or
       given a compensating load when they join the library.
     - ``skew_load`` in the topology table and its listed misses in
       ``tests/test_topologies.py``. ``plan:design:drive2_balance`` in ``signoff/pending``.
   * - H3
     - The change's budget does not add up (std_1 4.18 um against 4.26 um), endcap_1 has no
       budget, and no routing is counted.
     - minor
     - The frame chapter gives the drawn terms of every cell, routing included, and sets W
       from the drawn need of the six table rows.
     - ``test_width_is_the_first_multiple_of_a_site_that_holds_every_row``.
   * - H4
     - With gates in y, the end cap no longer flanks any gate with dummy poly and no longer
       closes wells, and the outer gates of a chain have no poly neighbour.
     - minor
     - None in this change. The end cap's purpose is restated when it is drawn. Every stage
       of a chain has the same island, and the kit's models carry no poly-proximity term.
       Change C7 restates it: taps, decap and the I/O track, with no dummy poly.
     - drc, lvs and the endcap bench of uprise_endcap_1 in every ``signoff run``.

1.6 Review of the clock buffer, end cap and final column
--------------------------------------------------------

Change C7 was reviewed by one fresh reviewer who got only the plan, the frame chapter and the
change. The review started before any cell of the change was drawn, and the first drawing went
on while it ran. The reviewer worked Magic and ngspice trials of its own and found the faults in
the table below, and every finding was taken into the cells before they were committed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - K1
     - The end cap's unlabelled met2 track extracts as a node held only by capacitors. In the
       reviewer's own extraction ngspice could not solve the operating point, and its last
       fallback left a false supply current of 0.46 nA (C) to 3.9 nA (RC), far above the
       leakage of a decap. With the track removed, the models give the end cap no leakage
       path at all.
     - serious
     - ``signoff extract`` ties such a node to ground through 1e15 ohm, so the bench's operating
       point solves and reads a current at the simulator's floor. No shunt is added, because
       its own current would become the figure. The leakage row is kept as a detector of a
       short or a wrong tie between the rails, and its limit says so.
     - The endcap bench in every ``signoff run`` (rows endcap_leakage and endcap_decap).
       ``tests/test_decap.py``.
   * - K2
     - The inner slices of a cap_1 column take their input edge from a stage 4 whose input
       node carries a cap unit, so a buffer of two plain std stages gives slice 1 an edge 12 %
       faster at ss_100C_1v60. The extracted column confirmed it (entry ratio 0.84 to 0.86
       at both corners).
     - serious
     - One cap unit on the buffer's inner node, so its stage 2 is driven like a cap_1 stage 4.
       The buffer needs 3.70 um.
     - ``make junctions``, entry ratios of every final column at both corners in the frame
       chapter.
   * - K3
     - The column run can observe only the labelled taps, so the exit buffer's A load cannot
       be read from it, and the t8 edge as a stand-in moves only about half as much as the
       load.
     - minor
     - The A pin capacitance of uprise_clkbuf_1 and of each slice is measured by charge on
       their own extracted netlists, and the ratio of the two is the exit load. The t8 edge
       is printed beside it as the column's view.
     - ``make junctions`` and ``tests/test_pincap.py``.
   * - K4
     - The change gave as the reason for the 1-2-1 cancellation that a node's charge over its
       full swing is the same on both edges. A delay ends at 50 % of the swing, and the charge
       to that point depends on the direction (1.88 fF against 1.56 fF for one unit).
     - minor
     - The reason is replaced. The gates (1, 1, 1, 1) and the cap units (1, 2, 1, 0) each have
       a zero alternating sum, so on either edge of A the units that rise equal the units that
       fall, and any level dependence that every unit shares cancels to first order.
     - The frame chapter's cap unit section. The inner slices of the cap_1 column in
       ``make junctions``.

1.7 Review of the first release
-------------------------------

The first release was reviewed once as a whole. The reviewer read ``signoff/``, ``.ci/run`` and
``signoff/pending``, ran CI on a clean clone pinned to two cores (22.5 min, six faults caught)
and drew 14 random numeric mutants of the layout generator, of which one survived. Its findings
are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - ``signoff/pending`` held ``plan:study:out_of_reach``, which states a rule and names no
       item, so the list could never become empty although no topology misses.
     - minor
     - The row is removed. The out_of_reach rule is stated in the study bench chapter (section
       2), where a missing topology's row is described.
     - The pending list that every CI run prints.
   * - P2
     - signoff's runs and the project's own set ``ng_nomodcheck``, so a device size whose model
       bin BSIM4 rejects is simulated anyway. The kit's combined ss bin of pfet_01v8_hvt at
       W 0.42 um, L 0.5 um (the middle stages of dlygate4sd3_1) has a negative Dsub and Pclm,
       and that chain read 603 ps at ss_100C_1v60 against 615 ps at tt_025C_1v80.
     - serious
     - ``make models`` simulates every device size of the committed schematics and of the
       study's kit cells once per corner with the model check on, and fails on any fatal line.
       The kit row stands in ``signoff/pending`` with a 'tool:' reason, is printed as not valid
       beside a second reading on the binned models, and is never taken as the nearest kit cell.
     - The models step of ``make check`` in every CI run, ``tests/test_models.py``,
       ``tests/test_report.py`` (nearest kit cell with a row that is not valid, in both orders)
       and the kit reference chapter (``make kitref`` at commit 5a7488f).
   * - P3
     - ``uprise/`` held 27 modules in one folder, and the report and its plots imported each
       other.
     - minor
     - The measuring side moves into the package ``uprise/study/``, and the report's readers
       into ``uprise/study/readings.py``, which the plots import in place of the report.
     - ``test_no_import_circle_under_uprise`` in ``tests/test_imports.py``, which also counts
       imports made inside functions.
   * - P4
     - A mutant of ``uprise/layout/pieces.py`` that moves A's label from y 0 to 0.14 um up to
       0.14 to 1.0 um passed drc, lvs, lef and every test, although A's pin no longer meets the
       bottom edge. The LEF cannot show it, because Magic writes the whole met2 net as the pin.
     - serious
     - ``uprise/pins.py`` reads the port labels of a .mag and the PIN rectangles of a LEF, and
       A must meet the bottom edge and X the top edge across the whole I/O track.
     - ``tests/test_pins.py`` on every slice, buffer and column, generated and committed. The
       mutant fails four of its cases (std_1, stk_1, cap_1 and clkbuf_1).
   * - P5
     - The pending row of the energy figure gave a hand figure of 36 fJ against 55 fJ measured
       for std_1, from wiring and gate oxide alone.
     - minor
     - ``uprise/study/energy.py`` adds the overlap capacitance and the junction capacitance of
       every drain from its AD, AS, PD and PS, with the model's parameters as charge over the
       swing. The hand figure of std_1 is 52.07 fJ against 55.32 fJ at tt_025C_1v80, and the
       rest is mostly short-circuit charge during the edges. The pending row is closed.
     - Rows ``*_energy_against_hand`` (0.75 to 1.25, both corners) in every ``signoff run``,
       and ``tests/test_energy.py``.

1.8 Review of the trims
-----------------------

Change C9 (balance at every corner for std_1, stk_1 and cap_1, by drawn trims, P/N and a buffer
per family) was reviewed before it was settled by one fresh reviewer who had no part in the trims.
The reviewer got the plan, its review record, the change with its sweep data and the probe
scripts of the sweeps, and made about 40 runs of its own on the extracted columns. Its findings are
given in the table below, with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - std_1 at the proposed point is 0.044 % at tt but 0.055 % at ss, over its 0.05 % target,
       and no swept point met 0.05 % at both corners. The inner slices alone scatter by 0.033 %.
     - serious
     - The entry buffer's stage 2 pfet goes from 1.23 to 1.235 um, which brings slice 1 to the
       inner slices at ss. The target is still missed at tt: 0.054 % at commit dff9af6 (0.0506 %
       at c6258f0, before the deck changed) and 0.045 % at ss. One grid step either side gives
       0.055 % (1.23 um) and 0.076 % (1.24 um), and shorter buffer combs move the inner slices'
       scatter instead (frame chapter, section 13). The miss stands in ``signoff/pending``.
     - Row ``plan:design:balance_best`` of the pending list; the study report at both corners.
   * - V2
     - The extraction ties every device's body to the slice's one p tap and one n tap through
       kilo-ohm well and substrate resistors. With the bodies tied straight to the rails std_1
       moves by +0.18 ps at ss (to 0.101 %), cap_1 to 0.13 % and stk_1 by -0.47 ps at tt, so the
       trimmed balance lies within the body model's own effect.
     - serious
     - None in this change. The targets are met on the netlist that signoff extracts and judges,
       and the shift is stated beside them. An n-tap strip along the top of the well band fits
       only pfets up to 1.23 um (diff/tap.3 and licon.5a), and the substrate side has no room
       between the frame's bottom keep-out and the n strips, so a tap per island is left for a
       later frame.
     - The frame chapter, section 13, which gives both readings.
   * - V3
     - stk_1's entry knob is not smooth: one 5 nm step past 1.27 um puts slice 1 at -1.12 ps
       (0.143 %) at ss, because the extracted resistance from the buffer's stage 2 drain to t0
       drops from about 285 ohm to 231.9 ohm at 1.275 um only.
     - serious
     - The buffer comb, offered as the knob instead, cannot do the work: at 1.26 um, shortening
       it from 0.62 to 0.30 um moved slice 1 by +0.14 ps at tt and -0.08 ps at ss, where -0.3
       and -0.9 ps were needed, and 0.62 um is the longest finger. The buffer keeps 1.27 um,
       whose lower neighbour (1.265 um) stays within 0.1 %, and the step to the cliff is stated.
       Every buffer width was run one step either side.
     - The frame chapter's sweep table, and row stk_1_imbalance in every ``signoff run``.
   * - V4
     - Two cells are added with no two-core CI time, and a buffer per family takes the plan to 25
       cells, about 62 min at 2.5 min per cell.
     - serious
     - The two-core time of this change is measured on a clean clone and given in the
       record of the change. Sharing buffers and the cost per cell are taken up with the
       drive-2 cells, which add the most.
     - The CI run of this change.
   * - V5
     - The ranking key (imbalance times own area) now turns on differences inside the
       extraction's scatter: one grid step of either knob swaps first place.
     - serious
     - None in this change: the key is the plan's (C3), and a new key needs a review of its own.
       The study report shows the tap-loaded figures at both corners beside the ranking, and
       ``signoff/pending`` holds the row ``plan:study:ranking_resolution``.
     - The pending list that CI prints.
   * - V6
     - On the signed difference cap_1's slice 1 is 0.36 ps (0.094 points) from the inner mean
       at ss, and the one entry knob cannot bring it within 0.05 points at both corners.
     - minor
     - The column-end rule is read on the imbalance figures, as written, where cap_1 passes. A
       second knob was tried: a wider stage 2 nfet moves slice 1 the same way at both corners,
       and the signed rule would need it under 0.42 um.
     - The frame chapter, section 13.
   * - V7
     - With the kit's mismatch on, one slice's rise minus fall spreads by about 8 ps RMS at tt
       and 16 ps at ss, a hundred times the trimmed residue.
     - minor
     - The targets are systematic. Mismatch is the next release's (``plan:make:montecarlo``).
     - ``signoff/pending``.
   * - V8
     - At ss the extracted wiring keeps its nominal R and C, and only the device models move.
       Scaled to the kit's high wiring the worst slices reach 0.067 % (std_1), 0.079 % (stk_1) and
       0.078 % (cap_1).
     - minor
     - Stated in the frame chapter. All three stay under 0.1 %.
     - The frame chapter, section 13.
   * - V9
     - Figures of the change were off: a 5 nm step of finger length moves a four-finger comb by
       about 5.2 aF (not 1 aF); node 3 couples 0.091 fF to X (not 0.06) and 0.054 fF to n1.
     - minor
     - Corrected in the frame chapter.
     - The frame chapter, section 13.
   * - V10
     - Energy per slice rises by about 15 % (std_1), 9 % (stk_1) and 8 % (cap_1), and delay by
       10 %, 6.6 % and 7.6 %, and only std_1's delay was given.
     - minor
     - Both are given per topology and corner, before and after.
     - The frame chapter, section 13, and the study report.
   * - V11
     - The buffers' combs run right of their spine, under the buffer's own X track, where the
       slices' combs were moved away from.
     - minor
     - None: a buffer's node 1 spine sits 0.85 um from the VGND rail's spacing, so a comb of
       four fingers fits only on the right. The entry knob takes up the difference.
     - Rows ``*_imbalance`` at both corners, through slice 1.
   * - V12
     - The narrowed pull-up fault still planted a 1.09/0.725 um slice without a comb.
     - minor
     - Remade from the new row: std_1's slice 4 with its comb and stage 2 at 0.815 um.
     - The faults narrowed_pullup_spec and narrowed_pullup_slices in every ``signoff run``.

1.9 Review of the flow cuts
---------------------------

Change C10 of this record (cuts of CI time) was reviewed before it was settled by one fresh
reviewer who got the plan, its review record and the change with its measured figures, and who ran
the project's own characterisation and end cap decks on the extracted netlists. The reviewer found
no failing case for the one settling period of the delay slices, for KLU, for the models written
out, for the probe step, for the logic fault on the cut cell alone or for ``make slices`` on the
bare copy. Its findings are given in the table below, with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - L1
     - The window of delay plus four transitions does not hold a stacked cell's energy.
       uprise_dly4_stk_1 at ss and (0.02 ns, 0.02 pF) gives 29.77 fJ rising at 3.25 ns after the
       ramp, 30.27 fJ at 25 ns and 30.44 fJ at 60 ns, as the off stacks' middle nodes recharge,
       while std_1 is flat. The change had called the 1 % that the 2 ns window lost the end of
       the output edge.
     - minor
     - A cell's energy is what the supply gives up to 4.9 ns after the ramp, the time that an
       edge has on the study bench. The first session runs the slowest and the least grid point
       to 4.9 ns, and the window is the first 0.1 ns step past the timing at which both points'
       energy lies within 0.5 % of its value at 4.9 ns. The Liberty chapter gives the figures.
     - ``test_window_waits_for_the_energy_to_settle`` and
       ``test_energy_just_inside_and_just_past_its_agreement`` in
       ``tests/test_characterise.py``; the arcs check of every cell in each ``signoff run``.
   * - L2
     - The bench that reads A's second edges cannot read uprise_div2_1, whose X toggles once per
       rising edge of A (its second rise follows A's third), nor uprise_cmux_1, whose enables
       pass two flip-flops on A's falling edges. The characteriser's window assumes that every
       edge of A moves X.
     - minor
     - None now, because neither cell is built. Their benches will count A's edges from a
       stated reset or enable sequence, with the stop taken from that count, and their
       characterisation will define a window for a clock edge that moves no output.
     - The pending rows plan:cell:div2_slice and plan:cell:mux_slice, whose issues build them.
   * - L3
     - The change gave the binned dlygate4sd3_1 chain at ss as about 745 ps a cell, against the
       1145.0 and 1220.4 ps of the kit reference chapter. Its first rise reaches t8 at about
       9.4 ns, 0.6 ns before the period that is read begins, so a slightly slower chain would
       bring its first edge, the one run from the operating point, into the figures with no
       message.
     - minor
     - The figure is corrected here. Every tap's first rise must come before the period that is
       read, or the bench fails with the tap and the time.
     - ``test_first_rise_must_come_before_the_period_that_is_read`` in ``tests/test_edges.py``;
       the study benches in each ``signoff run`` and ``make kitref``.

1.10 Plan findings on the mismatch ranking
------------------------------------------

The plan's own review of its mismatch ranking raised the findings below (M1, M3, M4, M6 and M8 of
its fourth turn), which the mismatch ranking was built to. They are carried here with what covers
each in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - One sample of the std_1 final column was estimated at 60 to 80 s of one core, so eight
       topologies at 50 samples would take 50 to 67 min on 8 cores, past the 30 min budget,
       before the kit cells.
     - serious
     - 50 samples, the bare copy over two periods at a 20 ps step limit, one column to a run,
       KLU.
     - The full run of ``make montecarlo`` at commit 5171cc5: eight final columns and eight kit
       chains at 50 samples, the device table and the second reading in 12.7 minutes on eight
       cores (the chapter Mismatch at ss).
   * - M3
     - With missing runs ranked last, CI's small run of one topology would rank first, and a cut
       run would drop a topology below the rest.
     - serious
     - The key ranks only from a table in which every built topology and every nearest kit cell
       has 50 samples or more and that is not marked not complete. A full run writes its table
       whatever happens, marks a failed column and exits 1. Otherwise the report prints the
       ranking by balance area under its own title. CI's two-sample run leaves the chapter be.
     - ``test_missing_short_or_failed_run_does_not_rank`` in ``tests/test_ranking.py``,
       ``test_missing_short_or_failed_run_prints_the_old_ranking_under_its_own_title`` and
       ``test_missing_or_garbled_mismatch_table_fails`` in ``tests/test_report.py``, and
       ``test_a_failed_block_leaves_the_other_columns_their_figures`` and
       ``test_missing_or_garbled_sample_fails`` in ``tests/test_montecarlo.py``.
   * - M4
     - The ratio of the pulse sigma to sqrt(8) times the slice sigma shares its samples and code
       between both sigmas, so a factor common to both passes it.
     - serious
     - A second reading with none of the sampler's code: 200 instances per device size give each
       size's current sigma, a source in series with the gate gives the threshold shift that
       moves it, and one run per transistor of slice 4 of the nominal std_1 column, weaker and
       stronger, gives sensitivities that predict the slice and pulse sigmas within 1.4.
     - The second reading of the full run (slice 0.895, pulse 0.961). ``make montecarlo-check``
       holds the committed std_1 samples against it in CI, and the faults
       ``sampler_sigma_doubled`` and ``sampler_sigma_halved`` fail it. The quadrature sum and
       the band are tested in ``tests/test_sensitivity.py``, the shift sizes against the model
       card in ``tests/test_devices.py``.
   * - M6
     - The systematic term of the key came from the unloaded copy, while a tapped line loads
       every tap.
     - minor
     - m and d are the inner slices of the tap-loaded copy at ss, and the bare key stands
       beside.
     - The ranking table of the study report and ``test_priced_row_sets_the_bare_key_beside`` in
       ``tests/test_ranking.py``.
   * - M8
     - The key charged the slices their own area and the kit cells their LEF area, favouring the
       slices by 1.19.
     - minor
     - The frame (LEF) area is used for every cell, a topology's own area beside it.
     - The ranking table of the study report and
       ``test_rows_price_each_topology_on_its_frame_and_each_kit_cell_once`` in
       ``tests/test_ranking.py``.

1.11 Review of the transport views
----------------------------------

The change of the Verilog views from a ``specify`` path to a transport delay and a ``buf`` was
reviewed before it was settled by one fresh reviewer who got the plan and the change, and who ran
the views under Icarus Verilog and Verilator. Its findings are given in the table below, with
what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - signoff's liberty check reads a view's delays only from a ``specify`` path, so each of
       the 24 views fails with "(A => X) has no delay in Verilog", and the pending row that
       holds them blocks every release.
     - serious
     - None that keeps the pulse. A path beside the transport delay turns a 120 ps pulse through
       uprise_dly4_std_1 into 4.2 ps under ``iverilog -gspecify``, and a view with the path by
       default loses it. The items stand in ``signoff/pending`` under a 'tool:' reason.
     - ``test_committed_view_takes_its_delays_from_the_committed_liberty`` in
       ``tests/test_verilog.py``; ``make pulses``.
   * - V2
     - Under Verilator an intra-assignment delay is a wait: the std_1 view lost a 170 ps pulse
       and passed a 180 ps one, the ``buf`` kept only its first delay, and a 2 ns clock through
       uprise_col8_std_1 left in the opposite phase to Icarus.
     - serious
     - Under Verilator the view is ``buf (X, A)`` with no delay, so no pulse is lost there.
     - ``test_committed_view_reads_cleanly_in_verilator`` in ``tests/test_verilog.py``; a
       Verilator run of the std_1 view that carried 120 and 300 ps pulses at full width.
   * - V3
     - The 10 % bar cannot tell the sense of rise minus fall. Every carried case passes with a
       view's two delays swapped or made equal, and for std_1 at 120 ps, stk_1 at 410 ps and the
       stk_1 and stk_2 columns the circuit narrows the pulse while the view widens it.
     - serious
     - The bar judges the width, which is what the view must keep. A swapped edge of a view fails
       the test against the Liberty and the hand calculation of std_1. The opposite senses come
       from the circuit's narrowing near its delay and the rest states of stacked stages, which
       one delay per edge cannot show, and the Liberty and Verilog chapter says so.
     - ``test_committed_view_takes_its_delays_from_the_committed_liberty`` and
       ``test_committed_std_1_view_widens_a_pulse_by_fall_less_rise`` in
       ``tests/test_verilog.py``.
   * - V4
     - clkbuf_1, eight uprise_dly4_std_1 and clkbuf_1 as a chain of views widen a 1 ns pulse by
       44.4 ps, against 6.2 ps through the uprise_col8_std_1 view and 6.4 ps in the circuit,
       because each slice view adds its 4.2 ps at the one grid point.
     - minor
     - The Liberty and Verilog chapter says that a column is simulated by its own view.
     - None beyond that chapter.
   * - V5
     - An SDF file that annotates A to X of a view is refused with "Unable to match ModPath A ->
       X", and the run goes on with the view's own delays and exits 0.
     - minor
     - None, because the views hold no path. The chapter says that SDF cannot annotate them, and
       no flow of the project reads SDF.
     - None beyond that chapter.

2 Changes to the plan
=====================

The plan is changed as follows.

===  ===========================================================================================
id   change
===  ===========================================================================================
C1   W = 7.82 um, x_nw = 3.13 um, x_io = 0.78 um and w_io = 0.28 um, with gate contacts in lanes
C2   every topology also has a tap-loaded run and a binding row imbalance_loaded at tt
C3   balanced topologies rank first by imbalance x own area, delay per um2 stays on frame area
C4   out_of_reach is a reason in a pending row, and such a row blocks a release
C5   a column's ports are A, VGND, VPWR and X, and t0 to t8 are labelled at slice junctions
C6   gates in y and strips in x, one island per stage, W = 7.82 um, x_io = 0.825 um, replacing C1
C7   clkbuf_1 of two std_1 stages with one cap unit between them, an end cap of taps and decap
     with the I/O track passed through and no dummy poly, a cap unit of one 0.15 um gate, and
     the twelve-position final column; stk_1's slices 1 and 8 are reported apart
C8   balance at every corner: a linear trim and P/N chosen together from both corners, the tap-
     loaded bench at ss as a reported figure, and an own check of every model bin
C9   the trim is a met1 comb on one inner node against fingers hung from the VPWR strap; each
     slice family has a buffer that copies its stage 1 and its node-3 load, with the stage 2 pfet
     as the entry knob (uprise_clkbuf_1 for std_1 and the kit chains, uprise_clkbuf_stk_1 and
     uprise_clkbuf_cap_1)
C10  the study bench reads A's second edges after one settling period, and every tap's first rise
     must come before them; own decks solve with KLU and write the models' section out; a cell's
     transients last for its timing and for its energy to settle within 0.5 % of its value at
     4.9 ns after the ramp; the logic fault is judged on the cut cell
C11  the Verilog views carry cell_rise and cell_fall as a transport delay and a buf, with no
     specify path, so a pulse narrower than a cell's delay reaches X; ``make pulses`` holds its
     width to the extracted cell's
===  ===========================================================================================
