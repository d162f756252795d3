==================================
Kit delay cells on the study bench
==================================

1 Testbench
===========

The 14 delay cells of the kit's sky130_fd_sc_hd library are measured on the study bench of the
Uprise columns (``uprise/study/bench.py``), so that each slice can be set beside the nearest kit cell.
Each kit cell is placed eight times in a chain between two uprise_clkbuf_1 clock buffers, which
takes the place of a column. The entry buffer drives t0, the cells join t0 to t8, and the exit
buffer drives X. The cells are listed in the next table. The dlygate and dlymetal cells have no
drive-2 version in the kit.

=============  ===========================================================================
family         cells (sky130_fd_sc_hd\_\_ prefix left out)
=============  ===========================================================================
dlygate        dlygate4sd1_1, dlygate4sd2_1, dlygate4sd3_1
dlymetal       dlymetal6s2s_1, dlymetal6s4s_1, dlymetal6s6s_1
clkdlybuf      clkdlybuf4s15_1, clkdlybuf4s15_2, clkdlybuf4s18_1, clkdlybuf4s18_2,
               clkdlybuf4s25_1, clkdlybuf4s25_2, clkdlybuf4s50_1, clkdlybuf4s50_2
=============  ===========================================================================

Every kit cell is extracted with RC by signoff from the kit's own layout, and the bench refuses a
netlist that holds no resistor. The buffers come from ``build/extracted/uprise_clkbuf_1.spice``,
which ``make extract`` writes. The clock, the load on X, the edges read and the figures are those
of the study bench chapter (``doc/bench.rst``), with a kit cell in place of a slice. The results
give tplh, tphl, imbalance, pulse_change (as pulse), energy and lost_at as the bench prints them,
and the mean delay of a cell as (tplh + tphl) / 2.

2 Runs
======

``signoff/kitref.toml`` lists the kit cells with ``parasitics = "rc"`` and one bench per cell,
named after the cell without its prefix. It includes the locked ``signoff/uprise.limits.toml``
for the two corners, tt_025C_1v80 (tt, 1.80 V, 25 C) and ss_100C_1v60 (ss, 1.60 V, 100 C, res
and cap high). The file is never run whole, because the study rows of the limits name benches
that it does not hold. The kit cells must never be listed in ``signoff/uprise.toml``, where they
would become library cells.

``python -m uprise.study.kitref`` runs ``signoff sim signoff/kitref.toml BENCH --corner CORNER`` for
every bench at both corners, at most ``nproc`` at once (``--workers`` lowers that). Each run has
its own folder under ``build/kitref/runs``, because signoff sim empties its folder before a run and
both corners of a bench would otherwise share one. The bench's printed figures are kept in
``build/kitref/BENCH.CORNER.txt`` and signoff's own output beside them, and the table goes to
``build/kitref/kitref.json``. A run that signoff reports as failed, a line that does not read as
``name = number``, a run that printed neither lost_at nor tplh, and a missing bench or corner all
stop the table with a message that starts with ``kitref:``. A chain that loses its pulse is a row
with its lost_at and no delays.

Every row of ``kitref.json`` carries ``valid``. A row is not valid when the model check of
section 3 finds a fatal bin among the devices of its cell at its corner, and such a row also
carries ``invalid_reason``. ``make kitref`` therefore runs ``make models`` first, and the table
stops when the check's report is missing or leaves a kit cell or corner unjudged. Every cell with
a row that is not valid is read again at both corners on the kit's binned models, and both of
its rows carry these figures as ``binned``. The second reading takes the RC netlist that signoff
sim wrote for the run (``cells.spice``) and the same study bench, with a header built from the
corner's section of ``libs.tech/ngspice/sky130.lib.spice`` in place of signoff's. The res and cap
files of that section are swapped for those of signoff's header, and its temperature, supply and
seed are kept. The binned runs last to 40 ns (``--stop``), because the binned ss chain of
dlygate4sd3_1 finishes its third fall at t8 after the bench's usual 35 ns.

3 Model check
=============

The study bench writes ``set ng_nomodcheck`` into the ``.spiceinit`` of every run, and signoff
sets it for its own decks, so ngspice simulates a device whose model bin BSIM4 would reject.
``make models`` (``python -m uprise.models``) runs that check with the option left out. It
collects every distinct device (model, W, L and nf) of the committed schematics in
``views/spice`` and of the 14 kit cells with sky130_fd_sc_hd__inv_1, which the study bench hangs
on the taps. At each corner one ngspice session on the kit's combined models places one instance
of each size on a supply of its own and prints each supply current after an operating point.

ngspice stops at the first instance whose check is fatal. That instance is recorded with its
``Fatal:`` lines and left out, and the rest run again until a session ends with a current from
every instance. The check fails on a fatal bin in a library cell, and on a fatal bin in a kit
cell unless a row ``kitref:sim:BENCH/CORNER`` of ``signoff/pending`` with a reason starting
``tool:`` holds it open. A ``tool:`` row of that form under which nothing is fatal is stale and
fails too. A line of ngspice that it cannot read, a session that aborts without naming the
instance, a missing current and a missing tool or file also fail the check. Warnings are listed
and do not fail. The report is ``build/models/models.json``, and ``make check`` runs the check
before the sign-off run.

``make models`` at commit 5a7488f judged 19 sizes, in one session at tt_025C_1v80 and two at
ss_100C_1v60. One size is fatal, as given below.

============  ===========================  =========  =========  ================================
corner        model                        W um       L um       fatal lines
============  ===========================  =========  =========  ================================
ss_100C_1v60  sky130_fd_pr__pfet_01v8_hvt  0.42       0.5        Dsub = -0.0586198 is negative,
                                                                 Pclm = -0.145303 is not positive
============  ===========================  =========  =========  ================================

This size is used only by X1 and X6 of the kit's SPICE netlist of dlygate4sd3_1, the pull-ups of its
two middle stages, and its row stands open in ``signoff/pending`` as
``kitref:sim:dlygate4sd3_1/ss_100C_1v60``. The same size passes at tt_025C_1v80. Every other size
passes at both corners, and three print warnings only (Eta0 of nfet_01v8 at 0.42/0.18 um at tt and
at 0.42/0.15 um at ss, and A2, Pscbe2 and Pdibl2 of the fatal bin).

4 Results
=========

The figures below come from ``make extract models`` followed by ``python -m uprise.study.kitref
--workers 2``, at commit 5a7488f with no changes in the tree. The 28 runs and the two binned runs
took 7 min 19 s of wall time together with the extraction and the model check. The rows of each
corner are in order of mean delay, and every chain carried its pulse to t8. A row named binned is
the same chain on the binned models. The next table gives tt_025C_1v80.

=====================  =======  =======  =======  =========  =======  =======  =======
cell                   tplh     tphl     mean     imbalance  pulse    energy   lost_at
                       ps       ps       ps       %          ps       fJ
=====================  =======  =======  =======  =========  =======  =======  =======
dlymetal6s2s_1         113.8    151.5    132.7    37.32      301.5    74.57    0
clkdlybuf4s15_1        190.2    191.2    190.7    1.90       8.4      54.62    0
clkdlybuf4s15_2        188.4    205.6    197.0    8.92       137.8    62.80    0
clkdlybuf4s18_1        209.5    209.0    209.3    0.94       -3.8     56.71    0
clkdlybuf4s18_2        200.8    218.9    209.9    8.85       144.7    64.64    0
dlygate4sd1_1          212.3    256.0    234.1    20.67      349.4    44.49    0
dlymetal6s4s_1         205.3    288.6    246.9    38.54      666.1    74.73    0
dlygate4sd2_1          235.9    281.6    258.8    19.60      365.2    47.03    0
clkdlybuf4s25_1        270.1    264.7    267.4    2.14       -43.0    61.27    0
clkdlybuf4s25_2        269.3    286.7    278.0    6.61       139.4    69.46    0
dlymetal6s6s_1         274.8    411.9    343.4    41.47      1097.2   75.25    0
clkdlybuf4s50_1        526.4    463.3    494.8    13.13      -505.1   75.97    0
clkdlybuf4s50_2        534.5    521.2    527.9    3.45       -106.0   84.89    0
dlygate4sd3_1          608.4    621.3    614.8    2.18       102.6    60.91    0
dlygate4sd3_1 binned   585.6    590.2    587.9    0.89       37.1     61.61    0
=====================  =======  =======  =======  =========  =======  =======  =======

The next table gives ss_100C_1v60.

=====================  =========  =======  =======  =========  =======  =======  =======
cell                   tplh       tphl     mean     imbalance  pulse    energy   lost_at
                       ps         ps       ps       %          ps       fJ
=====================  =========  =======  =======  =========  =======  =======  =======
dlymetal6s2s_1         176.6      249.2    212.9    44.24      580.4    59.76    0
clkdlybuf4s15_1        293.8      295.7    294.7    2.31       15.0     43.87    0
clkdlybuf4s15_2        290.6      313.1    301.9    8.03       179.4    50.39    0
clkdlybuf4s18_1        324.8      324.8    324.8    1.38       0.1      45.40    0
clkdlybuf4s18_2        312.0      337.9    325.0    8.33       207.2    51.61    0
dlygate4sd1_1          350.7      430.2    390.5    22.85      635.9    35.61    0
dlymetal6s4s_1         321.3      476.4    398.9    44.33      1240.9   59.89    0
clkdlybuf4s25_1        415.5      409.0    412.2    1.74       -52.1    49.10    0
clkdlybuf4s25_2        412.1      438.4    425.3    6.47       210.9    55.44    0
dlygate4sd2_1          396.2      481.1    438.7    21.61      679.1    37.62    0
dlymetal6s6s_1         434.2      682.6    558.4    46.34      1987.2   60.28    0
clkdlybuf4s50_1        823.4      731.1    777.3    12.20      -738.2   60.37    0
clkdlybuf4s50_2        836.9      817.9    827.4    3.00       -152.3   67.19    0
dlygate4sd3_1          not valid  -        -        -          -        -        -
dlygate4sd3_1 binned   1144.7     1219.9   1182.3   6.45       601.7    48.00    0
=====================  =========  =======  =======  =========  =======  =======  =======

The ss_100C_1v60 row of dlygate4sd3_1 is not valid, because the ss_100C_1v60 bin of
sky130_fd_pr__pfet_01v8_hvt at W 0.42 um and L 0.5 um fails ngspice's model check (Dsub and Pclm
negative), which the bench's runs turn off with ng_nomodcheck.

Five cells meet the study's 5 % balance limit at tt_025C_1v80, where the limit is set
(clkdlybuf4s15_1, clkdlybuf4s18_1, clkdlybuf4s25_1, clkdlybuf4s50_2 and dlygate4sd3_1), and the
first four also stay under 5 % at ss_100C_1v60. dlygate4sd3_1 reads 6.45 % at ss_100C_1v60 on the
binned models. dlygate4sd1_1, dlygate4sd2_1 and the three dlymetal cells are 19.6 to 46.3 % out of
balance, with tphl the longer, so their pulse grows by up to 2.0 ns over eight cells.

At tt_025C_1v80, where both model libraries pass the check, the binned chain of dlygate4sd3_1 is
4.4 % faster in mean delay than the combined one (587.9 ps against 614.8 ps) and 1.3 points
better balanced. The binned figures are therefore close to, but not the same as, those of the
other rows, which all come from the combined models.

5 dlygate4sd3_1 at ss_100C_1v60
===============================

On the combined models this chain was the one cell that was not slower at ss_100C_1v60 than at
tt_025C_1v80 (603.4 ps against 614.8 ps, in the reading that is now marked not valid). The kit's
Liberty gives it about twice the delay at ss_100C_1v60 (cell_rise 0.974 ns against 0.500 ns at its
first grid point). The cause is the combined ss bin of the 0.42/0.5 um pfet_01v8_hvt in its middle
stages, which BSIM4 rejects for a negative Dsub and Pclm. With ng_nomodcheck set, ngspice simulates
that bin anyway. In a one-off session of the deck that the bench wrote in a signoff sim run of
dlygate4sd3_1 at ss_100C_1v60, with the option left out, ngspice stopped at the parameter check of
one of these pfets (X6 of the eighth cell in the extracted netlist). The binned models give 1182.3
ps at ss_100C_1v60 against 587.9 ps at tt_025C_1v80, a ratio of 2.01 beside the Liberty's 1.95. Note
that the binned runs use the same bench runner, with ng_nomodcheck set, so ``make models`` does not
judge the binned library. A one-off deck of the same form on the binned ss section, holding the 15
kit cell sizes, printed no fatal line and no parameter warning.
