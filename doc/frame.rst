==================
Uprise slice frame
==================

1 Frame
=======

Every Uprise cell is drawn in one frame of 7.82 um (17 sites of 0.46 um) by 3.40 um, so that any
slice stacks on any other. The origin is the lower left corner and a column runs upwards. Gates
run in y and diffusion strips run in x. The nfets sit in the lower part of the slice and the
pfets in an n-well band that reaches the top edge, and every gate is contacted in the gap between
them. A chain of stages therefore runs along x, and device widths stack in y. The constants live
in ``uprise/frame.py`` and nowhere else.

The frame items are given in the table below, in microns.

===========  ========  ============  ============  ==========================================
item         layer     x             y             note
===========  ========  ============  ============  ==========================================
outline                0 to 7.82     0 to 3.40     FIXED_BBOX, LEF CLASS BLOCK
VGND rail    met1      0 to 0.48     0 to 3.40     abuts the next slice's rail
VPWR rail    met1      7.34 to 7.82  0 to 3.40     abuts the next slice's rail
VGND strap   met1      0 to 7.20     0.12 to 0.40  every n source reaches it
VPWR strap   met1      0.62 to 7.82  3.00 to 3.28  every p source reaches it
n-well band  nwell     0 to 7.82     1.29 to 3.40  1.29 um above the band of the slice below
p tap        psubdiff  0.13 to 0.41  0.13 to 1.16  under VGND, 0.13 from both wells
n tap        nsubdiff  7.36 to 7.64  1.47 to 3.22  under VPWR, 0.18 inside the band
input A      met2      0.685..0.965  from 0        pin on the bottom edge
output X     met2      0.685..0.965  up to 3.40    pin on the top edge, lands on A above
===========  ========  ============  ============  ==========================================

The I/O track is 0.28 um wide (w_io), which holds a via1 of 0.26 um, and its centre x_io =
0.825 um lies over the gate contact of stage 1. Only the rails, the well band (top edge) and the
I/O track reach y = 0 or y = 3.40. Every other shape keeps the distance from the y edges that is
given in the next table, and the generator refuses a shape that comes nearer.

=================================  ========  =================================================
shape                              keep-out  rule protected across the edge
=================================  ========  =================================================
n diffusion                        0.34      diff/tap.9, to the well band of the slice below
p tap                              0.13      diff/tap.11, to the well band of the slice below
p diffusion, n tap                 0.18      diff/tap.8 and diff/tap.10, the band ends there
poly, poly contact, li1, inner m1  0.12      half of poly.2, li.3 and m1.2
n-well band                        1.27      nwell.2a, from the bottom edge
=================================  ========  =================================================

A pfet gate's poly end cap (poly.8, 0.13 um) must also stay 0.12 um from the top edge, so p
diffusion ends at least 0.25 um below it.

2 Rows in y
===========

The rows of the frame are given below for the largest pfet that the sizing may pick (P/N 3.1,
Wp = 1.30 um), in microns.

=======================  ============  ==========================================================
shape                    y             binding rule
=======================  ============  ==========================================================
n strip (Wn 0.42)        0.34 to 0.76  diff/tap.9 against the band of the slice below
gate contact (licon)     0.995..1.165  licon.14, 0.235 from n diffusion against 0.19
gate row li pad          0.915..1.245  li.3, 0.20 from the source li above and below
n-well band              1.29 to 3.40  nwell.2a, 1.29 from the band below against 1.27
p strip (Wp 1.30)        1.47 to 2.77  diff/tap.8, 0.18 inside the band
pfet gate end            up to 2.90    poly.8, with the strip ending at 3.15 at most
=======================  ============  ==========================================================

The row holds an nfet of up to 0.465 um and a pfet of up to 1.68 um. The generator refuses a
wider one, because its contact li would meet the gate row or its end cap the top edge. A stronger
stage is drawn as fingers. The well edge may lie anywhere from 1.27 um (nwell.2a) to 1.29 um
(the p strips at 1.47 um, diff/tap.8).

3 Chains in x
=============

Each stage is one diffusion island of source, gate and drain, with its sources at the left and
its drain at the right. A stacked stage has two gates 0.21 um apart with no contact between
them, a second finger mirrors the stage about its drain, and the cap units of a node sit at the
left of the island that the node drives, each as a source contact and one more gate. All gates of
an island share one input, so one poly bar in the gate row joins them and carries the contact.
That contact sits above the island's first source column, away from the drain column, so the
drain's li crossing of the gap keeps li.3 to it.

The nets are routed as listed in the next table.

===========  ====================================================================================
net          route
===========  ====================================================================================
A            met2 from y = 0 to a via stack on the stage 1 gate contact at (0.825, 1.08)
stage k out  li column from the n drain contact across the gap to the top p drain contact, then
             li along the gate row to the next island's gate contact
sources      li down to an mcon on the VGND strap, or up to an mcon on the VPWR strap
X            via stack on the stage 4 drain column at y 1.08, met2 up to a jog at y 2.30 to 2.58,
             over to x_io and up to the top edge
===========  ====================================================================================

Adjacent islands are 0.27 um apart (diff/tap.3). Sources are not shared between stages, because
in a shared-source island the output of one stage and the gate of the next lie on opposite sides
of the first stage's gate. Every link would then cross a gate contact or a drain column, and the
gap holds one contact row only. With one island per stage every link is a short li run, and
every stage is the same island moved along x.

The x terms of the chains are given below, in microns.

=====================================  ======  ==================================================
term                                   x       made of
=====================================  ======  ==================================================
left end                               0.68    p tap 0.13 to 0.41, diff/tap.3 0.27
island of one stage                    0.77    0.06 + 0.17 + 0.08 + 0.15 + 0.08 + 0.17 + 0.06
stacked gate                           +0.36   0.21 + 0.15
cap unit of one gate, L 0.15           +0.48   0.17 + 0.08 + 0.15 + 0.08
second finger, stacked second finger   +0.48   +0.84
break between islands                  0.27    diff/tap.3
right end                              0.73    diff/tap.3 0.27, n tap 0.28, 0.18 to the well edge
=====================================  ======  ==================================================

The need of every cell of the plan follows from those terms. It is given in the next table, in
microns, as drawn by ``uprise/layout/chain.py`` for the six rows of the topology table and as
worked from the same terms for the rest. The own width is the first multiple of 0.46 um that
holds the need.

==========  ===============================================  =====  =========  ===============
cell        chain                                            need   own width  drawn
==========  ===============================================  =====  =========  ===============
std_1       four islands                                     5.30   5.52       library
stk_1       four stacked islands                             6.74   6.90       library
cap_1       std_1 with cap units 1-2-1 on nodes 1 to 3       7.22   7.36       trial
std_2       std_1 with stage 4 of two fingers                5.78   5.98       not yet
stk_2       stk_1 with stage 4 of two stacked fingers        7.58   7.82       trial
cap_2       cap_1 with stage 4 of two fingers                7.70   7.82       trial
hvt_1       as std_1                                         5.30   5.52       not yet
lvt_1       as std_1                                         5.30   5.52       not yet
clkbuf_1    one island, stage 2 of two fingers               3.70   4.14       not yet
clkbuf_2    one island, stage 2 of four fingers              4.66   5.06       not yet
endcap_1    taps, decap and the I/O track                    any    7.82       not yet
==========  ===============================================  =====  =========  ===============

cap_2 sets the library width at W = 7.82 um, 0.12 um above its need. The first budget of the
turned frame gave 7.36 um with shared sources, which the routing above rules out. Gate length in
the inner stages costs x alone, at 1 um of x per um of length.

4 Trials of the widest cells
============================

uprise_dly4_stk_2, uprise_dly4_cap_2 and uprise_dly4_cap_1, and a column of eight of each, are
drawn from the topology table and checked by ``make trial``, which runs ``signoff run
signoff/trial.toml --only drc,lvs``. At commit bde967b all six cells had no violation in the
KLayout deck and in Magic's full rules, and matched their schematics (20, 18 and 16 devices per
slice). The trial cells are not library cells and stay in ``signoff/pending`` until their own
issues. The trial runs in every CI run, so a change to the frame that breaks them fails CI.

5 Both edges of A
=================

When A rises, stages 1 to 4 switch their nfet, pfet, nfet and pfet in turn, and when A falls the
other four devices switch. Each gate is contacted in the gap, so its nfet half is reached through
about 0.6 um of poly and its pfet half through about 1.3 um. Because every stage is the same
island, each edge of A meets two near and two far devices, and the difference cancels over the
four stages. The first frame contacted stages 1 and 3 in one lane and stages 2 and 4 in the
other, so every far gate switched on the same edge (review finding G2).

What remains is the difference between the node loads. The wiring on each net of
uprise_dly4_std_1 is given below, from its extracted netlist (``make extract`` at commit bde967b,
capacitors summed by net).

=======  ===========  ==============================================================
node     wiring fF    made of
=======  ===========  ==============================================================
n1       0.66         drain column and gate row link
n2       0.65         drain column and gate row link
n3       0.65         drain column and gate row link
X + A    1.01 + 0.60  drain column, met2 back to the I/O track, the next slice's A
=======  ===========  ==============================================================

Node X therefore carries about 0.96 fF more than nodes 1 to 3. At P/N 2.6 a stage rises slightly
faster than it falls, so that extra load gives every slice a small negative tpLH - tpHL. The
path back from the last stage to the I/O track is the same length for any linear chain, so the
cure is in the sizing, which the study sets.

6 Per-slice edges, first frame and turned frame
===============================================

The per-slice rise/fall difference tpLH - tpHL of the eight-slice columns at tt_025C_1v80 is
given below, in ps. The column is driven at A by a 10 ns clock with 100 ps ramps and loaded with
5 fF at X. Slice 1 sees the ideal ramp and slice 8 the 5 fF load, so the inner slices 2 to 7 are
the ones to compare. The turned frame's figures come from ``make edges`` at commit bde967b. The
first frame's come from ``signoff extract signoff/uprise.toml`` at commit 05576f9, measured by
``python -m uprise.edges`` of commit bde967b. The schematic figures come from ``python -m
uprise.edges views/spice/uprise_col8_TOPOLOGY.spice`` at commit 988b790, with no wiring at all.

=====  ============  =============  ==========  ============  =============  ==========
slice  std_1 first   std_1 turned   std_1 sch   stk_1 first   stk_1 turned   stk_1 sch
=====  ============  =============  ==========  ============  =============  ==========
1      -5.252        -4.133         -3.516      -6.924        -6.634         -6.654
2      -0.714        -0.162         0.001       0.503         -0.399         0.007
3      -0.846        -0.159         0.000       0.323         -0.428         -0.019
4      -0.474        -0.161         0.006       0.504         -0.383         -0.027
5      -0.721        -0.170         0.002       0.322         -0.328         0.001
6      -0.721        -0.162         -0.001      0.502         -0.741         -0.022
7      -0.720        -0.074         -0.001      0.328         -0.284         0.003
8      -2.262        -1.486         -1.788      -6.634        -8.388         -8.259
=====  ============  =============  ==========  ============  =============  ==========

The mean slice delays of the inner slices are given below, in ps.

==========  ===========  ============  =========
column      first frame  turned frame  schematic
==========  ===========  ============  =========
std_1       174.6        161.6         120.0
stk_1       502.6        472.2         392.8
==========  ===========  ============  =========

On the inner slices of std_1 the systematic difference fell from -0.70 ps to -0.15 ps (0.09 % of
the slice delay). In stk_1 it changed from +0.41 ps to -0.43 ps (0.09 %), which is the sign that
the extra load on node X gives. The schematic column, with equal node loads, shows no systematic
difference (within 0.03 ps). The same schematic column with 0.96 fF added from each of t1 to t7
to VGND (a one-off edit of that netlist, measured the same way) shows -0.25 ps on every inner
slice, so the turned frame's remainder is the X wiring of section 5 and not an access edge. The
study bench turns these figures into rows.

7 Sizing of the std slice
=========================

The first-pass P/N of 2.6 is the ratio of VDD/Idsat at W = 1 um, L = 0.15 um, tt, 25 C and
1.80 V, which ngspice gives as 9838 ohm for pfet_01v8 and 3775 ohm for nfet_01v8 with the kit's
combined models (``cd benches && ngspice -b idsat.sp``). So Wn = 0.42 um and Wp = 1.09 um. The
deck reads each current twice, at the operating point and at the end of a drain sweep, and
``tests/test_sizing.py`` holds the two readings within 0.1 % and the table's P/N within 1 % of
their ratio. The stacked slice takes Wp = 1.30 um (P/N 3.1), the largest that the sizing may
pick.

8 Topology table
================

``uprise/topologies.py`` holds one row per cell. A row gives the cell's kind (slice, buffer or end
cap), its device flavours, the length of its cap units and one entry per stage, as listed below.

=========  ==============================================================================
field      meaning
=========  ==============================================================================
wn, wp     nfet and pfet width of the stage, um, on the 5 nm grid
l          gate length, um
stack      devices in series per side, 1 or 2
fingers    1, or 2 for a stage doubled about its drain
caps       cap units on the stage's output, drawn in the next stage's island
=========  ==============================================================================

A derived width is snapped to the grid before it enters the table, so two thirds of 1.09 um is
written as 0.725 um. ``skew_load`` gives the first-order rise/fall skew load of a slice, C1/f1 -
C2/f2 + C3/f3 - C4/f4 in input gates, where fk is stage k's finger count. It is zero for std_1,
stk_1 and cap_1, and 1.5 for the three drive-2 rows (review finding H2).

9 Open items
============

The trial cells, the drive-2 skew load, the clock buffer and the end cap stand in
``signoff/pending``. The cap unit of the trial (one gate of L 0.15 um across both strips) is
chosen afresh when uprise_dly4_cap_1 joins the library.
