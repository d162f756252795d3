===============
Device flavours
===============

1 Cells
=======

uprise_dly4_hvt_1 and uprise_dly4_lvt_1 are std_1 chains drawn with other devices from the table
of STD, LOW and HIGH threshold 1.8 V devices in "Sky130 Hdl21: SkyWater 130nm PDK Package for
Hdl21", section MOSFETs. hvt_1 takes pfet_01v8_hvt pull-ups over nfet_01v8, and lvt_1 takes pfet_01v8 pull-ups
over nfet_01v8_lvt. Each has a two-stage clock buffer of the same devices, which stands at both
ends of its final column. The cells are given below.

=====================  =============  =============  =======================================
cell                   nfet           pfet           sizes (um)
=====================  =============  =============  =======================================
uprise_dly4_hvt_1      nfet_01v8      pfet_01v8_hvt  0.42/0.15 under 1.30/0.15, std_1's comb
uprise_dly4_lvt_1      nfet_01v8_lvt  pfet_01v8      0.42/0.15 under 1.20/0.15 (1.205 in
                                                     stage 3), std_1's comb
uprise_clkbuf_hvt_1    nfet_01v8      pfet_01v8_hvt  pfet 1.38 in stage 1, 1.31 in stage 2
uprise_clkbuf_lvt_1    nfet_01v8_lvt  pfet_01v8      pfet 1.22 in both stages
uprise_col8_hvt_1      as above                      end cap, buffer, eight slices, buffer,
uprise_col8_lvt_1                                    end cap
=====================  =============  =============  =======================================

The first-pass P/N of each flavour is the ratio of VDD/Idsat at W = 1 um, L = 0.15 um, tt, 25 C
and 1.80 V (``benches/idsat.sp``). It is given below, with the ratio that each slice was given.

=============================  ==========  =========  =====================
pair                           VDD/Idsat   first P/N  slice P/N
=============================  ==========  =========  =====================
nfet_01v8, pfet_01v8           3775, 9838  2.61       2.90 (std_1)
nfet_01v8, pfet_01v8_hvt       3775, 13460 3.57       3.10 (hvt_1)
nfet_01v8_lvt, pfet_01v8       3305, 9838  2.98       2.86 (lvt_1)
=============================  ==========  =========  =====================

Both flavour slices need 5.30 um of x, as std_1 does, and take the same 7.82 x 3.40 um frame.

2 Implants and abutment
=======================

Magic draws each flavoured gate as its own device type (pfethvt, nfetlvt) and grows the kit's
HVTP and LVTN implants 0.18 um around it when it writes GDS. The implants bring spacing rules
across the y edges, so the frame gives each a keep-out, listed below in microns. The generator
holds the grown implant of every flavoured gate to them.

=====  ===========  ========  ==================================================
layer  bottom edge  top edge  junctions that the sums cover
=====  ===========  ========  ==================================================
lvtn   0.16         0.22      lvtn.9 with hvtp's 0.22, lvtn.2 with its own 0.22
hvtp   0.22         0.22      lvtn.9 with lvtn's 0.16 or 0.22, hvtp.2
=====  ===========  ========  ==================================================

An lvt nfet strip starts 0.34 um up, so its lvtn lies exactly 0.16 um from the bottom edge. Where
an hvt slice sits below an lvt one, hvtp must end 0.22 um below the top edge to keep lvtn.9's
0.38 um, which stops an hvt pfet strip at 1.53 um against the 1.68 um of a plain one. The hvt
slice gives up that 0.15 um of strip, and its sizes stay well under it.

``make trial`` stacks std_1, hvt_1 and lvt_1 slices between end caps in the order std, std, hvt,
hvt, lvt, lvt, std, lvt, hvt, std, so that every ordered pair of the three meets once, each
flavour above itself too. It runs ``signoff run signoff/trial.toml --only drc`` on that stack,
which is not a library cell, and ``make check`` runs it. The stack had no violation in the kit's
KLayout deck or in Magic's full rules in the CI run of commit 9764a5d. The fault ``hvtp_past_keepout`` cuts the
hvtp keep-out to 0.07 um and widens hvt_1's pfets to 1.68 um, and the trial then fails lvtn.9
where hvt_1 sits below lvt_1.

3 Sizes
=======

Both slices carry std_1's comb (node 3, four fingers of 0.57 um, left). The sweeps drew each
variant with the chain generator, extracted its final column with ``signoff extract`` and ran
the study bench's deck on it at both corners, through a driver script that is not in the
repository, on the working tree that became commit 9764a5d. The comb held the inner slices'
rise minus fall within 0.4 ps at both corners over every width tried (hvt_1 1.20 to 1.53 um,
lvt_1 1.10 to 1.55 um) and within 0.13 ps from 1.30 um up, so P/N was free to set how the column
behaves under tap loads. The inner slices' mean rise minus fall with an
inv_1 input and 1 fF on every tap is given below for each pfet width, in ps, with the buffers
set to that width.

=====  ==========  ==========  =====  ==========  ==========
hvt_1  tt          ss          lvt_1  tt          ss
pfet                           pfet
=====  ==========  ==========  =====  ==========  ==========
1.20   +2.91       -1.26       1.10   +2.09       -0.36
1.25   +2.12       -2.53       1.15   +1.53       -1.19
1.30   +1.21       -3.87       1.20   +0.94       -2.06
1.35   +0.44       -5.05       1.30   -0.10       -3.54
1.40   -0.28       -6.14       1.40   -1.00       -4.84
=====  ==========  ==========  =====  ==========  ==========

A narrower pfet raises the loaded figure at both corners, by about 1.5 times as much at ss as at
tt. The widths were therefore set where the worst tap-loaded slice of the column is about as bad
at tt as at ss, which the sweep put at 1.14 and 1.06 % for hvt_1 at 1.30 um and at 0.94 and
0.86 % for lvt_1 at 1.20 um. The first sizing (1.50 um for both, hvt_1's first-pass P/N) met the
unloaded budget as well, but its loaded inner slices stood at -8.2 ps (hvt_1) and -6.0 ps
(lvt_1) at ss. The buffers and lvt_1's stage 3 then brought the end and inner slices back under
the budget, with the knobs given below.

==================  ===========================  ===============================================
knob                change                       effect on the end or inner slices, tt / ss
==================  ===========================  ===============================================
buffer stage 2      hvt 1.28 to 1.30 um          slice 1 -0.22 / -0.40 ps
pfet (entry)        lvt 1.22 to 1.24 um          slice 1 -0.16 / -0.26 ps
buffer stage 1      hvt 1.34 to 1.38 um          slice 8 +0.15 / +0.17 ps
pfet (exit)         lvt 1.22 to 1.24 um          slice 8 +0.03 / +0.04 ps
lvt_1 stage 3 pfet  1.20 to 1.205 um             inner slices +0.18 / +0.24 ps
==================  ===========================  ===============================================

4 Balance
=========

Each slice's rise minus fall along its final column is given below in ps, from ``signoff run
signoff/uprise.toml --only spec`` at commit 317c0d2 (``make study``), bare taps.

=====  ========  ========  ========  ========
slice  hvt_1 tt  hvt_1 ss  lvt_1 tt  lvt_1 ss
=====  ========  ========  ========  ========
1      -0.122    +0.136    -0.066    +0.069
2      -0.108    -0.090    -0.079    +0.130
3      -0.080    -0.040    +0.030    +0.161
4      +0.064    +0.126    -0.074    +0.076
5      -0.176    -0.175    -0.042    +0.115
6      -0.175    -0.161    -0.031    +0.139
7      -0.175    -0.164    -0.069    +0.131
8      +0.010    +0.039    -0.009    +0.201
=====  ========  ========  ========  ========

The figures of the same run are given below beside std_1's. Loaded is the worst slice with a
sky130_fd_sc_hd__inv_1 input and 1 fF on t1 to t7.

=========  ======  ========  =======  ========  =========  ===========  ======  =========
topology   corner  delay ps  worst %  loaded %  energy fJ  X slope      per fF  Liberty
                                                           ps/fF        %/fF    leakage nW
=========  ======  ========  =======  ========  =========  ===========  ======  =========
std_1      tt      178.1     0.054    0.172     64.2       5.447        0.017   1.077
std_1      ss      272.1     0.045    1.936     51.6       7.920        0.655   5.686
hvt_1      tt      205.0     0.086    1.285     65.7       6.033        0.210   0.005
hvt_1      ss      323.1     0.054    1.069     52.5       8.916        0.389   0.013
lvt_1      tt      157.3     0.050    1.094     62.3       5.068        0.241   1.075
lvt_1      ss      235.8     0.085    0.690     50.1       7.161        0.273   5.697
=========  ======  ========  =======  ========  =========  ===========  ======  =========

Both flavours meet the 0.1 % budget at both corners. Under tap loads hvt_1 and lvt_1 keep about
a half and a third of std_1's imbalance at ss, and six to seven times as much as std_1 at tt,
where std_1's P/N happens to cancel the tap load. hvt_1 is 15 % slower than std_1 and lvt_1 12 % faster, for the same area.

5 Tracking across the corners
=============================

b - a is the move of an inner slice's rise minus fall per fF of ideal capacitance on every tap,
which ``make flavours`` measures with 2 fF on t1 to t7 against the bare column. The drawn rows
run the extracted final columns. The schematic rows run chains of eight slices of the same
devices between a driving and a loading slice with no wiring, which lets the one-off probe of
pfet_01v8_lvt pull-ups (plvt) stand beside them. pfet_01v8_lvt has no model under L = 0.35 um,
so the probe's pfets are 1.38/0.35 um, the VDD/Idsat of std_1's pull-up at tt. The figures below
come from ``make flavours`` at commit 317c0d2, in ``make study``. Drift is the change from tt to ss in % of the
delay per fF.

=========  ====  ============  ============  ============  ============  ==========
reading    mix   delay tt/ss   b - a tt      b - a ss      drift         drift
                 ps            ps/fF         ps/fF         ps/fF         %/fF
=========  ====  ============  ============  ============  ============  ==========
extracted  std   178.1/272.1   -0.767        -2.893        -2.126        -0.632
extracted  hvt   205.0/323.1   -0.174        -1.968        -1.794        -0.524
extracted  lvt   157.3/235.8   -0.266        -1.569        -1.304        -0.497
schematic  std   113.0/177.6   -1.039        -3.504        -2.465        -1.054
schematic  hvt   129.6/209.0   -0.254        -2.360        -2.106        -0.933
schematic  lvt   98.6/151.9    -0.405        -2.031        -1.626        -0.927
schematic  plvt  180.7/287.9   -1.151        -2.824        -1.673        -0.344
=========  ====  ============  ============  ============  ============  ==========

Of the drawn mixes lvt tracks best, with the least drift both in ps and in % of its delay. The
plvt probe drifts least in % of delay, but mostly because its long pull-ups make it 60 % slower
than the std chain, and in ps it drifts as much as lvt. hvt and lvt owe part of their lead to
their smaller P/N. In a run of ``make flavours`` on the first sizing (1.50 um), before commit
9764a5d, their drawn columns drifted by -2.32 and -1.75 ps/fF.

The slice's own Liberty gives a second reading of b - a, from its delay and transition tables
at a slice's A as load and at its own output edge, summing the slowed X and the next slice's
slowed input. It is held to 0.7 to 1.4 times the measured figure at ss, where the run fails
outside that band, and it gave 0.849 (std), 1.091 (hvt) and 0.934 (lvt). At tt b - a is a few
tenths of a ps/fF, within the difference between a ramp into a lumped load and the column, and
the Liberty gives -0.760, +0.231 and -0.103 ps/fF there.

The tap-loaded copy measures each tap's load as 3.05 fF at tt and 3.01 fF at ss. With b - a
that predicts the loaded inner slices' rise minus fall as given below, in ps, beside the measured
figure.

=====  ==============  =============  ==============  =============
mix    predicted tt    measured tt    predicted ss    measured ss
=====  ==============  =============  ==============  =============
std    -2.39           -0.14          -8.64           -5.30
hvt    -0.64           +1.21          -6.01           -3.87
lvt    -0.85           +1.11          -4.60           -1.81
=====  ==============  =============  ==============  =============

The prediction has the right sense and order at ss, but every measured figure lies 1.8 to 2.3
ps above it at tt and 2.1 to 3.3 ps above it at ss, whatever the mix. The offset hardly depends
on the mix, which points at the load itself. An inv_1 input is no linear capacitor, so a tap
load adds a skew of its own on top of b - a times its size, and the ideal capacitor of
``make flavours`` cannot show that part. The measured tap-loaded figure of the study bench is therefore the one
to judge a tapped line by, and b - a ranks the mixes only by how much the loaded figure moves
between the corners.

6 Leakage
=========

Leakage at ss_100C_1v60 from the Liberty of commit 9764a5d is 5.686 nW for std_1, 0.013 nW for
hvt_1 and 5.697 nW for lvt_1, per slice. The schematic chains of the same run of ``make flavours``
give 5.70,
0.023, 5.71 and 50.6 nW (plvt) per slice with A low. The off pfet_01v8 sets the leakage of std
and lvt alike, and pfet_01v8_hvt cuts it by a factor of about 400. The plvt probe leaks nine
times as much as std.

7 Mismatch
==========

Under the kit's mismatch models at ss_100C_1v60 the slices of lvt_1 spread far less than those of
the other flavours. The per-slice sigma of rise minus fall over 50 samples is 5.09 ps for lvt_1,
17.48 ps for std_1 and 20.60 ps for hvt_1, from ``make montecarlo`` at commit 5171cc5 (the
chapter Mismatch at ss). The 0.42 um nfets set most of the spread, and an nfet_01v8_lvt of that
size matches far better than an nfet_01v8. hvt_1 spreads a little more than std_1, in line with its
longer delay.

8 What was not done
===================

The pfet_01v8_lvt probe is a schematic chain only. It has no layout, so its b - a carries no
wiring and is compared only with the schematic rows. The comb of both flavours is std_1's and
was not swept again, because the inner slices were within budget at every P/N of section 3.
std_1 keeps its P/N of the first release, although a smaller one would cut its loaded imbalance
at ss as it did for the flavours.
