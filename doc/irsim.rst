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

The reader takes the ``resistance <device> static`` line of each device and nothing else. A
missing file, a missing line, a second line for the same device, a size other than 1.0 x 0.15 um
and a number that does not read all stop the run with a message that names the file and line.
Every kit file is read before any simulation starts.

The testbench holds one nfet and one pfet of W = 1, L = 0.15 (plain microns, as the kit's models
read them), each with gate and drain at full bias. The models are the kit's combined library at
the process corner, with the temperature set by ``.temp``. Each drain current is read twice, at
the operating point and at the last point of a 100-step drain sweep from 0 to VDD, and the run
fails if the two differ by more than 0.1 % or if the sweep ends more than 1 uV from VDD. Every
corner is one ngspice run with one thread, in its own folder under ``build/irsim``, and at most
``nproc`` runs go at once.

The kit works its static resistance out of the delays of two inverters in a chain with 250 fF
loads (the C=250 note beside each entry), not out of a DC current, so the two figures agree only
loosely. The test at the seed corner therefore accepts an ngspice figure within a factor of 1.75
of the IRSIM one for each device. That band still catches swapped devices, which would put the
nfet 3.1 times off, and a factor of 2 in units.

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

The figures below come from ``make irsim`` (``python -m uprise.irsim --out build/irsim``) at commit
c18b301. The IRSIM columns are the kit's static resistances and the ngspice columns are VDD/Idsat,
all in ohm. P/N is R_p over R_n.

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
figure. At ss_125C_1v62 the IRSIM nfet is the higher of the two, by a factor of 1.41.

4 First-pass P/N
================

The IRSIM seed gives a first-pass P/N of 1.939, and ngspice at the same conditions gives 3.064.
At the study corners the IRSIM files give 1.651 (tt_025C_1v80) and 1.298 (ss_100C_1v60), and
ngspice gives 2.607 and 2.233. The IRSIM ratio is a seed for the first sizing pass and never a
pass mark, and no check compares it to anything.
