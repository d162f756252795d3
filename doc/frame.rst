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
lvtn from the bottom edge          0.16      lvtn.9 with hvtp's 0.22, lvtn.2 with its own top
lvtn from the top edge             0.22      lvtn.9 and lvtn.2, as above
hvtp from either edge              0.22      lvtn.9 and hvtp.2, as above
=================================  ========  =================================================

A pfet gate's poly end cap (poly.8, 0.13 um) must also stay 0.12 um from the top edge, so p
diffusion ends at least 0.25 um below it. Magic grows the lvtn and hvtp implants 0.18 um around
each device of their flavour when it writes GDS, so the generator holds that grown extent to the
implant keep-outs. An lvt nfet strip, which starts 0.34 um up, puts its lvtn exactly 0.16 um from
the bottom edge. The hvtp top keep-out of 0.22 um stops an hvt pfet strip at 1.53 um, 0.15 um
short of the 1.68 um of a plain one, so an hvt slice can sit below an lvt slice. The abutment trial is
given in the chapter Device flavours.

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
microns, as drawn by ``uprise/layout`` at commit 90a2225 for the cells of the library (at commit
9764a5d for the flavour cells). The own width is the first multiple of 0.46 um that
holds the need. The trim combs of sections 13 and 14 run over the islands, and they widen only
std_2 (from 5.78 um) and the buffers whose combs pass their last island.

============  ===============================================  ====  =========  =======
cell          chain                                            need  own width  drawn
============  ===============================================  ====  =========  =======
std_1         four islands                                     5.30  5.52       library
stk_1         four stacked islands                             6.74  6.90       library
cap_1         std_1 with cap units 1-2-1 on nodes 1 to 3       7.22  7.36       library
std_2         std_1 with stage 4 of two fingers                6.07  6.44       library
stk_2         stk_1 with stage 4 of two stacked fingers        7.58  7.82       library
cap_2         cap_1 with stage 4 of two fingers                7.70  7.82       library
hvt_1         as std_1, pfet_01v8_hvt pull-ups                 5.30  5.52       library
lvt_1         as std_1, nfet_01v8_lvt pull-downs               5.30  5.52       library
clkbuf_1      std_1's stage 1 and stage 4, a comb between      4.47  4.60       library
clkbuf_stk_1  stk_1's stage 1 and stage 4, a comb between      4.83  5.06       library
clkbuf_cap_1  cap_1's stage 1, a cap unit and a comb, stage 4  3.70  4.14       library
clkbuf_2      std_2's stage 1 and stage 4 of two fingers       3.70  4.14       library
clkbuf_stk_2  stk_2's stage 1 and stage 4 of two fingers       4.78  5.06       library
clkbuf_cap_2  cap_2's stage 1, a cap unit, stage 4             4.18  4.60       library
clkbuf_hvt_1  hvt_1's stage 1 and stage 4, a comb between      4.47  4.60       library
clkbuf_lvt_1  lvt_1's stage 1 and stage 4, a comb between      4.47  4.60       library
endcap_1      four decap gates of 1.2 um per row, taps         7.82  7.82       library
============  ===============================================  ====  =========  =======

cap_2 sets the library width at W = 7.82 um, 0.12 um above its need. The end cap's decap is
sized to fill the frame from the p tap to the n tap. The first budget of the
turned frame gave 7.36 um with shared sources, which the routing above rules out. Gate length in
the inner stages costs x alone, at 1 um of x per um of length.

4 Clock buffers
===============

Each slice family has a two-stage clock buffer of its own, which stands at both ends of its
column. The buffer's stage 1 is the slice's stage 1, so the exit buffer loads slice 8 as a slice's
A does. The node between its stages carries the slice's node-3 load (the cap unit and a trim
comb, section 13), and its stage 2 is the slice's stage 4 with its pfet width as the entry knob,
because the buffer's stage 1 is driven by the bench's 100 ps ramp and not by a slice's node 2. The
buffers are listed below.

===================  ======================  ===============================  ==============
buffer               stage 1 (nfet/pfet um)  node 1                           stage 2 pfet
===================  ======================  ===============================  ==============
uprise_clkbuf_1      0.42/1.22, as std_1     comb of 4 fingers, 0.45 right    1.235
uprise_clkbuf_stk_1  2 x 0.42/2 x 1.26       comb of 4 fingers, 0.62 right    2 x 1.27
uprise_clkbuf_cap_1  0.42/1.09, as cap_1     cap unit, comb of 1, 0.40 right  1.085
===================  ======================  ===============================  ==============

The buffers' two jobs are given below from ``make junctions`` at commit dff9af6. The entry ratio
is the 20 to 80 % transition at t0 over the mean at t1 to t7, and the exit load is the A pin
capacitance of the buffer over that of the slice, each measured by charge on its own extracted
netlist (``uprise/study/pincap.py``). The last two columns show the same load as the column sees
it, the transition at t8 over the mean at t1 to t7.

=================  ============  ========  ========  =======  =====  ======  ======
column             corner        entry up  entry dn  A fF     load   t8 up   t8 dn
=================  ============  ========  ========  =======  =====  ======  ======
uprise_col8_std_1  tt_025C_1v80  0.962     0.970     2.713    1.007  0.993   0.996
uprise_col8_std_1  ss_100C_1v60  0.962     0.966     2.679    1.007  0.995   0.998
uprise_col8_stk_1  tt_025C_1v80  0.973     0.977     4.695    1.005  0.998   1.001
uprise_col8_stk_1  ss_100C_1v60  0.975     0.972     4.632    1.005  1.000   1.001
uprise_col8_cap_1  tt_025C_1v80  0.911     0.914     2.590    0.999  1.006   1.003
uprise_col8_cap_1  ss_100C_1v60  0.916     0.903     2.558    0.999  1.004   1.003
=================  ============  ========  ========  =======  =====  ======  ======

Every exit load is within 0.7 % of a slice's A. The entry edges are within 10 %, and the stage 2
pfet then sets slice 1's balance, which the edge's 20 to 80 % time alone does not.

The flavour columns are given below in the same way, from ``make junctions`` at commit ce2f3bf.
Their buffers' stage 1 pfets were set for slice 8's balance (the chapter Device flavours, section
3), so their exit loads stand 3.8 % (hvt_1) and 1.6 % (lvt_1) above a slice's A.

=================  ============  ========  ========  =======  =====  ======  ======
column             corner        entry up  entry dn  A fF     load   t8 up   t8 dn
=================  ============  ========  ========  =======  =====  ======  ======
uprise_col8_hvt_1  tt_025C_1v80  0.965     0.960     2.710    1.038  1.014   1.012
uprise_col8_hvt_1  ss_100C_1v60  0.968     0.957     2.662    1.038  1.014   1.013
uprise_col8_lvt_1  tt_025C_1v80  0.959     0.970     2.630    1.016  0.995   1.001
uprise_col8_lvt_1  ss_100C_1v60  0.960     0.966     2.599    1.016  0.999   1.002
=================  ============  ========  ========  =======  =====  ======  ======

uprise_clkbuf_1 serves the std_1 column and the kit's reference chains. A buffer's comb runs to
the right of its spine, because the spine sits 0.85 um from the VGND rail's spacing and a comb of
four fingers does not fit to its left (review finding V11). Each stage 2 pfet was run one grid
step either side (section 13). Until this change one uprise_clkbuf_1 of two plain std_1 stages
with one cap unit between them served every column, and stk_1's slice 8 then drove an input of
53 % of a stacked one and showed -4.9 ps of rise minus fall (1.1 %) at tt.

5 End cap
=========

uprise_endcap_1 closes each end of a column, so that the entry and exit buffers have a frame
cell above and below them, as every slice has. It has no logic. It holds both taps of the
frame, decap between VPWR and VGND in the rest of its area, and the I/O track as a plain met2
wire from y = 0 to 3.40 um with no label, so the column's A lies on the lower edge of the bottom
end cap and X on the upper edge of the top one. Its ports are VGND and VPWR. No dummy poly is
drawn. With gates in y, no gate of a neighbouring cell faces the end cap across an edge, and
every stage of a chain is the same island, so its outer gates meet the same neighbours on both
edges of A (review finding H4).

The decap is four nfet_01v8 gates of 0.42/1.2 um held on by VPWR over n diffusion on VGND, and
four pfet_01v8 gates of 1.255/1.2 um held on by VGND over p diffusion on VPWR. The n and p gates
run over the same x, so each row has its own gate contacts in the gap, and the rows in y are
given in the next table.

=====================  ============  ==========================================================
shape                  y             binding rule
=====================  ============  ==========================================================
n strip (Wn 0.42)      0.34 to 0.76  diff/tap.9 against the band of the cell below
n gate contacts        0.95 to 1.12  licon.14, 0.19 from n diffusion
n gate ends            up to 1.20    licon.8a
p gate ends            from 1.41     poly.2, 0.21 from the n gate ends
p gate contacts        1.49 to 1.66  licon.8a
p strip (Wp 1.255)     1.895..3.15   0.235 from the p gate contacts (licon.9 with psdm.5a),
                                     poly end cap and keep-out at the top edge
=====================  ============  ==========================================================

A met1 bus over each contact row takes the n gates to the VPWR rail and the p gates to the VGND
rail, and the strips' contacts reach the straps as a slice's sources do. In x, the four gates
with five contact columns fill 0.68 to 7.09 um, the span of a chain.

Because it has no logic, the end cap has its own signoff bench, ``endcap``
(``uprise/study/decap.py``), which stands in for the logic check. It holds VPWR at VDD with 1 V of AC
on it and reads the capacitance at 1 MHz and the DC supply current, on the netlist that
``signoff extract`` writes. The hand figure is the gate area times epsilon_ox / toxe of the
kit's models (4.148 nm for nfet_01v8 and 4.23 nm for pfet_01v8), which gives 65.96 fF. The rows
of ``signoff/uprise.toml`` and the figures of ``signoff run signoff/uprise.toml --only spec`` at
commit dc9f5ed are given below.

==================  ============  ===================  ==========
row                 corner        limit                measured
==================  ============  ===================  ==========
endcap_decap        tt_025C_1v80  at least 60 fF       68.95 fF
endcap_decap_ratio  tt_025C_1v80  0.9 to 1.25          1.045
endcap_leakage      ss_100C_1v60  at most 1 pW         0.0007 pW
==================  ============  ===================  ==========

The decap limit is nine tenths of the hand figure, so losing one pfet gate (12 fF) fails it,
and the ratio band fails a factor of 2 either way. The kit's models give the end cap no leakage
path, because the 01v8 devices carry no gate current (igcmod = igbmod = 0), every junction is
at zero bias and no well diode is extracted. Its supply current is therefore at the simulator's
floor, and the leakage row detects a short or a wrong tie between the rails. The kit's
sky130_fd_sc_hd__decap_8 shows 3.4 pW at ss_100C_1v60 in its Liberty. ``signoff extract`` ties
the unlabelled track to ground through 1e15 ohm, so the operating point solves (review finding
K1).

6 Cap unit
==========

A cap unit is one gate of L 0.15 um across both strips, drawn as a source contact and a gate at
the left of the island of the stage that the node drives, so it has that stage's widths (nfet
0.42 um, pfet 1.09 um). Its nfet has drain, source and body on VGND, and its pfet has them on
VPWR. One unit is thus the gate area of one input, and it costs 0.48 um of x.
uprise_dly4_cap_1 carries 1, 2 and 1 units on nodes 1 to 3, so with the next slice's input as C4
the node loads are 2, 3, 2 and 1 input gates.

The gates (1, 1, 1, 1) and the units (1, 2, 1, 0) each have a zero alternating sum, so on
either edge of A the units that rise equal the units that fall. Any level dependence that every
unit shares then cancels to first order. A unit is not level independent (the review's trial
found 1.88 fF from 0 to 0.9 V against 1.56 fF from 0.9 to 1.8 V), and it is not the charge over
the full swing that sets a delay (review finding K4). A unit of L 0.30 um would cost 0.63 um and
take cap_2 to 8.30 um, which would raise W to 8.74 um for every cell, so the 0.15 um unit was
chosen for area (review finding G4). The same unit sits on the inner node of uprise_clkbuf_cap_1.

7 Final column
==============

A study column holds twelve cells in the same orientation, 40.80 um tall, as listed below from
the bottom up.

========  ====================  ==============  =========================================
position  cell                  y (um)          junction above it
========  ====================  ==============  =========================================
1         uprise_endcap_1       0 to 3.40       A enters on the track at y = 0
2         uprise_clkbuf_1       3.40 to 6.80    t0
3 to 10   eight slices          6.80 to 34.00   t1 to t7 between slices, t8 above slice 8
11        uprise_clkbuf_1       34.00 to 37.40
12        uprise_endcap_1       37.40 to 40.80  X leaves on the track at y = 40.80
========  ====================  ==============  =========================================

The ports are A, VGND, VPWR and X. The taps t0 to t8 are labelled on the met2 track at the slice
junctions (y = 6.80 + 3.40 k um), so slice k runs from t(k-1) to tk and the buffers stay out of
every slice (review finding F5). The column draws its own rails and labels over the placed cells.
Columns are built for std_1, stk_1, cap_1, std_2, stk_2 and cap_2.

8 Trials of the widest cells
============================

uprise_dly4_stk_2 and uprise_dly4_cap_2, the widest cells, and a final column of each were first
drawn as trials of the frame and checked by ``make trial`` (``signoff run signoff/trial.toml
--only drc,lvs``). At commit bde967b the trial also held uprise_dly4_cap_1 and bare columns of
eight, and all six cells had no violation in the KLayout deck and in Magic's full rules and
matched their schematics (20, 18 and 16 devices per slice). Every one of them has since joined
the library (section 14), and the trial and its configuration are gone.

9 Both edges of A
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

10 Per-slice edges
==================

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
slice, so the turned frame's remainder is the X wiring of section 9 and not an access edge.

In the final column (section 7) slice 1 is driven by the entry buffer and slice 8 drives the
exit buffer, so the end slices join the inner ones. The per-slice tpLH - tpHL at tt_025C_1v80 of
the final columns and of the eight-slice columns without buffers is given below, in ps. The
final columns' figures come from ``make junctions`` at commit dc9f5ed. The eight-slice columns
are those of commit 4be2df1 (std_1 and stk_1 as library columns, cap_1 as a trial column),
extracted by a one-off ``signoff extract`` with parasitics = "rc" and measured by ``python -m
uprise.edges`` of commit dc9f5ed.

=====  ===========  ===========  ===========  ===========  ===========  ===========
slice  std_1 bare   std_1 final  stk_1 bare   stk_1 final  cap_1 bare   cap_1 final
=====  ===========  ===========  ===========  ===========  ===========  ===========
1      -4.133       -0.393       -6.634       -0.592       -4.144       -0.021
2      -0.162       -0.160       -0.399       -0.490       0.121        0.132
3      -0.159       -0.162       -0.428       -0.430       0.094        0.123
4      -0.161       -0.168       -0.383       -0.435       0.231        0.097
5      -0.170       -0.166       -0.328       -0.376       0.143        0.120
6      -0.162       -0.164       -0.741       -0.261       0.135        0.239
7      -0.074       -0.126       -0.284       -0.525       0.154        0.143
8      -1.486       -0.089       -8.388       -4.908       -1.506       0.118
=====  ===========  ===========  ===========  ===========  ===========  ===========

The buffers bring slice 1 of std_1 and cap_1 to within 0.4 ps of the inner slices, and slice 8
of both to within 0.1 ps. The worst slice of the final columns is 0.24 % of the slice delay for
std_1 (slice 1), 0.10 % for cap_1 and 1.08 % for stk_1, whose slice 8 drives the lighter
buffer (section 4). The inner slices hold within 0.11 % in every column.

At ss_100C_1v60 the same run gives the differences below, in ps. Every slice of std_1 and cap_1
falls within 0.4 ps of its column's mean, and the systematic part (-2.3 ps in std_1, -2.1 ps in
cap_1, -6.4 ps in stk_1, 0.6 to 0.9 % of the slice delay) is the P/N of 2.6 and 3.1, which was
set at tt.

=====  ===========  ===========  ===========
slice  std_1 final  stk_1 final  cap_1 final
=====  ===========  ===========  ===========
1      -1.828       -4.849       -1.922
2      -2.261       -6.471       -2.087
3      -2.259       -6.385       -2.110
4      -2.261       -6.395       -2.144
5      -2.262       -6.344       -2.071
6      -2.255       -6.233       -2.061
7      -2.208       -6.468       -2.070
8      -2.202       -6.028       -2.117
=====  ===========  ===========  ===========

The study bench turns these figures into rows.

11 Sizing of the std slice
==========================

The first-pass P/N of 2.6 is the ratio of VDD/Idsat at W = 1 um, L = 0.15 um, tt, 25 C and
1.80 V, which ngspice gives as 9838 ohm for pfet_01v8 and 3775 ohm for nfet_01v8 with the kit's
combined models (``cd benches && ngspice -b idsat.sp``). The deck reads each current twice, at
the operating point and at the end of a drain sweep, and ``tests/test_sizing.py`` holds the two
readings within 0.1 % and the std slice's P/N between the first pass and 3.1, the largest that
the sizing may pick. The first release used Wp = 1.09 um (std_1 and cap_1) and 1.30 um (stk_1).
The sizes of this release come from the balance sweeps of section 13: 1.22 um for std_1, 1.26 um
for stk_1 and 1.09 um for cap_1.

12 Topology table
=================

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

A row may also name trims, each a node, a count of VPWR fingers, a finger length and a side
(section 13), and a slice names the buffer of its column (section 4). A slice that names none
takes uprise_clkbuf_1.

A slice has four stages and a buffer two, and the last stage of either takes no cap units. An
end cap has no stages and instead gives its decap as a count of gates, their length and the
widths of the n and the p row. A derived width is snapped to the grid before it enters the
table, so two thirds of 1.09 um is written as 0.725 um. ``skew_load`` gives the first-order rise/fall skew load of a slice, C1/f1 -
C2/f2 + C3/f3 - C4/f4 in input gates, where fk is stage k's finger count. It is zero for std_1,
stk_1 and cap_1, and 1.5 for the three drive-2 rows (review finding H2).

13 Trims and balance at every corner
====================================

13.1 Trim comb
--------------

P/N zeroes a chain's rise/fall difference at one corner only, and a slice's X carries more
wiring than its inner nodes, so at ss_100C_1v60 every slice of the first release lost 0.6 to
0.9 % of its delay to rise minus fall. Each slice therefore carries a trim, a linear capacitor
drawn in met1 on one inner node k. Its geometry is given below.

==============  ======================================================================
piece           drawing
==============  ======================================================================
node tap        an mcon on node k's li link in the gate row, midway between the driving
                island's drain column and the driven island's gate contact
spine           met1 0.23 um wide from the mcon up to the bar
bar             met1 at y = 1.40 to 1.54 um, one met1 space over the A and X pads
node fingers    f + 1 fingers, 0.14 um wide at a 0.56 um pitch, from the bar up to
                y = 1.68 + L, with L at most 0.62 um, so they stop under X's met2 jog
VPWR fingers    f fingers between them, hung from the VPWR strap (y = 3.00 um) down to 1.68
side            the comb runs left or right of the spine, clear of every other comb and
                spine by one met1 space and of the rails' spacing
==============  ======================================================================

The comb is metal only, so its charge does not depend on the node's level (review finding T1).
LVS sees it as wiring of node k and of VPWR, and the schematic holds no device for it. On the
netlist that ``signoff extract`` writes at commit c6258f0, std_1's comb (f = 4, L = 0.57 um, left
of node 3's spine) adds 0.80 fF to VPWR, 0.08 fF to X, 0.08 fF to n2, 0.05 fF to n1 and 0.14 fF to
VGND, 1.16 fF in all against the same slice drawn without it, and one 5 nm step of L moves a
four-finger comb by about 5 aF (review finding V9). In the sweeps a comb to the right of std_1's
node-3 spine, which passes under X's met2, moved the slice by -0.7 ps at ss against the same comb
on the left, so the slices' combs run left wherever they fit.

13.2 Sizes
----------

The node, the comb and P/N of each slice, and the entry width of its buffer, were chosen
together from sweeps of the drawn, extracted final column at both corners. Every sweep point drew
the variant with the chain generator at commit 3503657 plus the comb above, extracted it with
``signoff extract`` and ran the study bench's own deck (``uprise.study.bench.deck``) on it, through
a driver script that is not in the repository. The observed slopes of the inner slices' rise minus
fall are given below.

==============================================  =============  =============
knob                                            tt             ss
==============================================  =============  =============
std_1 node-3 comb L (f = 4) at Wp = 1.09 um     -0.2 ps/um     +2.2 ps/um
std_1 node-3 comb L (f = 4) at Wp = 1.20 um     +1.2 ps/um     +3.9 ps/um
std_1 ideal capacitor on node 3, Wp = 1.09 um   +0.2 ps/fF     +2.3 ps/fF
std_1 ideal capacitor on node 1, Wp = 1.09 um   +0.45 ps/fF    +2.3 ps/fF
buffer stage 2 pfet, std_1's slice 1            -12 ps/um      -20 ps/um
buffer stage 2 pfet, cap_1's slice 1            -13 ps/um      -20 ps/um
buffer stage 2 pfet, stk_1's slice 1            -32 ps/um      -53 ps/um
==============================================  =============  =============

The comb's slope at tt follows the driving stage's b - a, which P/N sets, while at ss it is large
at any P/N, so the comb length sets ss and P/N sets tt. The chosen rows are given below.

=========  ========  ======================================  ==========================
slice      pfet um   trims (fingers, L um, side)             buffer stage 2 pfet um
=========  ========  ======================================  ==========================
std_1      1.22      node 3: 4, 0.57, left                   1.235 (1.23 to 1.24 run)
stk_1      2 x 1.26  node 3: 4, 0.62, left                   2 x 1.27 (1.265, 1.275 run)
cap_1      1.09      node 1: 4, 0.50, right; node 3: 1,      1.085 (1.08, 1.09 run)
                     0.40, left
=========  ========  ======================================  ==========================

The buffer widths one grid step either side give, as the worst slice at tt and ss in the sweep:
std_1 0.044/0.055 % at 1.23 um and 0.076/0.044 % at 1.24 um; stk_1 0.084/0.073 % at 1.265 um and
0.143 % at ss at 1.275 um; cap_1 0.039/0.082 % at 1.08 um and 0.090/0.056 % at 1.09 um. At 1.275
um the extracted resistance from stk_1's buffer drain to t0 drops from about 285 ohm to 231.9 ohm
(review finding V3), so that width sits one step from a cliff of the extraction. A wider stage 2
nfet, tried as a second entry knob for cap_1, moves slice 1 the same way at both corners.

13.3 Results
------------

Each slice's rise minus fall along its final column is given below in ps, from ``make study`` at
commit dff9af6 (``signoff run signoff/uprise.toml --only spec``, study bench, bare taps).

=====  ========  ========  ========  ========  ========  ========
slice  std_1 tt  std_1 ss  stk_1 tt  stk_1 ss  cap_1 tt  cap_1 ss
=====  ========  ========  ========  ========  ========  ========
1      -0.096    +0.071    +0.242    -0.158    -0.163    +0.209
2      -0.062    +0.087    +0.266    -0.534    -0.033    -0.117
3      -0.012    +0.106    +0.225    -0.536    -0.067    -0.166
4      -0.056    +0.007    +0.252    -0.504    -0.073    -0.167
5      -0.083    +0.074    +0.223    -0.578    -0.076    -0.170
6      -0.045    +0.067    +0.246    -0.528    -0.065    -0.167
7      -0.042    +0.077    +0.290    -0.319    -0.046    -0.116
8      -0.062    +0.123    +0.392    -0.449    -0.096    -0.218
=====  ========  ========  ========  ========  ========  ========

The figures before and after the change are given below. Before is ``make study`` at commit
1c0e823 (the study report of commit 3503657), except stk_1's worst slice at ss, which that report
does not print and which comes from the study bench's deck on the same extracted column. After is
``make study`` at commit dff9af6. Loaded is the worst slice with a
sky130_fd_sc_hd__inv_1 input and 1 fF on t1 to t7, and the loaded run at ss is new in this change.

=========  ======  ===============  ===============  ==============  ============  =============
topology   corner  worst % before   worst % after    loaded % after  delay ps      energy fJ
                                                                     before/after  before/after
=========  ======  ===============  ===============  ==============  ============  =============
std_1      tt      0.234            0.054            0.172           161.8/178.1   55.3/64.2
std_1      ss      0.918            0.045            1.936           247.0/272.1   44.6/51.6
stk_1      tt      1.083            0.079            0.799           466.8/497.5   94.5/97.8
stk_1      ss      0.868            0.074            1.341           736.6/784.5   75.3/77.8
cap_1      tt      0.091            0.064            0.661           236.5/254.5   80.6/86.8
cap_1      ss      0.601            0.057            0.902           356.9/384.0   64.2/69.1
=========  ======  ===============  ===============  ==============  ============  =============

Every topology's worst slice is under 0.1 % at both corners, and the worst slice of each column
is within 0.05 points of its inner slices' imbalance at both corners. std_1, the best, misses its
0.05 % budget at tt by 0.004 points (slice 1, 0.054 %). The same slice read 0.0506 % in the
``signoff run`` at commit c6258f0, before the deck held the copy of the tap load on the clock, so
the solver and the extraction together scatter each slice's rise minus fall by a few hundredths of
a ps whenever the column or the deck changes, and one grid step of either knob moves the worst slice
by more than the miss. The miss stands in ``signoff/pending``. Read on
the signed difference, cap_1's slice 1 is 0.36 ps from its inner slices' mean at ss (0.094
points), which the one entry knob cannot close at both corners (review finding V6). Delay grows
by 6 to 10 % and energy by 3 to 16 %. The frame density in the study report falls with the delay's
growth.

The tap loads undo the trims at ss, as the plan expected: std_1 moves by 0.63 % per fF of tap
load there against 0.04 % at tt, stk_1 by 0.42 and 0.24 % and cap_1 by 0.28 and 0.20 % per fF.
The tap load, read on a copy of it that the clock drives, is 3.05 fF at tt and 3.01 fF at ss,
0.92 and 0.93 of the kit's inv_1 A capacitance plus 1 fF.

13.4 What the figures rest on
-----------------------------

The balance lies within three effects that the bench does not vary. The extraction ties every
device's body to the slice's one p tap and one n tap through kilo-ohm well and substrate
resistors. With the pfet bodies tied straight to VPWR std_1 moves by +0.2 ps at tt and +0.3 ps
at ss, with the nfet bodies tied to VGND by -0.17 and -0.14 ps, and with both by +0.18 ps at ss
(review finding V2). An n-tap strip along the top of the well band fits only pfets up to 1.23 um,
and the substrate side has no room between the bottom keep-out and the n strips, so no tap per
island is drawn. At ss signoff moves the device models only: scaled to the kit's high wiring
the worst slices reach 0.067 % (std_1), 0.079 % (stk_1) and 0.078 % (cap_1) (review finding
V8). With the kit's mismatch on, one slice's rise minus fall spreads by about 8 ps RMS at tt
and 16 ps at ss (review finding V7), so every figure of this section is systematic.

14 Drive 2
==========

14.1 Sizes
----------

A drive-2 slice doubles stage 4 as two fingers, as the kit's drive-2 delay cells do. Node 3 then
carries two input gates, and stage 4's own rise and fall slopes halve, so the alternating load
sum that sets the drift from tt to ss is C1 - C2 + C3 - C4/2, about 1.5 input gates (review
findings H2 and T3). Only capacitance on node 2, whose sign is negative, can cancel it at both
corners, so the drive-2 combs sit on node 2, one on each side of its spine. A pfet width moves tt
and ss in a fixed ratio of about 1.45 whichever stage it belongs to, while a comb moves ss far
more than tt, so the comb sets ss and stage 3's pfet sets tt. The sweeps, made as those of
section 13, gave the slopes below for std_2 (inner slices, ps).

==========================================  =======  =======
change                                      tt       ss
==========================================  =======  =======
node-2 comb of 4 fingers, 0.62 um           0.0      -3.0
stage 3 pfet +0.21 um                       +8.7     +12.5
stage 4 pfet -0.19 um                       +7.3     +10.3
stage 2 pfet -0.14 um                       +6.5     +9.4
stage 1 pfet +0.21 um                       +6.1     +9.1
==========================================  =======  =======

The chosen rows are given below. Each column stands between buffers of its own family
(section 4): stage 1 of the slice, with its node-3 cap unit in cap_2's, and the slice's stage 4 of
two fingers. The std_2 buffer's pfets are its exit and entry knobs.

=========  ==========================  ========================  ==============================
slice      pfet um, stages 1 to 4      node-2 combs, L 0.62 um   buffer (stage 1, stage 2 pfet)
=========  ==========================  ========================  ==============================
std_2      1.09, 1.09, 1.125, 1.09     3 left, 5 right           uprise_clkbuf_2: 1.04, 1.10
stk_2      2 x 1.30, 1.30, 1.33, 1.30  4 left, 6 right           uprise_clkbuf_stk_2: 1.30, 1.30
cap_2      1.09, 1.09, 1.11, 1.09      3 left, 5 right           uprise_clkbuf_cap_2: 1.09, 1.09
=========  ==========================  ========================  ==============================

14.2 Results
------------

Each drive-2 slice's rise minus fall along its final column is given below in ps, from ``signoff
run signoff/uprise.toml --only spec`` at commit 90a2225.

=====  ========  ========  ========  ========  ========  ========
slice  std_2 tt  std_2 ss  stk_2 tt  stk_2 ss  cap_2 tt  cap_2 ss
=====  ========  ========  ========  ========  ========  ========
1      -0.183    +0.044    -3.711    +5.419    -0.152    -0.154
2      -0.086    +0.029    -3.459    +4.966    +0.080    -0.259
3      +0.028    +0.129    -3.575    +4.833    +0.464    +0.111
4      +0.044    +0.131    -3.435    +5.118    -0.222    -0.600
5      -0.071    +0.012    -3.508    +4.944    +0.199    -0.141
6      -0.074    -0.026    -3.451    +5.040    -0.237    -0.613
7      +0.064    +0.146    -3.562    +5.062    +0.172    -0.121
8      +0.145    +0.277    -3.268    +5.242    +0.026    -0.368
=====  ========  ========  ========  ========  ========  ========

std_2 meets the 0.1 % budget at both corners (0.098 % and 0.097 %). stk_2 does not: cancelling its
load sum needs about 1.65 times the largest pair of combs that fits on node 2 (4 and 6 fingers
of 0.62 um, 10 in all), so stage 3's pfet was set to share the miss between the corners, 0.690 %
at tt and 0.640 % at ss. cap_2 is at 0.180 % and 0.158 %, set by a scatter of its slices that
alternates between odd and even slices (about 0.7 ps at tt), which no knob of the table moved.
Both misses stand in ``signoff/pending``.

14.3 Load
---------

Drive 2 earns its place by its load. The study bench prints the slope of X, the slice's Liberty
delay per fF of load over the grid's loads at 0.08 ns in (mean of rise and fall), and the move of
the inner slices' rise minus fall per fF hung on every tap, in % of the slice's delay. Goals in
``signoff/uprise.toml`` hold each drive-2 figure to at most 0.6 of its drive-1 family's at each
corner. The figures are given below, from the same run.

======  ======  ============  ============  =====  =============  =============  =====
family  corner  slope 1       slope 2       ratio  per fF 1       per fF 2       ratio
                ps/fF         ps/fF                %/fF           %/fF
======  ======  ============  ============  =====  =============  =============  =====
std     tt      5.447         3.109         0.57   0.017          0.141          8.28
std     ss      7.920         4.493         0.57   0.655          0.158          0.24
stk     tt      10.119        5.923         0.59   0.123          0.007          0.05
stk     ss      15.464        9.059         0.59   0.466          0.240          0.51
cap     tt      5.736         3.256         0.57   0.248          0.113          0.46
cap     ss      8.305         4.717         0.57   0.318          0.110          0.35
======  ======  ============  ============  =====  =============  =============  =====

Every slope ratio is under 0.6, and every per-fF ratio but std at tt. std_1 barely moves under tap
loads at tt, because its P/N puts stage 4's rise and fall slopes together there, so its drive-2
version, sized for balance, moves eight times as much at tt while moving a quarter as much at
ss. The miss stands in ``signoff/pending``.

15 Device flavours
==================

hvt_1 and lvt_1 are std_1 chains of pfet_01v8_hvt pull-ups and of nfet_01v8_lvt pull-downs. Their
implant keep-outs are given in section 1, and their sizes, balance, abutment trial and the
drift of their b - a from tt to ss in the chapter Device flavours.

16 Open items
=============

std_1's 0.05 % budget, the drive-2 balance of stk_2 and cap_2 and std's drive-2 load at tt
stand in ``signoff/pending``. The ranking key of the study no longer separates the trimmed
topologies beyond the extraction's scatter, and its change waits for a review of its own
(``plan:study:ranking_resolution``).
