===========
Uprise flow
===========

1 Flow
======

CI runs ``bash .ci/run`` on a clean clone. It checks the tools and calls ``make check``, whose
steps are given below in the order that they run. Each step prints its own wall time.

==========  =======================================================================================
step        runs
==========  =======================================================================================
venv        the virtual environment with the project and its test packages
pytest      every test of ``tests/``
views       ``make mag schematics lef verilog``
liberty     ``signoff extract`` of every cell, then the characteriser at both corners
models      ngspice's model check of every device size of the library and the kit's study cells
trial       ``make trial``, the drc of the abutment stack of the flavours
montecarlo  ``make montecarlo-check``, two mismatch samples of std_1's final column at ss, then the
            committed std_1 samples against the committed device-shift second reading
pulses      ``make pulses``, one pulse per case through each extracted cell and its Verilog view
signoff     ``signoff run signoff/uprise.toml``, every check and every fault, then the pending list
==========  =======================================================================================

Every own ngspice run has one thread and a folder of its own, and a pool of ``nproc`` workers takes
the runs. The characteriser starts each of its two phases (cells, then columns) with its longest
sessions, so that no long session is left to run alone at the end. signoff runs its checks side
by side on the same cores.

Each own deck selects the KLU solver in the ``.spiceinit`` of its folder. Each deck that does not
take signoff's header writes the kit's models as the statements of the combined library's
``.lib`` section, each include by its full path. ngspice loads a corner that way in 0.4 s, against
6.7 s through a ``.lib`` line, which the characteriser used to pay in each of its 38 sessions and
the model check in each of its sessions.

2 Time on two cores
===================

CI must end within 60 minutes, and it is held under 50 minutes on a machine of two cores. The
steps of a clean-clone run pinned to two cores (``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run``) are given below in seconds. The first column is the run of commit 90a2225 before the
cuts of section 4, and the second is the run of commit 63f3c6f after them, both with 19 cells and
six faults. The third is the run of commit 9764a5d, with the flavour cells, 25 cells and seven
faults, and the fourth the run of commit b8d6ca1, which adds the mismatch step. The last three ran
on an eight-core machine whose other cores were idle. Every run caught every fault and ended
``SIGNOFF OPEN``. The checks of the signoff step run side by side, so their times overlap.

==================  =======  =======  =======  =======
step                90a2225  63f3c6f  9764a5d  b8d6ca1
==================  =======  =======  =======  =======
venv                52       66       61       58
pytest              72       39       41       39
views               4        5        5        4
liberty             1216     489      339      333
models              18       2        2        1
trial                                 8        8
montecarlo                                     11
signoff             3233     1300     1025     950
  drc               195      113      64       64
  spec              2098     682      550      438
  logic             2159     729      609      485
  arcs              2670     1209     931      834
  faults            561      89       93       113
whole run           4595     1901     1481     1404
==================  =======  =======  =======  =======

The run of commit 63f3c6f took 31.7 minutes and 3593 s of CPU, 94 % of the two cores. The run of
commit b8d6ca1 took 23.4 minutes and 2628 s of CPU, also 94 % of them. It holds six cells more
and still took less time in every long step and less CPU in all. Nothing in the change makes a
cell cheaper, so the machine ran faster in this session, and the columns compare only within that
spread.

3 CPU per check and cell
========================

``make cost`` runs each check of signoff on a copy of the configuration that lists one cell,
each study bench on its own rows, and the characteriser with one worker, every run pinned to one
core. The CPU seconds (user and system) of each run at commit 63f3c6f are given below, from
``make cost CORES=4-7`` with four runs side by side on an eight-core machine. The last column is
the same checks without liberty at commit 90a2225, measured the same way. Both tables carry the
noise of their neighbours: the arcs check of uprise_col8_stk_1 alone on an idle machine took
134 s, against 176 s and 240 s in the two tables, so a difference of less than a third between
them is not a result. Every check passed in every run.

=============  =====  ====  ====  ====  ========  =====  =====  =======  =====  =======
cell           drc    lvs   pex   lef   original  logic  arcs   liberty  total  90a2225
=============  =====  ====  ====  ====  ========  =====  =====  =======  =====  =======
endcap_1       12.3   3.1   4.0   2.3   3.0       5.9    1.6    1        33     28
clkbuf_1       12.2   4.8   7.0   2.9   4.2       10.0   7.5    7        56     42
clkbuf_stk_1   13.2   5.1   7.0   3.0   4.1       9.6    7.8    26       76     44
clkbuf_cap_1   12.2   5.0   7.3   3.3   4.1       9.8    7.3    11       60     44
clkbuf_2       13.2   4.7   6.6   2.8   3.9       9.9    7.5    9        58     41
clkbuf_stk_2   12.8   4.9   6.7   3.0   4.1       9.9    9.2    35       86     44
clkbuf_cap_2   13.4   4.9   6.8   2.8   4.0       9.9    6.6    12       60     42
dly4_std_1     13.3   4.8   6.7   2.9   4.0       10.0   8.0    16       66     44
dly4_stk_1     13.0   5.0   7.1   3.3   4.3       10.0   9.2    54       106    43
dly4_cap_1     13.3   5.1   6.8   3.1   4.2       9.8    8.6    34       85     49
dly4_std_2     13.2   5.2   7.0   3.2   4.0       10.1   8.2    16       67     43
dly4_stk_2     12.6   5.0   6.7   2.8   4.2       10.2   9.9    65       116    46
dly4_cap_2     12.6   5.2   7.0   3.0   4.2       10.1   10.0   28       80     46
col8_std_1     13.9   5.2   7.4   3.1   4.2       22.2   71.5   29       157    106
col8_stk_1     13.7   5.5   7.8   3.3   4.3       56.3   240.4  137      468    245
col8_cap_1     14.1   5.6   7.6   3.4   4.3       38.9   146.0  75       295    175
col8_std_2     14.2   5.5   7.4   3.1   4.3       25.8   93.9   39       193    128
col8_stk_2     13.3   5.5   8.1   3.0   4.3       66.8   333.3  186      620    325
col8_cap_2     14.0   5.1   8.3   3.4   4.2       39.8   182.0  87       344    180
sum            251    95    133   58    78        375    1169   867      3025   2034
=============  =====  ====  ====  ====  ========  =====  =====  =======  =====  =======

Each study bench runs its column at both corners, with the tap-loaded copy beside the bare one.
Its CPU seconds, from the same two measurements, are given below.

======  =======  =======
bench   90a2225  63f3c6f
======  =======  =======
std_1   269      110
stk_1   888      209
cap_1   701      189
std_2   364      140
stk_2   1344     268
cap_2   874      213
endcap  4        6
sum     4444     1135
======  =======  =======

The faults check cannot be timed alone, because signoff plants every fault and runs the clean
checks again whenever it runs without them. It took 89 s of wall time in the two-core run.

4 Cuts
======

The cuts below were made without dropping or easing any check, limit, corner, cell or fault. Each
one's effect was measured on the runs named.

- KLU in every own deck, 2.5 times faster on the std_1 study bench at tt (112 s to 45 s) and 3.4
  times on stk_1 at ss (388 s to 116 s), with every figure equal to the last printed digit.
  Section 5 compares the two solvers on every kind of own deck.
- The models written out of their ``.lib`` section, 6.2 s less in each own session.
- The cells' transients last for their own timing and energy rather than a fixed 2 ns, at a 2 ps
  step rather than 1 ps (Uprise Liberty and Verilog, section 1). With the other cuts,
  uprise_dly4_std_1 at tt took 6.3 s against 21.3 s on an idle machine, with delays within
  0.05 % and transitions within 0.2 %.
- The study bench reads the second period after one settling period, rather than the third
  after two (Uprise study bench, section 1): 87 s against 116 s for stk_1 at ss, with rise
  minus fall moved by 0.0005 ps.
- The logic fault is judged on the cut cell (``fails = "logic:uprise_dly4_std_1"``), 5 s against
  146 s for the logic check of every cell, and ``make slices`` runs the bare copy of the column,
  the only one that it reads.

The study figures of the runs agree. Between the eight-core CI run of commit 90a2225 and the
two-core run of commit 63f3c6f every imbalance moved by at most 0.00002 points, every rise minus
fall by at most 0.0005 ps, every energy by at most 0.06 % and every delay against its Liberty by
at most 0.03 %. The energy against the Liberty of the stacked slices moved by up to 0.5 %, because
their Liberty energy now runs to the end of their stacks' recharge.

The columns' logic vectors were not shortened. signoff takes a vector's length from the Liberty
and holds ``step_ns`` as its least value, so a shorter ``step_ns`` on uprise_col8_stk_1 left its
vectors at 29.2 ns at ss.

5 KLU against ngspice's own solver
==================================

``python -m uprise.solver FOLDER ...`` runs the deck of an own run folder again without KLU, in a
sibling folder, and compares every value that the two runs print. One folder of each kind of deck
was compared, from the CI runs of commits 15a9906 and 63f3c6f and from one-off runs of ``make
irsim``, ``python -m uprise.study.edges``, ``python -m uprise.study.pincap`` and ``signoff sim
signoff/kitref.toml clkdlybuf4s18_1`` at commit 15a9906. The results are given below.

=================================  =============================  ======  ==================
deck                               folder                         values  largest difference
=================================  =============================  ======  ==================
characteriser, cell                uprise_dly4_std_1, tt          386     6.7e-7 (leakage)
characteriser, first session       uprise_dly4_std_1, tt          426     6.7e-7 (leakage)
characteriser, stacked cell        uprise_dly4_stk_1, ss          386     3.7e-7 (leakage)
characteriser, column              uprise_col8_std_1, ss          82      0
study bench                        std_1, tt                      125     5.5e-7 (leakage)
study bench, kit chain             clkdlybuf4s18_1, tt            125     3.5e-5 (leakage)
end cap bench                      endcap, tt                     2       see below
model check                        tt, first session              29      0
edges of a column                  uprise_col8_std_1, tt          61      0
pin capacitance                    uprise_dly4_std_1, tt          3       0
IRSIM operating points             tt_025C_1v80                   6       0
=================================  =============================  ======  ==================

Every delay, transition, charge and capacitance agreed to the seventh digit. The end cap's decap
was equal, and its leakage read 0.17 fA with KLU and 0.22 fA without. Both are at the simulator's
floor, under a limit of 1 pW, so the difference is noise and not a change of the figure.

6 Budget of the later cells
===========================

The plan has 27 cells once uprise_div2_1 and uprise_cmux_1 are built. The run of commit b8d6ca1
took 1404 s on two cores with 25 cells, so about 1600 s of wall time remain under 50 minutes and
about 2200 s under 60 minutes, for all the checks, characterisation and study benches of the two
sequential cells and their faults. A sequential cell's arcs check searches its constraints at two
corners, so the issue that builds each must measure its cost with ``make cost`` and report its
two-core run.

7 Mismatch run
==============

``make montecarlo`` is not part of CI, and it must finish within 30 minutes on eight cores at 50
samples or more. It runs 80 blocks of ten samples (the eight final columns and the nearest kit
cell of each, eight to a chain), then 44 device-table decks of 200 instances and the 17 runs of
the second reading, each in a pool of ``nproc`` workers. The run of commit 5171cc5 took 12.7
minutes on the eight-core machine, which leaves room for the clock paths of the divider and the
mux that the plan adds to it.

``make sizing``, the mismatch sizing sweep of the std slice, is not part of CI either. Its run of
commit 8aa32b2 drew, checked and extracted 13 points and ran 26 nominal benches and 26 blocks of ten
mismatch samples in 8.1 minutes on the eight-core machine.
