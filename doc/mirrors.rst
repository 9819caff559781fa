mirrors
=======

The default mirrors are 1:1 current mirrors with four units a side, drawn in NMOS (suffix ``_n``) and in PMOS (suffix ``_p``).
Other sizes, unit counts and ratios come from the ``mirror`` function (doc/primitives.rst), whose patterns keep to the rules below.
Units marked A form the input diode and units marked B the output.
The simple mirror has the gates of both sides on ``in``.
The cascode mirror adds a cascode unit above every mirror unit, with its gate on ``vcas``, and the mirror gates stay on ``in``, which is the drain of the input cascode.
The two nodes between mirror and cascode units stay inside the cell.
The PMOS common-centroid mirror is the form that the channel uses for Mrep and Mg.

Every unit is drawn by the kit's own device generator in a diffusion of its own.
The rows carry a dummy of the same size at both ends, and each dummy has its drain, gate and source on the rail of its polarity (``vss`` for NMOS, ``vdd`` for PMOS).
LVS therefore drops the dummies, and the schematic lists them too.
The rows are placed by the array placer that the matched pair and the channel will share (``centroidcells/layout/array.py``), and the patterns and sizes are kept in ``centroidcells/cells/mirror.py`` and the kit files, where the netlist templates read them as well.

Patterns
--------

Rows are given from the top, as they are drawn.
In the cascode cells the cascode rows, with the same pattern, sit above the mirror rows.

.. list-table::
   :header-rows: 1

   * - cell
     - mirror rows
     - cascode rows
     - devices (dummies)
   * - mirror_simple_ic
     - DABABABABD
     - none
     - 10 (2)
   * - mirror_simple_cc
     - DABBAD over DBAABD
     - none
     - 12 (4)
   * - mirror_cascode_ic
     - DABABABABD
     - DABABABABD
     - 20 (4)
   * - mirror_cascode_cc
     - DABBAD over DBAABD
     - DABBAD over DBAABD
     - 24 (8)

The placer refuses a common-centroid pattern in which the centre of any letter differs from the centre of its rows, unit counts other than the cell's, a letter that has no nets, a row without a dummy at each end, and a unit under the kit's minimum size.

Sources and drains drop on first metal to second-metal tracks under their row, and gates rise to tracks above it.
The tracks of each net meet on a vertical first-metal spine beside the array, where the ports are labelled.
The rail's spine is the innermost on the left and runs on to the ring.

Rings
-----

The NMOS cells are surrounded by a closed p+ tap ring on ``vss`` (``rings.psub``).
The PMOS cells are surrounded by an n-tap ring on ``vdd`` (``rings.nwell``), and one n-well is filled over the ring and everything inside it.
The ring follows the polarity, and the ring check reads it from the cell.
The cascode cells also have a tap strip of the ring's kind between the mirror rows and the cascode rows, tied to the rail's spine.
Without it, the middle rows of the four-row PMOS cell on SKY130 lie more than the 15 um of the latch-up rule LU.3 from an n-tap.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - in
     - input
     - input current, into the diode side (gates and drain of the A units, or of the A cascodes)
   * - out
     - output
     - mirrored current
   * - vcas
     - input
     - cascode gate bias, cascode cells only
   * - vss
     - supply
     - source of the NMOS units, substrate ring and dummies
   * - vdd
     - supply
     - source of the PMOS units, n-well ring and dummies

Counted from the rail, ``vcas`` must be at least the cascode's gate-source voltage plus the mirror's saturation voltage, to keep the mirror units saturated.
It must also be at most the mirror's gate-source voltage plus the cascode's gate-source voltage less its saturation voltage, to keep the input cascode saturated.
A fixed ``vcas`` cannot meet both from 1 to 10 uA over the corners on either kit, so the cascode bias must track the input, as a replica does.
The mirror bench holds ``vcas`` at a fixed offset beyond ``in``: 0.45 V at 10 uA and 0.3 V at 1 uA for NMOS on SKY130, 0.25 V and 0.14 V on SG13G2, and 0.21 V and 0.3 V for PMOS on SKY130, 0.3 V and 0.24 V on SG13G2.
On SKY130 at 10 uA the PMOS cascode gates then sit at ``vss``, which is as low as they can go.

Sizes
-----

The default sizes are read from ``[cells.mirror_n]`` and ``[cells.mirror_p]`` in ``centroidcells/kits/KIT.toml``, with the same values in both kits.
The overdrive is 2 I/gm of one diode-connected side at 10 uA, from an ngspice DC sweep at the typical corner and 27 C.

.. list-table::
   :header-rows: 1

   * - units
     - unit W/L (um)
     - one side W/L (um)
     - gate area a side (um2)
     - overdrive at 10 uA, sky130 / sg13g2 (V)
   * - PMOS mirror
     - 6 / 3
     - 24 / 3
     - 72
     - 0.21 / 0.20
   * - PMOS cascode
     - 6 / 1
     - 24 / 1
     - 24
     - 0.15 / 0.13
   * - NMOS mirror
     - 1.5 / 4
     - 6 / 4
     - 24
     - 0.24 / 0.21
   * - NMOS cascode
     - 1.5 / 1
     - 6 / 1
     - 6
     - 0.14 / 0.13

Mrep and Mg need at least 64 um2 a side and an overdrive near 0.2 V at 10 uA, which the PMOS mirror meets with 72 um2 at 3 um length.
``tests/test_mirror.py`` checks the overdrive on the PMOS common-centroid schematic of both kits.
The NMOS mirrors bias the channel with 1 to 10 uA, and their long units keep a similar overdrive at 10 uA for matching and output resistance.
The cascodes keep the width of their mirror units at 1 um length, because their mismatch is divided by the gain of the cascode and a lower overdrive leaves more headroom.
At 10 uA the PMOS side has a source-gate voltage of 1.22 V on SKY130 and 0.54 V on SG13G2, and the NMOS side a gate-source voltage of 0.77 V and 0.39 V.

Figures
-------

The figures below come from ``signoff run signoff/KIT.toml`` on the built cells of the commit that adds the Matching section.
DRC, LVS and PEX pass for all eight cells on both kits, and the ring check finds every ring closed.

.. list-table::
   :header-rows: 1

   * - cell
     - area, sky130 / sg13g2 (um2)
     - wiring capacitance, sky130 / sg13g2 (fF)
   * - mirror_simple_ic_n
     - 418 / 422
     - 38.3 / 51.0
   * - mirror_simple_ic_p
     - 606 / 661
     - 117 / 60.0
   * - mirror_simple_cc_n
     - 449 / 458
     - 38.9 / 53.0
   * - mirror_simple_cc_p
     - 695 / 754
     - 128 / 64.9
   * - mirror_cascode_ic_n
     - 842 / 873
     - 73.4 / 98.3
   * - mirror_cascode_ic_p
     - 1226 / 1341
     - 241 / 121
   * - mirror_cascode_cc_n
     - 958 / 1001
     - 79.2 / 106
   * - mirror_cascode_cc_p
     - 1471 / 1603
     - 279 / 135

On SKY130 the PMOS wiring capacitance includes the n-well to substrate capacitance of ``vdd``, which SG13G2's extraction does not report.

Matching
--------

The mirror bench (``benches/mirror.sp.j2``) drives every cell with 10 uA and then 1 uA, with the output held at the middle of its compliance range.
The output sits 1.1 V from the rail for the simple mirrors on SKY130 (1.3 V and 1.2 V for the NMOS and PMOS cascodes), and 0.75 V (0.95 V) on SG13G2.
It prints the output-to-input ratio at 10 uA and the larger ratio error of the two currents.
Its stretch rows hold the ratio error to 1 % at every corner and the sigma over mean of the ratio at 10 uA to 1.06 % over 40 fixed-seed samples at tt.
Both limits come from the gain mismatch row of the channel, a sigma over mean of 1.5 %.
Mrep against Mg, the PMOS common-centroid mirror, sets that gain, and half of the row's variance is given to it, so 1.5 % / sqrt(2) = 1.06 %.
Channels of one tile sit at different output voltages, and the systematic ratio error between input and output must stay below about the same 1 %.

The table gives the extracted figures of ``signoff run signoff/KIT.toml`` on the built cells of the commit that adds this section (worst corner of eleven for the error, 40 samples at tt for sigma).

.. list-table::
   :header-rows: 1

   * - cell
     - ratio error, sky130 (%)
     - ratio error, sg13g2 (%)
     - sigma over mean, sky130 (%)
     - sigma over mean, sg13g2 (%)
   * - mirror_simple_ic_n
     - 3.87 (sf_cold)
     - 26.5 (ff_hot)
     - 0.92
     - 1.22
   * - mirror_simple_cc_n
     - 3.87 (sf_cold)
     - 26.5 (ff_hot)
     - 0.84
     - 1.08
   * - mirror_simple_ic_p
     - 0.22 (fs_hot)
     - 1.92 (ff_cold)
     - 0.80
     - 0.30
   * - mirror_simple_cc_p
     - 0.22 (fs_hot)
     - 1.92 (ff_cold)
     - 0.90
     - 0.36
   * - mirror_cascode_ic_n
     - 0.055 (sf_hot)
     - 3.11 (ff_hot)
     - 0.85
     - 0.99
   * - mirror_cascode_cc_n
     - 0.055 (sf_hot)
     - 3.11 (ff_hot)
     - 0.92
     - 0.98
   * - mirror_cascode_ic_p
     - 0.004 (fs_hot)
     - 0.11 (ff_hot)
     - 1.08
     - 0.39
   * - mirror_cascode_cc_p
     - 0.004 (fs_hot)
     - 0.11 (ff_hot)
     - 0.99
     - 0.35

The common-centroid cells were expected to beat the interdigitated ones, and in this run they do so in only four of the eight pairs.
The kits' Monte Carlo models draw every device's mismatch independently of its place, so both forms have the same expected sigma, and the differences above are within the roughly 11 % uncertainty of a sigma over 40 samples.
What the common-centroid pattern removes is a linear gradient across the array, which the models do not contain.
In the interdigitated row ``DABABABABD`` the centre of the B units lies one unit pitch from that of the A units (``centroid_offset`` in ``centroidcells/cells/array.py``), so a linear gradient of threshold appears in full over one pitch.
In ``DABBAD`` over ``DBAABD`` both centres coincide and a linear gradient cancels.
The ratio error is the same in both forms because it is systematic: the input side sits at its gate-source voltage and the output at mid compliance, and on SG13G2 the drain-induced barrier lowering of the lv devices at 1 uA sets a ratio error of 26 % for the simple NMOS mirror.
The cascode divides it by the cascode's gain, and the misses are rows of ``signoff/pending``.

The lowest output of the NMOS cascode mirror at 10 uA is compared with the fixed biased cascode of (D.19) in ``doc/headroom.rst``.

Attempts on the open rows
-------------------------

The rows of ``signoff/pending`` that the default mirrors miss were given at most three attempts each with other sizes.
The attempts are candidates only, and the default sizes and cells are unchanged.
The remedies were taken in the usual order of longer units, a larger overdrive and more units.
More units leave a systematic ratio error unchanged, so the third attempt of a ratio row takes length and overdrive further instead.
The bench is the one of the Matching section (10 and 1 uA, the output at mid compliance, the same cascode offsets, 40 fixed-seed samples at tt), and only the cell changes.

The candidates are listed in ``attempts/mirror.toml``, each with the default mirror it is an attempt on, its sizes, its run key on each kit and the rows it is measured on.
``make attempts`` builds the eight default mirrors and the candidates of each kit under ``build/attempts`` with the project's own generators, and renders the mirror bench template with the default cells first and the candidates after them, each under its key with a suffix ``_aN`` (``build/attempts/KIT/benches/mirror.sp``).
It writes the configuration ``build/attempts/mirror_KIT.toml``, which includes the kit's limits file and lists these cells and their rows only, with the limits of the default cell's rows in ``signoff/KIT.toml`` (``python -m centroidcells.attempts --kit KIT``).
It then runs

.. code-block:: sh

   signoff sim build/attempts/mirror_KIT.toml mirror -j 2 --out build/attempts/sim/KIT

on the extracted cells, where the ratio error is the worst of the eleven corners and sigma over mean comes from the 40 samples at tt.
The target runs outside CI, and no size is signed off on it.
The figures in the tables come from ``make attempts`` on commit 32d96d0.

The deck takes the candidates in the order of their run keys, and each sample draws mismatch device by device in that order.
A new candidate must therefore take the next free key of its kit, because a candidate placed earlier would change the sigma over mean of every candidate after it.
The default cells come first and draw the same mismatch as in the signoff run, and the tables give the signoff run's figures for them.
In the attempts run a few of these differ from the signoff run's in the fifth or sixth digit, at most 0.108339 % against 0.108316 % for ``mirror_cascode_cc_p`` at ff_hot on SG13G2.
The operating point of the whole deck is solved at once, so the candidates beside the defaults change where its iterations stop.
Before the first of these runs, most candidates were run on their schematic netlists in a copy of the signoff deck of each corner (``build/attempts/runs``), and those ratio errors agree with the extracted ones within 0.001 %.
The schematic sigma over mean differs even for a default cell (0.79 % against 1.08 % for ``mirror_simple_cc_n`` on SG13G2), because the models draw mismatch in the order of the devices in the netlist.
The misses of 1.08 % against 1.06 % therefore lie well within the uncertainty of 40 samples.

In the tables, sizes give W/L of one mirror unit in um and the number of units a side.
Sigma over mean is given for every candidate, since each cell has both rows.
The run column gives the candidate's key in the sky130 and sg13g2 runs, and a dash marks a kit on which the attempt was not run.

.. list-table:: mirror_simple_ic_n, ratio error
   :header-rows: 1

   * - attempt
     - sizes
     - ratio error, sky130 (%)
     - ratio error, sg13g2 (%)
     - sigma over mean, sky130 / sg13g2 (%)
     - run
   * - default
     - 1.5/4, 4
     - 3.87 (sf_cold)
     - 26.5 (ff_hot)
     - 0.92 / 1.22
     - signoff run
   * - 1, longer units
     - 1.5/8, 4
     - 2.17 (sf_cold)
     - 16.9 (ff_cold)
     - 0.455 / 0.633
     - a9 / a9
   * - 2, larger overdrive
     - 0.5/8, 4
     - 0.759 (sf_cold)
     - 8.81 (ff_cold)
     - 0.486 / 0.794
     - a11 / a11
   * - 3, both further
     - 0.3/16, 4
     - under the 0.42 um minimum width
     - 5.65 (ss_hot)
     - \- / 0.937
     - \- / a13

.. list-table:: mirror_simple_cc_n, ratio error
   :header-rows: 1

   * - attempt
     - sizes
     - ratio error, sky130 (%)
     - ratio error, sg13g2 (%)
     - sigma over mean, sky130 / sg13g2 (%)
     - run
   * - default
     - 1.5/4, 4
     - 3.87 (sf_cold)
     - 26.5 (ff_hot)
     - 0.84 / 1.08
     - signoff run
   * - 1, longer units
     - 1.5/8, 4
     - 2.17 (sf_cold)
     - 16.9 (ff_cold)
     - 0.405 / 0.541
     - a10 / a10
   * - 2, larger overdrive
     - 0.5/8, 4
     - 0.759 (sf_cold)
     - 8.81 (ff_cold)
     - 0.451 / 0.881
     - a12 / a12
   * - 3, both further
     - 0.3/16, 4
     - under the 0.42 um minimum width
     - 5.65 (ss_hot)
     - \- / 1.11
     - \- / a14

.. list-table:: mirror_simple_ic_p, ratio error
   :header-rows: 1

   * - attempt
     - sizes
     - ratio error, sky130 (%)
     - ratio error, sg13g2 (%)
     - sigma over mean, sky130 / sg13g2 (%)
     - run
   * - default
     - 6/3, 4
     - 0.22 (fs_hot)
     - 1.92 (ff_cold)
     - 0.80 / 0.30
     - signoff run
   * - 1, longer units
     - 6/6, 4
     - \-
     - 1.21 (ff_cold)
     - \- / 0.202
     - \- / a15
   * - 2, larger overdrive
     - 3/6, 4
     - \-
     - 1.05 (ff_cold)
     - \- / 0.226
     - \- / a17
   * - 3, longer still
     - 3/12, 4
     - 0.088 (sf_cold)
     - 0.493 (ff_cold)
     - 0.281 / 0.139
     - a13 / a19

.. list-table:: mirror_simple_cc_p, ratio error
   :header-rows: 1

   * - attempt
     - sizes
     - ratio error, sky130 (%)
     - ratio error, sg13g2 (%)
     - sigma over mean, sky130 / sg13g2 (%)
     - run
   * - default
     - 6/3, 4
     - 0.22 (fs_hot)
     - 1.92 (ff_cold)
     - 0.90 / 0.36
     - signoff run
   * - 1, longer units
     - 6/6, 4
     - \-
     - 1.21 (ff_cold)
     - \- / 0.167
     - \- / a16
   * - 2, larger overdrive
     - 3/6, 4
     - \-
     - 1.05 (ff_cold)
     - \- / 0.270
     - \- / a18
   * - 3, longer still
     - 3/12, 4
     - 0.088 (sf_cold)
     - 0.493 (ff_cold)
     - 0.255 / 0.118
     - a14 / a20

The cascode candidates keep the default cascode units of 1.5/1 um.

.. list-table:: mirror_cascode_ic_n, ratio error
   :header-rows: 1

   * - attempt
     - sizes
     - ratio error, sky130 (%)
     - ratio error, sg13g2 (%)
     - sigma over mean, sky130 / sg13g2 (%)
     - run
   * - default
     - 1.5/4, 4
     - 0.055 (sf_hot)
     - 3.11 (ff_hot)
     - 0.85 / 0.99
     - signoff run
   * - 1, longer units
     - 1.5/8, 4
     - 0.031 (sf_cold)
     - 1.80 (ff_hot)
     - 0.451 / 0.674
     - a15 / a21
   * - 2, larger overdrive
     - 0.5/8, 4
     - 0.018 (sf_hot)
     - 0.870 (ff_hot)
     - 0.491 / 0.667
     - a17 / a23

.. list-table:: mirror_cascode_cc_n, ratio error
   :header-rows: 1

   * - attempt
     - sizes
     - ratio error, sky130 (%)
     - ratio error, sg13g2 (%)
     - sigma over mean, sky130 / sg13g2 (%)
     - run
   * - default
     - 1.5/4, 4
     - 0.055 (sf_hot)
     - 3.11 (ff_hot)
     - 0.92 / 0.98
     - signoff run
   * - 1, longer units
     - 1.5/8, 4
     - 0.031 (sf_cold)
     - 1.80 (ff_hot)
     - 0.456 / 0.603
     - a16 / a22
   * - 2, larger overdrive
     - 0.5/8, 4
     - 0.018 (sf_hot)
     - 0.870 (ff_hot)
     - 0.599 / 0.757
     - a18 / a24

.. list-table:: mirror_simple_ic_n, mismatch
   :header-rows: 1

   * - attempt
     - sizes
     - sigma over mean, sky130 (%)
     - sigma over mean, sg13g2 (%)
     - ratio error, sky130 / sg13g2 (%)
     - run
   * - default
     - 1.5/4, 4
     - 0.92
     - 1.22
     - 3.87 / 26.5
     - signoff run
   * - 1, longer units
     - 1.5/8, 4
     - 0.455
     - 0.633
     - 2.17 / 16.9
     - a9 / a9

.. list-table:: mirror_simple_cc_n, mismatch
   :header-rows: 1

   * - attempt
     - sizes
     - sigma over mean, sky130 (%)
     - sigma over mean, sg13g2 (%)
     - ratio error, sky130 / sg13g2 (%)
     - run
   * - default
     - 1.5/4, 4
     - 0.84
     - 1.08
     - 3.87 / 26.5
     - signoff run
   * - 1, longer units
     - 1.5/8, 4
     - 0.405
     - 0.541
     - 2.17 / 16.9
     - a10 / a10

.. list-table:: mirror_cascode_ic_p, mismatch
   :header-rows: 1

   * - attempt
     - sizes
     - sigma over mean, sky130 (%)
     - sigma over mean, sg13g2 (%)
     - ratio error, sky130 / sg13g2 (%)
     - run
   * - default
     - 6/3, cascode 6/1, 4
     - 1.08
     - 0.39
     - 0.004 / 0.11
     - signoff run
   * - 1, longer units
     - 6/6, cascode 6/1, 4
     - 0.504
     - 0.201
     - 0.0035 / 0.053
     - a19 / a25

Every row but one is met by a candidate, and the mismatch rows by the first attempt.
On SKY130 the 0.5/8 um simple NMOS cell meets both rows of its form.
The simple NMOS mirror on SG13G2 stays open at 5.65 %.
With 0.3/16 um units its 10 uA ratio falls to 0.943 at ss_hot, so the diode side then sits above the 0.75 V of the output, and a longer or narrower unit would raise it further.
The cascode NMOS mirror of the same kit meets the row with 0.5/8 um units.

Every remedy raises the overdrive, which costs headroom.
The table gives 2 I/gm of one diode-connected side at 10 uA, from the DC sweep of ``tests/test_mirror.py`` (tt, 27 C) on the common-centroid schematics.

.. list-table::
   :header-rows: 1

   * - cell
     - unit W/L (um)
     - overdrive at 10 uA, sky130 / sg13g2 (V)
   * - NMOS default
     - 1.5/4
     - 0.25 / 0.21
   * - NMOS candidate
     - 1.5/8
     - 0.37 / 0.29
   * - NMOS candidate
     - 0.5/8
     - 0.73 / 0.49
   * - NMOS candidate
     - 0.3/16
     - \- / 1.00
   * - PMOS default
     - 6/3
     - 0.21 / 0.19
   * - PMOS candidate
     - 3/12
     - 0.58 / 0.52

The 3/12 um PMOS cell meets the ratio rows with 144 um2 a side, but at nearly three times the overdrive near 0.2 V for which Mrep and Mg are sized.
Whether any candidate replaces a default is decided in a separate step, together with the channel, the LEF views, the symbols and the datasheets that depend on the default cells.
