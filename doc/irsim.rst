======================
IRSIM seed resistances
======================

1 Measurement
=============

The kit's IRSIM table, "Configuration file for sky130 (0.13um process), IRSIM parameters", gives
a static resistance for sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at W = 1.0 um and
L = 0.15 um. Its figures at tt, -40 C and 1.80 V (nfet 3422.1 ohm, pfet 6634.8 ohm) are the
seed of the first sizing pass. ``uprise/study/irsim.py`` reads them from the kit and measures the same
two devices in ngspice beside them, as VDD/Idsat at V_GS = V_DS = VDD, with magnitudes for the
pfet.

The library also uses pfet_01v8_hvt pull-ups (uprise_dly4_hvt_1) and nfet_01v8_lvt pull-downs
(uprise_dly4_lvt_1), and the study probes pfet_01v8_lvt as well. The kit's files give these
flavours at their own sizes, listed in the next table, and their figures are read and measured at
exactly those sizes. Both flavoured pfets are longer there than the library's 0.15 um devices,
and pfet_01v8_lvt has no model below L = 0.35 um.

============================  ============  ================================================
device                        W x L (um)    use
============================  ============  ================================================
sky130_fd_pr__nfet_01v8       1.0 x 0.15    IRSIM seed
sky130_fd_pr__pfet_01v8       1.0 x 0.15    IRSIM seed
sky130_fd_pr__nfet_01v8_lvt   1.0 x 0.15    pull-downs of uprise_dly4_lvt_1, at L = 0.15 um
sky130_fd_pr__pfet_01v8_hvt   1.0 x 0.45    pull-ups of uprise_dly4_hvt_1, at L = 0.15 um
sky130_fd_pr__pfet_01v8_lvt   1.0 x 0.35    probed by the study
============================  ============  ================================================

The reader takes the ``resistance <device> static`` line of each of the five devices and nothing
else. A missing file, a missing line, a second line for the same device, a size other than the
one in the table above and a number that does not read all stop the run with a message that
names the file and line. Every kit file is read before any simulation starts.

The testbench holds the five devices, each at its size in the table (plain microns, as the kit's
models read them) and each with gate and drain at full bias. The models are the kit's combined
library at the process corner, with the temperature set by ``.temp``. Each drain current is read
twice, at the operating point and at the last point of a 100-step drain sweep from 0 to VDD, and
the run fails if the two differ by more than 0.1 % or if the sweep ends more than 1 uV from VDD.
Every corner is one ngspice run with one thread that holds all five devices, in its own folder
under ``build/irsim``, and at most ``nproc`` runs go at once.

The runs set ``ng_nomodcheck``, as every ngspice run of the project does. The five decks of the
run in section 3 were run once more in a scratch folder without that option. No device failed
ngspice's model check there, and the ss bin of pfet_01v8_hvt at 1.0 x 0.45 um gave a warning that
Pdibl1 is negative at both ss corners.

The kit works its static resistance out of the delays of two inverters in a chain with 250 fF
loads (the C=250 note beside each entry), not out of a DC current, so the two figures agree only
loosely. The test at the seed corner therefore accepts an ngspice figure within a factor of 1.75
of the IRSIM one for the plain nfet and pfet. That band still catches swapped devices, which would
put the nfet 3.1 times off, and a factor of 2 in units. pfet_01v8_lvt reads 2.32 times its IRSIM
figure at the seed, so the flavours are held to no band. The test checks instead that
nfet_01v8_lvt reads below nfet_01v8 and that pfet_01v8_hvt reads above both other pfets, and a
second test checks the device and size of every instance in the deck.

2 Corners and files
===================

The kit holds files for tt, ss and ff at -40, 27 and 125 C and at a low, nom and high supply.
The names carry no voltage. The kit's generator ran the 1.8 V devices at 1.62, 1.80 and 1.98 V
for the three. Each study corner is stood for by the file of the same process that is nearest in
temperature and then in supply, as given in the next table.

=============  ======================  =========================================================
corner         IRSIM file              reason
=============  ======================  =========================================================
tt_025C_1v80   sky130A_tt_nom_27.prm   27 C is 2 C off, and nom is the same 1.80 V
ss_100C_1v60   sky130A_ss_low_125.prm  125 C is 25 C off against 73 C for 27 C, and low is
                                       1.62 V against 1.60 V
=============  ======================  =========================================================

The ss nom file at 125 C is at 1.80 V, and its resistances are 29 % (nfet) and 23 % (pfet) below
those of the low file, so it would stand for a faster corner than ss_100C_1v60. ngspice is run at
the conditions of every file used (the seed's tt, -40 C, 1.80 V among them) and at both study
corners. The file rows therefore compare like with like, and each study row shows how far its
file is from the corner.

3 Results
=========

The figures below come from ``make irsim`` at commit 9764a5d, which runs
``python -m uprise.study.irsim --out build/irsim``. The IRSIM columns are the kit's static
resistances and the ngspice columns are VDD/Idsat, all in ohm. The next table gives the plain
devices at 1.0 x 0.15 um. P/N is R_p over R_n.

=============  =====  ======================  =======  =======  =====  =======  =======  =====
corner         role   IRSIM file              IRSIM    IRSIM    IRSIM  ngspice  ngspice  ngspice
                                              R_n      R_p      P/N    R_n      R_p      P/N
=============  =====  ======================  =======  =======  =====  =======  =======  =====
tt_n40C_1v80   seed   sky130A_tt_nom_n40.prm  3422.1   6634.8   1.939  3439.2   10538.0  3.064
tt_027C_1v80   file   sky130A_tt_nom_27.prm   3649.6   6027.1   1.651  3785.1   9818.5   2.594
tt_025C_1v80   study  sky130A_tt_nom_27.prm   3649.6   6027.1   1.651  3774.5   9838.3   2.607
ss_125C_1v62   file   sky130A_ss_low_125.prm  8160.1   10587.9  1.298  5779.6   12061.7  2.087
ss_100C_1v60   study  sky130A_ss_low_125.prm  8160.1   10587.9  1.298  5703.1   12735.0  2.233
=============  =====  ======================  =======  =======  =====  =======  =======  =====

At the seed conditions the nfet agrees within 1 %, and the pfet reads 1.59 times its IRSIM
figure. At ss_125C_1v62 the IRSIM nfet is the higher of the two, by a factor of 1.41. These rows
are the same to the last printed digit as those of the run at commit c18b301, whose deck held the
two plain devices only.

The flavours are given in the next table, each at its size from section 1 and from the same file
as the plain devices of its corner.

=============  ===========================  ==========  =========  =========  =============
corner         device                       W x L (um)  IRSIM R    ngspice R  ngspice/IRSIM
=============  ===========================  ==========  =========  =========  =============
tt_n40C_1v80   sky130_fd_pr__nfet_01v8_lvt  1.0 x 0.15  2084.2     3025.7     1.452
tt_n40C_1v80   sky130_fd_pr__pfet_01v8_hvt  1.0 x 0.45  27951.1    46816.3    1.675
tt_n40C_1v80   sky130_fd_pr__pfet_01v8_lvt  1.0 x 0.35  4642.5     10760.4    2.318
tt_027C_1v80   sky130_fd_pr__nfet_01v8_lvt  1.0 x 0.15  2240.4     3314.5     1.479
tt_027C_1v80   sky130_fd_pr__pfet_01v8_hvt  1.0 x 0.45  26882.2    42289.8    1.573
tt_027C_1v80   sky130_fd_pr__pfet_01v8_lvt  1.0 x 0.35  4969.9     11128.9    2.239
tt_025C_1v80   sky130_fd_pr__nfet_01v8_lvt  1.0 x 0.15  2240.4     3305.3     1.475
tt_025C_1v80   sky130_fd_pr__pfet_01v8_hvt  1.0 x 0.45  26882.2    42404.3    1.577
tt_025C_1v80   sky130_fd_pr__pfet_01v8_lvt  1.0 x 0.35  4969.9     11120.6    2.238
ss_125C_1v62   sky130_fd_pr__nfet_01v8_lvt  1.0 x 0.15  4991.0     4908.5     0.983
ss_125C_1v62   sky130_fd_pr__pfet_01v8_hvt  1.0 x 0.45  52492.0    56201.1    1.071
ss_125C_1v62   sky130_fd_pr__pfet_01v8_lvt  1.0 x 0.35  9092.0     15319.6    1.685
ss_100C_1v60   sky130_fd_pr__nfet_01v8_lvt  1.0 x 0.15  4991.0     4809.9     0.964
ss_100C_1v60   sky130_fd_pr__pfet_01v8_hvt  1.0 x 0.45  52492.0    61382.2    1.169
ss_100C_1v60   sky130_fd_pr__pfet_01v8_lvt  1.0 x 0.35  9092.0     15599.8    1.716
=============  ===========================  ==========  =========  =========  =============

Within a row, both figures are for the same size, so each ratio compares like with like.
nfet_01v8_lvt is the one flavour at the plain devices' size. IRSIM puts it at 0.609 to 0.614 of
nfet_01v8 at every corner, and ngspice at 0.843 to 0.880. The two pfet flavours are not
comparable with pfet_01v8 or with the library's devices. pfet_01v8_hvt is given at L = 0.45 um,
not at the 0.15 um of the pull-ups of uprise_dly4_hvt_1, so its row says nothing about those
devices. pfet_01v8_lvt is given at 0.35 um, its shortest model.

4 First-pass P/N
================

The IRSIM seed gives a first-pass P/N of 1.939, and ngspice at the same conditions gives 3.064.
At the study corners the IRSIM files give 1.651 (tt_025C_1v80) and 1.298 (ss_100C_1v60), and
ngspice gives 2.607 and 2.233. The IRSIM ratio is a seed for the first sizing pass and never a
pass mark, and no check compares it to anything.

uprise_dly4_lvt_1 pairs pfet_01v8 with nfet_01v8_lvt, both at 0.15 um. Its P/N from IRSIM is
3.183 at the seed, 2.690 at tt_025C_1v80 and 2.121 at ss_100C_1v60, and from ngspice 3.483, 2.977
and 2.648. No P/N is given for uprise_dly4_hvt_1, because the kit gives pfet_01v8_hvt at
L = 0.45 um only.
