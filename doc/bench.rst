==================
Uprise study bench
==================

1 Bench
=======

Each topology of the library has one signoff [[bench]] of its own, named after it (std_1, stk_1,
cap_1, std_2, stk_2 and cap_2), which runs ``python3 -m uprise.study.bench TOPOLOGY`` once per
corner on the RC netlist of the topology's final column that signoff supplies as ``$SIGNOFF_NETLIST``. A failure in one
column therefore voids no other column's figures. The bench refuses a netlist that holds no
resistor, because the columns and the kit references are compared as RC extractions only (review
finding R1).

The bench declares the column's subckt again with the taps t0 to t8 as ports after A, VGND, VPWR
and X, and places two copies of it on one clock. The first copy has bare taps. The second hangs
the input of a sky130_fd_sc_hd__inv_1 (the kit's own netlist, on a supply of its own) and 1 fF on
each of t1 to t7 (review finding S1). It runs at both corners, and its row is judged at tt only.
A copy of one tap's load hangs on the clock itself, behind a 0 V source that reads the charge it
takes over the rising half of the second period, and the same charge must come back over the
falling half within 1 %, or the run fails. The conditions are given below.

==========================  ====================================================================
item                        value
==========================  ====================================================================
clock at A                  10 ns period, 50 % duty, 100 ps linear ramps
load on X                   5 fF
simulation                  25 ns, 5 ps step, KLU, one ngspice thread in the bench's own folder
edges read                  the second rising and falling edge of A, counted from time 0, at every
                            tap, so the first period settles the column
crossings                   50 % of VDD for delays, 20 to 80 % for edges
==========================  ====================================================================

From the second period on, every node has held its level for half a period before each of its
edges, as in every later period, whereas the first edges start from the operating point. Reading
the second period rather than the third moved the rise minus fall of uprise_col8_stk_1 at
ss_100C_1v60, where the stacks' middle nodes remember most, by 0.0005 ps and its pulse change by
0.004 ps, in two one-off runs on the extracted column of commit 90a2225, and it saved a quarter of
the bench's time.

2 Figures
=========

Slice k runs from tap t(k-1) to tk. The bench prints the figures below, and each slice's tplh and
tphl as sliceK_tplh and sliceK_tphl.

===================  =========================================================================
figure               taken as
===================  =========================================================================
tplh, tphl           mean rising and falling delay of the eight slices, ps
rise_minus_fall      tplh - tphl, ps
imbalance            worst slice of abs(tplh_k - tphl_k) over their mean, %, bare taps
imbalance_loaded     the same with the tap loads
tap_load             charge into the copy of a tap's load over the clock's rise, over VDD, fF
imbalance_per_ff     the inner slices' mean move of rise minus fall with the tap loads, in %
                     of the mean delay, over tap_load, %/fF
tap_load_ratio       tap_load over the kit's Liberty capacitance of inv_1's A plus 1 fF
x_slope              the slice's Liberty delay of X per fF of load over the grid's loads at
                     0.08 ns in, mean of rise and fall, ps/fF
pulse_change         high time at t8 less high time at t0, ps
duty_change          100 x pulse_change / T, both in ps, percentage points
identity_error       abs(pulse_change + 8 x rise_minus_fall), ps
delay_per_um2        (tplh + tphl) / 2 over the slice's LEF area, ps/um2
balance_area         imbalance times the slice's own area (own width x 3.40 um), % um2
energy               the column's VPWR energy over the second period, less its leakage, less
                     the two buffers' rise and fall energy and the C V^2 of the loads they drive
                     (slice 1's A and the 5 fF on X), over eight, fJ
energy_hand          the hand calculation of the same energy (section 4), fJ, printed with
                     its parts as energy_hand_wiring, _gate, _overlap and _junction
energy_hand_ratio    energy over energy_hand
balanced             1 if imbalance is under 5 %, else 0
lost_at              first tap that no longer crosses VDD/2, 0 if none
===================  =========================================================================

The buffers' energy is read from the committed Liberty of the corner at the grid points nearest
the bench (entry buffer at 80 ps and 2.5 fF, exit buffer at 40 ps and 5 fF). The leakage is
taken at time 0, with A low. A pulse that vanishes gives lost_at and the per-slice delays up to
it, and the bench still exits cleanly, so its rows fail as figures and nothing crashes (review
finding R2). The own widths are 5.52 um (std_1), 6.90 um (stk_1), 7.36 um (cap_1), 6.44 um
(std_2) and 7.82 um (stk_2 and cap_2), from the frame chapter's budget.

A topology whose worst slice reaches 5 % at tt_025C_1v80 fails its binding imbalance row, is
named in the report's miss list and stands in ``signoff/pending`` with its figure. After three
recorded attempts to balance it, its pending row records out_of_reach with those attempts as
the reason. The row stays on the list, so a release is still blocked (change C4).

3 Second readings
=================

Each kind of figure is checked at one point against another calculation, as listed below.

===================  ==========================================================================
figure               second reading
===================  ==========================================================================
delays               ngspice's own trigger and target delay of slice 4 must equal the tap
                     differences within 0.01 ps, and the inner slices' mean delay must lie
                     within 5 % of the slice's Liberty at their mean input edge and a slice's A
                     as load (rows ``*_delay_against_liberty``)
edges                the edge of slice 4's input tap from its own 20 and 80 % crossings,
                     within 0.01 ps
pulse change         the identity with rise_minus_fall (rows ``*_identity_error``)
energy               within 5 % of the slice's Liberty rise and fall energy plus the C V^2 of
                     a slice's A, at the same edge (rows ``*_energy_against_liberty``), and
                     within 0.75 to 1.25 of the hand calculation of section 4, with each
                     corner's models (rows ``*_energy_against_hand``)
delay_per_um2        the slice's LEF SIZE must be the 7.82 by 3.40 um frame, or the run fails
tap loads            the measured load within 0.8 to 1.25 of the kit's Liberty value for the
                     inv_1 input plus 1 fF (rows ``*_tap_load_against_liberty``), which a load
                     off by a factor of 2 fails
===================  ==========================================================================

The Liberty reading compares the bench with the characteriser's own simulation. The hand
calculation compares it with the capacitance that the extraction and the kit's models give.

4 Hand calculation of the energy
================================

The hand calculation (``python3 -m uprise.study.energy TOPOLOGY``, the same code that the
bench runs) takes every node that the eight slices charge once per period. These are the nodes
n1 to n3 of each slice and the taps t1 to t8, so a tap holds the next slice's A and t8 the exit
buffer's A. The capacitance of each node is summed from the parts below, and the sum over all
nodes times VDD^2, over eight, is the energy per slice.

=========  ========================================================================================
part       taken as
=========  ========================================================================================
wiring     every capacitor of the column's RC netlist with an end on the node; a capacitor
           between two such nodes counts on both, because the nodes switch one after the other
gate       W L Cox of every gate on the node, with L less 2 dlc, W less 2 dwc and
           Cox = epsrox epsilon_0 / toxe
overlap    (cgso + cgsl + cf) W, (cgdo + cgdl + cf) W and cgbo L of every gate on the node,
           and the drain overlap of every drain on it
junction   AD cj + (PD - W) cjsw + W cjswg of every drain on the node (BSIM4 with permod 1),
           each term at its charge over a reverse bias from 0 to VDD,
           C0 pb ((1 + VDD/pb)^(1 - m) - 1) / ((1 - m) VDD), with C0 and pb moved from
           tnom (30 C) to the corner's temperature by tcj and tpb
=========  ========================================================================================

AD, AS, PD and PS come from the device lines of the netlist that ``signoff extract`` writes, and a
device line without them fails. Every model parameter is read from the .model card of the
device's bin (lmin <= L < lmax, wmin <= W < wmax) in the kit's continuous/models_fet.spice, with
the parameters of the process's .lib section of the combined sky130.lib.spice, which ngspice
loads (continuous/parameters_fet_tt.spice or parameters_fet_ss.spice, and
continuous/models_global.spice). Each corner is thus computed with its own parameters, temperature
and VDD. The ss header that signoff writes takes the high resistor and capacitor parameters in
place of the nominal ones of that section, and no card of the 01v8 nfet or pfet uses them.

For std_1 at tt_025C_1v80, each inner node carries 0.65 to 0.67 fF of wiring, 1.84 fF of gate,
0.55 fF of overlap and 0.73 fF of junction. A tap carries 1.59 fF of wiring, which holds X's
route back to the I/O track and the next slice's A. Of the junction, 0.23 fF is the nfet drain
and 0.50 fF the pfet drain, where their zero-bias values would give 0.31 and 0.68 fF. The parts
per slice are given below. The hand figure comes from ``python3 -m uprise.study.energy std_1``
on the netlists of ``make extract``, and the measured energy from ``signoff sim
signoff/uprise.toml std_1``, both at commit 1fb2ab9.

=========================  ========
part                       fJ
=========================  ========
wiring                     11.55
gate                       23.89
overlap                    7.16
junction                   9.47
hand figure                52.07
measured energy            55.32
measured over hand figure  1.062
=========================  ========

The gate oxide (gate and overlap) is thus 31.05 fJ of the 52.07 fJ. The three topologies at both
corners are given in the next table, from ``signoff sim signoff/uprise.toml TOPOLOGY`` at commit
1fb2ab9, in fJ.

========  ============  ========  ===========  ======
topology  corner        measured  hand figure  ratio
========  ============  ========  ===========  ======
std_1     tt_025C_1v80  55.32     52.07        1.062
std_1     ss_100C_1v60  44.56     41.98        1.062
stk_1     tt_025C_1v80  94.54     90.97        1.039
stk_1     ss_100C_1v60  75.28     72.67        1.036
cap_1     tt_025C_1v80  80.57     83.64        0.963
cap_1     ss_100C_1v60  64.21     66.80        0.961
========  ============  ========  ===========  ======

What remains between the two figures lies outside the calculation. The short-circuit charge that
flows while both devices of a stage conduct during an edge raises the measured energy, and so
does the charge through the overlaps when a stage's output moves before its input has settled.
The models' gate charge over a full swing falls short of W L Cox and the overlaps, so the gate
part stands above what the models charge. The A pin of uprise_dly4_std_1 measures 2.550 fF by
charge (``python3 -m uprise.study.pincap`` on its netlist of ``make extract``, at commit
2d92991), against 2.816 fF (0.60 fF wiring, 1.84 fF gate, 0.37 fF overlap) from the same hand
calculation applied to net A in a one-off call at that commit. The gate and overlap parts of
std_1 therefore stand about 0.27 fF per node, or 3.4 fJ per slice, above the models. On that
reading the short-circuit charge and the overlapping edges take about 6.7 fJ, or 12 % of the
measured energy. This is an inference from the pin measurement, and the short-circuit current
was not simulated on its own.

The review's trial found a cap unit at 1.88 fF from 0 to 0.9 V and 1.56 fF from 0.9 to 1.8 V
(frame chapter, section 6), or 1.72 fF over the full swing, against 2.21 fF for its gate and
overlaps here. The four units of a cap_1 slice thus stand about 6.4 fJ above the models, and
the bench reads 4 % under the hand figure. The middle nodes of stk_1's stacks are not counted,
because they hardly move. If they swung fully, they would add 16.4 fJ per slice at tt (the same
one-off call on those nets). The bench also removes the two buffers with their Liberty energy at
the grid points nearest the column's edges.

5 Results
=========

The figures of the three topologies are given below, from ``make study`` at commit dff9af6
(``signoff run signoff/uprise.toml --only spec``). The imbalance rows are judged at tt only, and
the rest are reported at both corners.

====================  ======  ========  ========  ========  ========  ========  ========
figure                unit    std_1 tt  std_1 ss  stk_1 tt  stk_1 ss  cap_1 tt  cap_1 ss
====================  ======  ========  ========  ========  ========  ========  ========
tplh                  ps      178.1     272.2     497.6     784.3     254.4     383.9
tphl                  ps      178.2     272.1     497.4     784.7     254.5     384.1
rise_minus_fall       ps      -0.06     0.08      0.27      -0.45     -0.08     -0.11
imbalance             %       0.054     0.045     0.079     0.074     0.064     0.057
imbalance_loaded      %       0.172     1.936     0.799     1.341     0.661     0.902
imbalance_per_ff      %/fF    0.039     0.628     0.236     0.421     0.196     0.281
tap_load              fF      3.05      3.01      3.05      3.01      3.05      3.01
pulse_change          ps      0.46      -0.61     -2.14     3.61      0.62      0.91
duty_change           pp      0.005     -0.006    -0.021    0.036     0.006     0.009
delay_per_um2         ps/um2  6.70      10.24     18.71     29.51     9.57      14.44
balance_area          % um2   1.01      0.85      1.85      1.73      1.61      1.42
energy                fJ      64.2      51.6      97.8      77.8      86.8      69.1
delay_liberty_ratio           1.013     1.015     0.993     1.000     1.013     1.016
energy_liberty_ratio          1.002     1.003     0.993     0.996     1.002     1.003
energy_hand_ratio             1.066     1.065     1.033     1.030     0.974     0.972
tap_load_ratio                0.923     0.929     0.923     0.929     0.923     0.929
====================  ======  ========  ========  ========  ========  ========  ========

Every topology's worst slice stays under 0.08 % at both corners, after the trims and sizes of the
frame chapter (section 13). The tap loads undo the trims at ss: the loaded copies reach 0.9 to
1.9 % there against 0.2 to 0.8 % at tt, and std_1, the most tightly trimmed, moves the most per fF.
The energy stays within 1 % of the Liberty and within 0.97 to 1.07 of the hand calculation. The
kit's delay cells, measured by the same bench, are given in the kit reference chapter.

6 Narrowed pull-up fault
========================

``tests/faults/narrowed_pullup.patch`` places a copy of uprise_dly4_std_1 at slice 4 of
uprise_col8_std_1 whose stage 2 pfet is narrowed by a third (1.22 um to 0.815 um), with the same
trim comb. It changes the layout generator and the committed schematic alike, so lvs still
matches. Stage 2 pulls node 2 up when A rises, so slice 4's rising delay grows. Two [[fault]]
entries plant it. narrowed_pullup_spec must fail the row std_1_imbalance, and
narrowed_pullup_slices runs the project's own check, ``make slices``, which extracts the std_1
column, runs the bench at tt with ``--check-slices`` and names every slice that reaches 5 %.

In the clean-clone CI run of commit 36bf65d both entries caught the fault. The spec entry failed
std_1_imbalance at 9.21 % against 5 %, and the own check printed ``slices at or over 5 %: 4`` and
exited non-zero, with slice 4 at 186.6 ps rising and 170.1 ps falling against 178.2 ps both ways
for slice 3. The falling delay also dropped, because the narrower drain loads node 2 less.

7 Mismatch draws
================

``make montecarlo`` runs the bare copy of this bench under the kit's mismatch models at
ss_100C_1v60, through ``signoff sim signoff/montecarlo.toml``, whose header switches mismatch on
(MC_MM_SWITCH = 1) and fixes the draw with ``.option seed``. The kit draws the mismatch of each
device instance on its own. A one-off run before that command was written checked this on
std_1's extracted final column under signoff's header for sample 2. With four copies of the column
in one deck the first two copies gave the slices' rise minus fall below, in ps.

=====  =======  =======  =======  =======  =======  =======  =======  =======
copy   slice 1  slice 2  slice 3  slice 4  slice 5  slice 6  slice 7  slice 8
=====  =======  =======  =======  =======  =======  =======  =======  =======
1      +10.72   +10.32   +11.81   +19.14   +0.34    -8.58    -14.06   -12.36
2      -11.25   -5.01    +19.50   +1.43    +18.66   +32.13   +26.86   -16.46
=====  =======  =======  =======  =======  =======  =======  =======  =======

Every slice of a column and every copy of a slice drew its own mismatch, and the first copy alone
in a deck gave the same figures, so a draw does not depend on what else the deck holds. The run
of one copy took 11.2 s and that of four copies 64.9 s on one core, so the mismatch bench holds
one column per run rather than several (review finding M1 had proposed several columns per
deck to share the loading of the models, which now takes under a second).
