==========================
Uprise Liberty and Verilog
==========================

1 Characterisation
==================

Every library cell is characterised at tt_025C_1v80 and ss_100C_1v60 by ``uprise/characterise.py``
(``make liberty``), on the RC netlist that ``signoff extract`` writes and with the kit's combined
models at the corner's process and temperature. Each cell and corner is one ngspice session with
one thread, in its own folder under ``build/characterise``, and a pool of ``nproc`` workers takes
the sessions. A session first finds the leakage at two operating points (A low, A high) and then
runs two transients per grid point, so the models are loaded once per session. The models are
written into each deck as the statements of the combined library's ``.lib`` section, because
ngspice loads them about 6 s faster that way than through ``.lib``, and every session solves with
KLU (Uprise flow, section 5). The Liberty goes to ``views/lib/uprise__CORNER.lib``, one library per corner.

A cell's transients last for the input ramp and a time after it that a first session of the cell
sets. That session runs the slowest grid point (0.64 ns, 0.02 pF) and the least one (0.02 ns,
0.0025 pF) for 4.9 ns after the ramp, the time that an edge has before the next one on the study
bench, at a 10 ps step, and reads the supply charge of each edge every 0.1 ns. The time is the
first of those steps that passes the slowest point's slower delay plus four of its output
transitions and at which the energy of both points and both edges lies within 0.5 % of its value
at 4.9 ns. The run fails if the timing alone needs more than 4.9 ns. The grid's transients then
run at a 2 ps step.

Stacked cells go on drawing current long after X has settled, as the middle nodes of their off
stacks recharge through subthreshold conduction, so their energy is taken over most of the half
period. A uprise_dly4_stk_1 at ss_100C_1v60 and (0.02 ns, 0.02 pF) gave 29.46 fJ rising with the
earlier fixed 2 ns window, 29.77 fJ at 3.25 ns, 30.27 fJ at 25 ns and 30.44 fJ at 60 ns (review
finding L1), while uprise_dly4_std_1 gave 20.5151 fJ at 3.28 ns and 20.5158 fJ at 60 ns. The
time is 1.1 ns for uprise_dly4_std_1 at tt_025C_1v80 and 3.3 ns for uprise_dly4_stk_1 at
ss_100C_1v60. Against the earlier fixed 2 ns window at a 1 ps step, delays moved by at most
0.05 %, transitions by 0.2 % and energies by 0.5 %, except the stacked cells, whose energy rose
by up to 1.06 %.

Each edge starts from the rest state before it: A is held at one rail, the operating point is
found, and A is driven to the other rail by a straight ramp. X carries a capacitor as its load.
Rest states matter in the stacked cells, because the middle node of an off stack drifts after an
edge. A uprise_dly4_stk_1 at ss_100C_1v60 (0.16 ns, 0.0025 pF) fell in 699.2 ps after 2.3 ns with
A high, 706.0 ps after 20 ns and 716.6 ps from rest, and signoff's arcs check, which also starts
from rest, found 716.9 ps. The thresholds and the grid of every table are given below.

==================  =====================================================================
item                value
==================  =====================================================================
delay               50 % of A to 50 % of X
transition          20 to 80 % of VDD, with no derating
index_1             input transition 0.02, 0.04, 0.08, 0.16, 0.32 and 0.64 ns
index_2             load 0.0025, 0.005, 0.01 and 0.02 pF
==================  =====================================================================

The input transitions run from a slice's own output edge (about 40 ps at tt) to four times the
edge of a stacked slice at ss (about 160 ps), and the loads from one slice's A (2.55 fF) to
20 fF.

2 Figures
=========

The figures of each cell are taken as listed in the next table.

===================  ==============================================================================
figure               taken as
===================  ==============================================================================
cell_rise, fall      delay of X's rising and falling edge
rise, fall           transition of X's rising and falling edge
transition
A capacitance        charge that A's source gives over the rising edge and takes back over the
                     falling edge, over VDD, at 0.04 ns and 0.0025 pF, which must agree within 2 %
leakage              VDD times the current from VPWR with A low and with A high, and their mean as
                     the cell's figure
rise_power,          energy that VPWR gives over the edge's transient, less the leakage over it,
fall_power           and on the rising edge less the load's C V^2, which VPWR also gives
===================  ==============================================================================

The leakage operating points take a gmin of 1e-15 S. At ngspice's own 1e-12 S the conductance from
the middle node of an off stack to ground doubled the leakage of uprise_dly4_stk_1 at tt
(27.95 pW against 13.98 pW, as reported by ``signoff run --only liberty,arcs`` before the change).
The end cap has no input, so its one leakage state is taken with both rails held, and at the
simulator's floor its figure takes either sign and is given by its size.

3 Columns
=========

A final column adds 12 cells of delay, so a full grid of transients would cost too much. The input
edge reaches only the entry buffer and the load only the exit buffer, so a column's tables are
separable. Each column is simulated along its row at the least load (six points), along its
column at 0.04 ns (three more points) and at the far corner (0.64 ns, 0.02 pF). Every other point
is composed as v(s, 0.0025) + v(0.04, C) - v(0.04, 0.0025). The far corner is composed too and
must agree with its simulation within 0.5 % for delays and transitions and 2 % for energies, or
the run fails.

Each edge's transient of a column lasts for the input ramp, 1.15 times the delay that its cells
add up to at that point (eight slices at the reference point, the entry buffer at the input edge
and the exit buffer at the load) and 0.5 ns. The columns run with a 10 ps step, and the cells with 2 ps.
On a column of std_1 at tt the 10 ps step moved the delay by 5.6 ps of 1500 ps and the transition
by 0.5 ps of 46 ps against a 2 ps step.

4 Verilog delays
================

The Verilog view of each cell holds its function (X follows A, and z at A gives x) and the delays
cell_rise and cell_fall of the tt_025C_1v80 Liberty at 0.04 ns and 0.0025 pF, a point of the grid.
``uprise/verilog.py`` reads them from the committed Liberty, so the Verilog rebuilds alike wherever
the Liberty is characterised again. The end cap's module has the rails only.

In the view, the faster of the two delays is a transport delay from A and a ``buf`` adds the
difference to the slower edge, so a pulse narrower than the cell's delay reaches X widened by
cell_fall less cell_rise, and only a pulse narrower than that difference is lost. The circuit
narrows a pulse that comes close to its delay, most of all in the clock buffers, and the view
does not. The circuit also loses a pulse well short of its delay, which the view still carries: an
80 ps pulse at A of uprise_dly4_std_1 at tt_025C_1v80 (0.04 ns ramps, 2.5 fF at X) is lost by the
extracted circuit and leaves the view as 84.2 ps (``make pulses`` at commit f568032), so a narrow
pulse that the view carries does not show that the cell carries it. The views hold no
``specify`` path, because Icarus Verilog treats a path delay as inertial and rejects every pulse
narrower than it, and without one an SDF file cannot annotate them. Under Verilator, which waits
out an intra-assignment delay, X follows A without delay. A chain of slice views adds each slice's
cell_fall less cell_rise at the one grid point, so a column is simulated by its own view.

5 Sign-off
==========

The Liberty passes signoff's liberty check (OpenSTA and Yosys read it, its pins, areas and
senses agree with the other views) and its arcs check, which simulates the same netlists again at
one grid point of every table, at the sharpest bend, and for pin capacitance, leakage and energy.
The liberty check also looks for a ``specify`` path in each view, and those items stand in
``signoff/pending``, because the views carry their delays without one. ``tests/test_verilog.py``
holds each view's two delays equal to the committed Liberty's in their place. The largest
differences that ``signoff run signoff/uprise.toml --only liberty,arcs`` found on the Liberty of
commit 0f0939f are given below.

===================  =================================================================
figure               largest difference against signoff's own simulation
===================  =================================================================
delay                0.32 %, 5 ps (uprise_col8_std_1, fall, tt, at the 10 ps step)
transition           1.42 %, 0.6 ps (uprise_col8_stk_1, fall, tt, at the 10 ps step)
A capacitance        0.59 %
energy, rise + fall  0.99 %
leakage              equal at gmin = 1e-15 S, in every leakage item
===================  =================================================================

In a clean-clone CI run on 8 cores at commit bf9b1f4 (``bash .ci/run``), the liberty step took
296 s of wall time, most of it in the columns (std 50 s, cap 110 s and stk 160 to 230 s per corner
in the runs of this chapter), and the arcs check took 88 s of the 141 s of the whole signoff run.
