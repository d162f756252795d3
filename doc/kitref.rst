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

The figures below come from ``make kitref``, run by ``make study`` at commit dff9af6. The rows of
each corner are in order of mean delay, and every chain carried its pulse to t8. A row named binned
is the same chain on the binned models. The next table gives tt_025C_1v80.

====================  =====  =====  =====  =========  ======  ======  =======
cell                  tplh   tphl   mean   imbalance  pulse   energy  lost_at
                      ps     ps     ps     %          ps      fJ
====================  =====  =====  =====  =========  ======  ======  =======
dlymetal6s2s_1        113.9  151.7  132.8  38.59      302.3   74.56   0
clkdlybuf4s15_1       190.2  191.4  190.8  2.69       9.3     54.62   0
clkdlybuf4s15_2       188.4  205.8  197.1  9.50       139.2   62.81   0
clkdlybuf4s18_1       209.6  209.2  209.4  1.66       -2.8    56.71   0
clkdlybuf4s18_2       200.8  219.1  210.0  9.25       146.0   64.65   0
dlygate4sd1_1         212.4  256.2  234.3  21.34      350.2   44.49   0
dlymetal6s4s_1        205.4  288.8  247.1  39.22      666.8   74.72   0
dlygate4sd2_1         236.0  281.8  258.9  20.21      366.0   47.03   0
clkdlybuf4s25_1       270.2  264.9  267.5  2.14       -42.0   61.27   0
clkdlybuf4s25_2       269.3  286.9  278.1  6.55       140.8   69.47   0
dlymetal6s6s_1        274.9  412.1  343.5  41.92      1098.1  75.25   0
clkdlybuf4s50_1       526.5  463.5  495.0  12.81      -504.0  75.97   0
clkdlybuf4s50_2       534.5  521.5  528.0  3.16       -104.6  84.90   0
dlygate4sd3_1         608.6  621.5  615.1  2.19       103.5   60.91   0
dlygate4sd3_1 binned  585.7  590.4  588.1  0.89       37.6    61.60   0
====================  =====  =====  =====  =========  ======  ======  =======

The next table gives ss_100C_1v60.

====================  =========  ======  ======  =========  ======  ======  =======
cell                  tplh       tphl    mean    imbalance  pulse   energy  lost_at
                      ps         ps      ps      %          ps      fJ
====================  =========  ======  ======  =========  ======  ======  =======
dlymetal6s2s_1        176.7      249.5   213.1   45.68      582.4   59.75   0
clkdlybuf4s15_1       293.9      296.0   295.0   3.27       17.2    43.86   0
clkdlybuf4s15_2       290.6      313.4   302.0   8.94       182.0   50.39   0
clkdlybuf4s18_1       324.9      325.2   325.0   2.26       2.3     45.39   0
clkdlybuf4s18_2       312.0      338.3   325.1   9.18       209.8   51.61   0
dlygate4sd1_1         350.8      430.6   390.7   23.58      637.9   35.60   0
dlymetal6s4s_1        321.4      476.8   399.1   45.08      1242.9  59.87   0
clkdlybuf4s25_1       415.6      409.4   412.5   1.74       -49.7   49.09   0
clkdlybuf4s25_2       412.1      438.8   425.4   6.71       213.6   55.44   0
dlygate4sd2_1         396.3      481.5   438.9   22.27      681.1   37.60   0
dlymetal6s6s_1        434.4      683.0   558.7   46.86      1989.4  60.27   0
clkdlybuf4s50_1       823.5      731.6   777.6   11.89      -735.7  60.37   0
clkdlybuf4s50_2       837.0      818.3   827.6   2.65       -149.6  67.19   0
dlygate4sd3_1         not valid  -       -       -          -       -       -
dlygate4sd3_1 binned  1145.0     1220.4  1182.7  6.45       603.0   47.96   0
====================  =========  ======  ======  =========  ======  ======  =======

The ss_100C_1v60 row of dlygate4sd3_1 is not valid, because the ss_100C_1v60 bin of
sky130_fd_pr__pfet_01v8_hvt at W 0.42 um and L 0.5 um fails ngspice's model check (Dsub and Pclm
negative), which the bench's runs turn off with ng_nomodcheck.

Five cells meet the study's 5 % balance limit at tt_025C_1v80, where the limit is set
(clkdlybuf4s15_1, clkdlybuf4s18_1, clkdlybuf4s25_1, clkdlybuf4s50_2 and dlygate4sd3_1), and the
first four also stay under 5 % at ss_100C_1v60. dlygate4sd3_1 reads 6.45 % at ss_100C_1v60 on the
binned models. dlygate4sd1_1, dlygate4sd2_1 and the three dlymetal cells are 20.2 to 46.9 % out of
balance, with tphl the longer, so their pulse grows by up to 2.0 ns over eight cells.

The chains stand between two uprise_clkbuf_1, which changed in this release to carry std_1's stage
1 and a trim comb (frame chapter, section 4). Against the run of commit 5a7488f the worst slices
moved by up to 1.4 points (dlymetal6s2s_1 at ss_100C_1v60) and the delays by at most 0.5 ps, because
the first and last cell of a chain see the buffers' new edge and load.

At tt_025C_1v80, where both model libraries pass the check, the binned chain of dlygate4sd3_1 is
4.4 % faster in mean delay than the combined one (588.1 ps against 615.1 ps) and 1.3 points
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
one of these pfets (X6 of the eighth cell in the extracted netlist). The binned models give 1182.7
ps at ss_100C_1v60 against 588.1 ps at tt_025C_1v80 (commit dff9af6), a ratio of 2.01 beside the
Liberty's 1.95. Note
that the binned runs use the same bench runner, with ng_nomodcheck set, so ``make models`` does not
judge the binned library. A one-off deck of the same form on the binned ss section, holding the 15
kit cell sizes, printed no fatal line and no parameter warning.
