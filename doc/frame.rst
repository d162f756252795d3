==================
Uprise slice frame
==================

1 Frame
=======

Every Uprise slice is drawn in one frame of 7.82 um (17 sites of 0.46 um) by 3.40 um, so that
any slice stacks on any other. The origin is the lower left corner and a column runs upwards.
Poly runs in x and the diffusion strips run in y, n strips on the VGND side and p strips on the
VPWR side. The constants live in ``uprise/frame.py`` and nowhere else.

The frame items are given in the table below, in microns.

=========  ========  ============  ==============  =====================================
item       layer     x             y               note
=========  ========  ============  ==============  =====================================
outline              0 to 7.82     0 to 3.40       FIXED_BBOX, LEF CLASS BLOCK
VGND rail  met1      0 to 0.48     0 to 3.40       abuts the next slice's rail
VPWR rail  met1      7.34 to 7.82  0 to 3.40       abuts the next slice's rail
n-well     nwell     3.13 to 7.82  0 to 3.40       merges with the next slice's well
p tap      psubdiff  0.13 to 0.41  0.135 to 3.265  under VGND, contacted to the rail
n tap      nsubdiff  7.36 to 7.64  0.18 to 3.22    under VPWR, 0.18 inside the well edge
input A    met2      0.64 to 0.92  from 0          pin on the bottom edge
output X   met2      0.64 to 0.92  up to 3.40      pin on the top edge, lands on A above
=========  ========  ============  ==============  =====================================

The I/O track is 0.28 um wide (w_io), which holds a via1 of 0.26 um. Only the rails, the wells and
the I/O track reach y = 0 or y = 3.40. Every other shape keeps the distance from both y edges that
is given in the next table, and the generator refuses a shape that comes nearer.

=================================  ========  =====================================================
shape                              keep-out  rule protected across the edge
=================================  ========  =====================================================
p diffusion, n tap                 0.18      diff/tap.8 and diff/tap.10, since the well ends there
n diffusion, p tap                 0.135     half of diff/tap.3
poly, poly contact, li1, inner m1  0.12      half of poly.2, li.3 and m1.2
=================================  ========  =====================================================

2 Gate contacts and lanes
=========================

A poly contact must stand 0.19 um from n diffusion and taps (licon.14) and 0.235 um from p
diffusion (licon.9 with psdm.5a). The 0.52 um gap between the n and p strips (diff/tap.9 plus
diff/tap.8) is too narrow for that, and it carries the drain li rows, so every gate is contacted in
a lane of its own beside a strip. A lane that also faces the poly end caps of a neighbouring strip
must keep the contact's poly pad 0.21 um (poly.2) from the 0.13 um end caps (poly.8). The lane
widths that follow are given below, in microns.

==========================  =====  ===================================================
lane                        width  made of
==========================  =====  ===================================================
left edge to first n strip  1.055  rail with the p tap, contact 0.19 from n diffusion
last p strip to right edge  1.055  contact 0.235 from p diffusion, 0.19 to the n tap, tap
between two n strips        0.75   0.19 + 0.17 + 0.05 + 0.21 + 0.13
between two p strips        0.795  0.235 + 0.17 + 0.05 + 0.21 + 0.13
n strip to p strip          0.52   0.34 + 0.18
==========================  =====  ===================================================

The left lane also carries the A and X via stacks on the I/O track. In the std slice stage 1 and
stage 3 are contacted in the left lane and stage 2 and stage 4 in the right lane, and the output
of each stage reaches the next gate on li1 along the lane.

3 x budget
==========

The x budget of each of the five central cells is worked below from the lane widths, with
Wn = 0.42 um and Wp = 1.09 um (P/N 2.6) or 1.30 um (P/N 3.1, the largest that the sizing may
pick). A strip of two stages (drain, gate, source, gate, drain) is 1.25 um long, so two strips
stack in y within the p-diffusion keep-outs. The stacked chain holds one strip of drain, two gates,
source, two gates and drain (1.97 um) per strip column, in four strip columns.

========  ===========================================================  ==================  =====
cell      x budget                                                     sizes               need
========  ===========================================================  ==================  =====
std_1     1.055 + Wn + 0.52 + Wp + 1.055                               Wp 1.09             4.14
stk_1     1.055 + Wn + 0.75 + Wn + 0.52 + Wp + 0.795 + Wp + 1.055      Wp 1.30             7.615
cap_1     1.055 + Wcn + 0.75 + Wn + 0.52 + Wp + 0.795 + Wcp + 1.055    Wcn 0.42, Wcp 0.84  6.945
clkbuf_1  1.055 + Wn + 0.52 + Wp + 1.055, stage 2 as two fingers in y  Wp 1.09             4.14
endcap_1  taps, dummy poly and decap within the std budget   -                   4.14
========  ===========================================================  ==================  =====

The stacked chain sets the library width, so W = 7.82 um, the first multiple of 0.46 um above
7.615 um. The n-well line must lie between 2.985 um and 3.19 um for the stacked chain and at least
2.985 um for the cap chain, so x_nw = 3.13 um. The std slice keeps its n strip beside the left lane
and its p strip 0.18 um inside the well.

Each topology also has an own width, the first multiple of 0.46 um that holds its own budget:
4.14 um for std_1, clkbuf_1 and endcap_1, 7.36 um for cap_1 and 7.82 um for stk_1. The study
ranks balance on the own area and gives delay per um2 on the frame area, which is what a column
occupies.

4 Cap chain sizing
==================

The cap chain loads node 1 and node 3 with one unit and node 2 with two units. One unit is an
nfet_01v8 gate of W 0.42 um by L 0.30 um to VGND and a pfet_01v8 gate of W 0.84 um by L 0.30 um to
VPWR, so that both edges see a load that changes little with the node's level. With C4 the next
slice's input, C1 - C2 + C3 - C4 = 0 and the first-order rise/fall mismatch cancels.

5 Sizing of the std slice
=========================

The first-pass P/N of 2.6 is the ratio of VDD/Idsat at W = 1 um, L = 0.15 um, tt, 25 C and
1.80 V, which ngspice gives as 9838 ohm for pfet_01v8 and 3775 ohm for nfet_01v8 with the kit's
combined models (``cd benches && ngspice -b idsat.sp``). So Wn = 0.42 um and Wp = 1.09 um. The
deck reads each current twice, at the operating point and at the end of a drain sweep, and
``tests/test_sizing.py`` holds the two readings within 0.1 % and the table's P/N within 1 % of
their ratio.

6 Stacked slice
===============

The stacked slice ``uprise_dly4_stk_1`` is drawn at Wn = 0.42 um and Wp = 1.30 um (P/N 3.1), the
largest pair that the sizing may pick, and it passes DRC and LVS in the 7.82 um frame. Every stage
is an nfet pair in series to VGND and a pfet pair in series to VPWR, and the two gates of a pair
are joined by a poly bar that carries their contact. The outer strips (na, pa) hold stages 1 and 2
and stand at the bottom of the frame. The inner strips (nb, pb) hold stages 3 and 4 and stand at
the top. A strip is 1.97 um long, so the two columns overlap by 0.90 um in y.

The strips and the gate contact lanes are placed as given below, in microns.

==========  ================  ============  ===================================
item        x                 y             holds
==========  ================  ============  ===================================
left lane   contact at 0.78                 stage 1 contact, A and X via stacks
na          1.055 to 1.475    0.18 to 2.15  nfets of stages 1 and 2
na lane     contact at 1.75                 stage 2 contact of na
nb lane     contact at 1.95                 stage 4 contact
nb          2.225 to 2.645    1.25 to 3.22  nfets of stages 3 and 4
met1 hop    2.865 to 3.095    1.25 to 2.80  n3 over the n2 row
pb          3.31 to 4.61      1.25 to 3.22  pfets of stages 3 and 4
pb lane     contact at 4.93                 stage 3 contact
pa          5.405 to 6.705    0.18 to 2.15  pfets of stages 1 and 2
right lane  contact at 7.025                stage 2 contact of pa
==========  ================  ============  ===================================

Poly and the gate contacts end at 7.16 um, the pad of the right-lane contact, which is 0.20 um
short of the n tap. The lanes are those of the x budget. The 0.205 um that W = 7.82 um leaves over
the 7.615 um budget falls 0.145 um between nb and the n-well line and 0.06 um between the
right-lane contact and the n tap.

The nets reach across the columns as listed in the next table.

=========  ==================================================================================
net        route
=========  ==================================================================================
A          met2 from y = 0 to a via stack at y 0.325, li1 up the left lane to stage 1
stage 1    two poly rows (y 0.49 and 0.85) from the left lane to pa, below the inner strips
n1         li1 row at y 0.24 to 0.41 below the inner strips, up the na lane and the right lane
n2         li1 row at y 1.81 to 1.98 across the inner strips, to the stage 3 contact
n3         li1 at y 1.31 to 1.48, met1 hop in the n-p gap, li1 at y 2.57 to 2.74 across nb
X          li1 row at y 2.99 to 3.16 above na, via stack at y 3.075, met2 up to y = 3.40
sources    met1 stubs to the nearest rail at y 1.05 to 1.28 (outer) and 2.12 to 2.35 (inner)
=========  ==================================================================================

The n2 row lies between the drain and source contacts of the inner strips, one li1 space (0.17 um)
from the inner source row, and the stage 2 contacts lie one li1 space below it. Neither gap has
slack, so a longer inner strip must move the inner column down or n2 onto met2. The pa gates of
stage 1 are fed through 6.2 um of poly and n2 runs 5.6 um on li1, so both nets carry more series
resistance than in the std slice, and PEX gives their figures.

7 Open items
============

The cap chain is budgeted but not drawn. Its budget holds only if a DRC-clean trial confirms the
lanes, and that trial stands in ``signoff/pending``.
