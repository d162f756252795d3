==================
Uprise study bench
==================

1 Bench
=======

Each topology of the library has one signoff [[bench]] of its own, named after it (std_1, stk_1
and cap_1), which runs ``python3 -m uprise.study.bench TOPOLOGY`` once per corner on the RC netlist of
the topology's final column that signoff supplies as ``$SIGNOFF_NETLIST``. A failure in one
column therefore voids no other column's figures. The bench refuses a netlist that holds no
resistor, because the columns and the kit references are compared as RC extractions only (review
finding R1).

The bench declares the column's subckt again with the taps t0 to t8 as ports after A, VGND, VPWR
and X, and places two copies of it on one clock. The first copy has bare taps. The second, run
at tt_025C_1v80 where its row is judged, hangs the input of a sky130_fd_sc_hd__inv_1 (the kit's
own netlist, on a supply of its own) and 1 fF on each of t1 to t7 (review finding S1). The
conditions are given below.

==========================  ====================================================================
item                        value
==========================  ====================================================================
clock at A                  10 ns period, 50 % duty, 100 ps linear ramps
load on X                   5 fF
simulation                  35 ns, 5 ps step, one ngspice thread in the bench's own folder
edges read                  the third rising and falling edge of A, counted from time 0, at every
                            tap, so the first two periods settle the column
crossings                   50 % of VDD for delays, 20 to 80 % for edges
==========================  ====================================================================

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
imbalance_loaded     the same with the tap loads (tt only)
pulse_change         high time at t8 less high time at t0, ps
duty_change          100 x pulse_change / T, both in ps, percentage points
identity_error       abs(pulse_change + 8 x rise_minus_fall), ps
delay_per_um2        (tplh + tphl) / 2 over the slice's LEF area, ps/um2
balance_area         imbalance times the slice's own area (own width x 3.40 um), % um2
energy               the column's VPWR energy over the third period, less its leakage, less
                     the two buffers' rise and fall energy and the C V^2 of the loads they drive
                     (slice 1's A and the 5 fF on X), over eight, fJ
balanced             1 if imbalance is under 5 %, else 0
lost_at              first tap that no longer crosses VDD/2, 0 if none
===================  =========================================================================

The buffers' energy is read from the committed Liberty of the corner at the grid points nearest
the bench (entry buffer at 80 ps and 2.5 fF, exit buffer at 40 ps and 5 fF). The leakage is
taken at time 0, with A low. A pulse that vanishes gives lost_at and the per-slice delays up to
it, and the bench still exits cleanly, so its rows fail as figures and nothing crashes (review
finding R2). The own widths are 5.52 um (std_1), 6.90 um (stk_1) and 7.36 um (cap_1), from the
frame chapter's budget.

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
                     a slice's A, at the same edge (rows ``*_energy_against_liberty``)
delay_per_um2        the slice's LEF SIZE must be the 7.82 by 3.40 um frame, or the run fails
===================  ==========================================================================

The energy is checked against the characteriser's own simulation, a second simulation, and not
against C V^2 of the extracted capacitors alone. The extracted capacitors hold the wiring and
leave out the gate and junction capacitance, which lie inside the device models.

4 Results
=========

The figures of the three topologies are given below, from the whole ``signoff run`` of a
clean-clone CI run (``bash .ci/run``) at commit fc0f45d. The imbalance and the loaded imbalance
are judged at tt only, and a dash marks a figure that is not run at that corner.

======================  ======  ========  ========  ========  ========  ========  ========
figure                  unit    std_1 tt  std_1 ss  stk_1 tt  stk_1 ss  cap_1 tt  cap_1 ss
======================  ======  ========  ========  ========  ========  ========  ========
tplh                    ps      161.7     245.9     466.3     733.5     236.6     355.9
tphl                    ps      161.9     248.1     467.3     739.6     236.5     358.0
rise_minus_fall         ps      -0.18     -2.19     -1.00     -6.14     0.12      -2.07
imbalance               %       0.23      -         1.08      -         0.09      -
imbalance_loaded        %       1.03      -         1.55      -         0.77      -
pulse_change            ps      1.45      17.51     8.04      49.15     -0.94     16.58
duty_change             pp      0.014     0.175     0.080     0.492     -0.009    0.166
delay_per_um2           ps/um2  6.09      9.29      17.56     27.70     8.90      13.43
balance_area            % um2   4.39      17.23     25.40     20.37     2.28      15.05
energy                  fJ      55.3      44.6      94.5      75.3      80.6      64.2
delay_against_liberty           1.015     1.019     0.994     1.001     1.012     1.015
energy_against_liberty          1.002     1.004     0.994     0.997     1.002     1.003
======================  ======  ========  ========  ========  ========  ========  ========

All three topologies are balanced at tt. The worst slice of stk_1 is its slice 8, which drives the
exit buffer's lighter input (frame chapter, section 4), and its inner slices stay within 0.11 %.
The loaded copies stay within 1.6 %, so the inv_1 loads add about 0.8 to 1 point of imbalance to
the std and cap slices and about 0.5 to the stacked one. At ss_100C_1v60 every topology shows a
negative rise minus fall of 0.6 to 0.9 % of its slice delay, as the frame chapter found. The kit's
delay cells, measured by the same bench, are given in the kit reference chapter.

5 Narrowed pull-up fault
========================

``tests/faults/narrowed_pullup.patch`` places a copy of uprise_dly4_std_1 at slice 4 of
uprise_col8_std_1 whose stage 2 pfet is narrowed by a third (1.09 um to 0.725 um). It changes the
layout generator and the committed schematic alike, so lvs still matches. Stage 2 pulls node 2 up
when A rises, so slice 4's rising delay grows. Two [[fault]] entries plant it.
narrowed_pullup_spec must fail the row std_1_imbalance, and narrowed_pullup_slices runs the
project's own check, ``make slices``, which extracts the std_1 column, runs the bench at tt with
``--check-slices`` and names every slice that reaches 5 %.

In the same CI run both entries caught the fault. The spec entry failed std_1_imbalance at
9.82 % against 5 %, and the own check printed ``slices at or over 5 %: 4`` and exited non-zero.
In a one-off run on a copy of the tree just before commit fc0f45d with the patch applied
(``signoff extract`` of the column and the bench at tt with ``--check-slices``), slice 4 took
170.2 ps rising and 154.3 ps falling against 161.7 and 161.9 ps for slice 3, and every other
slice stayed under 0.24 %. The falling delay also dropped, because the narrower drain
loads node 2 less.
