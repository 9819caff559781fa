channel
=======

The channel is the photodiode readout of the library: a photodiode with a current-mode transintegrator and current-mode double sampling (Large-Area Photosensing in CMOS, Chapter 7.4).
The photodiode integrates onto ``pd``, which the reset gate ties to the reset level on ``iset`` and then leaves floating.
The PMOS transconductor Mg has its gate on ``pd`` and its drain on the cascode Mgc, whose drain ``x`` is the copier's input.
Right after the reset is released the copier stores the drain current of Mg, and in hold it sinks that stored current, so the current leaving ``out`` through the read gate is the present current of Mg less the stored one.
The reset level, the reset charge, the offset of Mg and the copier's own mismatch cancel, and what remains is the copier's sampling noise, its charge injection and whatever current reaches ``pd`` or ``g1`` during the read.
Mg's source is vdd and ``pd`` floats against vss, so a change of vdd between the copy and the read is read as the same change of ``pd``.

The reset level is set by Mrep, a diode-connected PMOS on ``iset`` that carries the programming current of 1 to 10 uA.
Mrep and Mg are the two sides of one common-centroid PMOS pair (``matched_pair`` with its n-well on vdd), so at reset Mg carries ``iset`` at every corner once ``pd`` has settled, and that is the current the copier stores.
At 1 uA a 1 us reset does not fully restore ``pd`` after a frame that discharged it far, and the next read's gain is then several percent high.
A longer reset removes this lag.
Mgc takes its gate from ``vcasp``, which a long PMOS diode (Mcb) holds at vdd less its gate drive at 1 uA.
That current is a copy of ``ibias`` made by one PMOS unit (Mpb) on the gate of the copier's own bias diode, turned round by an NMOS mirror.
The reset switch is the kit's transmission gate, because on SG13G2 an NMOS alone cannot restore ``pd`` at a reset level of 0.8 V (review row R5).
The read switch is a transmission gate too, and on SKY130 it is drawn in the kit's low-threshold devices, because at 1.62 V and -40 C a gate of standard devices leaves 200 to 660 kohm at mid-rail, and the full-scale output of 10 uA then cannot pass (the first schematic run of the compliance bench gave 0.739 V at sf_cold for that reason).
The channel holds no ideal element.

.. list-table:: Default sizes (``[cells.channel]`` of the kit files)
   :header-rows: 1

   * - device
     - SKY130
     - SG13G2
   * - Mrep, Mg (four units each, common centroid)
     - 8.5/4.25 um
     - 3/1.2 um
   * - Mgc
     - 8/0.5 um
     - 8/0.5 um
   * - Mpb (copy of ibias)
     - 2/4 um
     - 2/4 um
   * - NMOS bias mirror (two units a side)
     - 2/4 um
     - 2/4 um
   * - Mcb (diode on vcasp)
     - 1/8 um
     - 1/8 um
   * - reset gate (NMOS, PMOS)
     - 1.5/0.15, 3/0.15 um
     - 2/0.13, 4/0.13 um
   * - read gate (NMOS, PMOS)
     - 4/0.15, 8/0.35 um, low threshold
     - 2/0.13, 4/0.13 um

The channel is built by ``centroidcells.cells.channel.channel(kit, **sizes)`` from the primitives' functions (``matched_pair``, ``mirror``, ``switch`` and ``copier``) and three single devices, and its netlist is ``centroidcells/templates/channel.spice.j2``.
Its layout is ``centroidcells/layout/channel.py`` (see Layout below), and signoff judges every row on the extracted channel.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V on SKY130, 1.08 to 1.32 V on SG13G2
   * - pd
     - inout
     - integration node, where the photodiode connects
   * - out
     - output
     - difference current, positive out of the cell
   * - iset
     - input
     - programming current sunk by the testbench, 1 to 10 uA, which sets the stored current and the reset level
   * - ibias
     - input
     - bias current sunk by the testbench, 1 uA, for the gain stage, V_M and the cascode bias
   * - rst, rstb
     - input
     - reset gate, closed when rst is high
   * - cp, cpb
     - input
     - copy phase and its complement for the dummies
   * - rd, rdb
     - input
     - read gate, closed when rd is high

Phases
------

Clocks swing from vss to vdd with 2 ns edges and do not overlap.

.. list-table::
   :header-rows: 1

   * - phase
     - rst
     - cp
     - rd
     - time
   * - reset
     - 1
     - 1
     - 0
     - 0 to 1 us
   * - copy after reset
     - 0
     - 1
     - 0
     - 1 to 2 us
   * - gap
     - 0
     - 0
     - 0
     - 2.002 to 2.005 us
   * - hold and integrate
     - 0
     - 0
     - 1
     - from 2.005 us
   * - read
     - 0
     - 0
     - 1
     - 100 us after the end of the copy phase (102 us)

Discard the first frame after power-up, because the gain stage may not have settled by the end of its copy.

Layout
------

The generator (``centroidcells/layout/channel.py``) places the parts from their own generators' GDS by reference, so each keeps the geometry that it is signed off with, and it draws only the floorplan, the rings and the wires between the parts' pins.
The copier takes the east side of the cell.
West of it the other parts stand in one column with their east sides on one line, from the bottom up: the read gate (flipped, so that its ``x`` side faces the copier), the single devices Mgc, Mpb and Mcb in a row of their own n-well ring on vdd, the Mrep and Mg pair, the reset gate and the NMOS bias mirror.
The blocks of the column are 3 um apart, so that their wells and rings stay clear of each other.

Every pin leaves its part on a second-metal track to a first-metal line of its net beside the column (west), between the column and the copier (east) or east of the copier (``ibias``, whose pin lies inside the copier's bias array).
The track of a pin is the level nearest the pin's centre where a track of wire width keeps the second-metal spacing from all second metal of the part, which the generator reads from the part's GDS.
The copier's ground ring is strapped down onto the cell's substrate ring, and every ground line of the buses runs onto that ring at both ends.
Tracks over the whole cell join the lines of a net where it has more than one, and every port except ``vss`` leaves on such a track through the substrate ring to the west edge, where it is labelled on second metal.
``vss`` is the substrate ring.
From the bottom up the port tracks are ``pd``, ``iset``, ``vdd``, ``out``, ``ibias`` and then the clocks, so that the supply lies between ``pd`` and the clocks.
Within a part, a track of ``pd`` takes the level farthest from the part's clock pins, and a clock's track keeps 3 um from it where the pins allow.
``x``, ``mg`` and the copier's ``g1`` (as ``xcopier_g1``) are labelled in the top cell, because a bench under a layout fault can probe only the nets that the top cell labels.

.. image:: pictures/sky130/channel.svg
.. image:: pictures/sg13g2/channel.svg

The cell's extent is signoff's lvs figure ``channel.area_um2`` (stretch row ``area``, at most 20,000 um2), from the signoff runs of both configurations on commit f4b67e4.

.. list-table:: Extent and parts of the channel
   :header-rows: 1

   * - kit
     - channel
     - copier
     - all parts
     - wiring capacitance
   * - SKY130
     - 173.9 x 114.4 um, 19,885 um2
     - 119.0 x 55.0 um, 6,547 um2 (33 %)
     - 8,441 um2 (42 %)
     - 1,079 fF
   * - SG13G2
     - 166.0 x 100.9 um, 16,747 um2
     - 124.1 x 53.4 um, 6,628 um2 (40 %)
     - 7,799 um2 (47 %)
     - 551 fF

The storage capacitor Cs is drawn over the grgc's arrays (doc/copier.rst), with its bottom plates on vss between ``g1`` on the top plates and the wiring below.
Under the grgc, where the copier drew it before, it took 28.9 um of the copier's height on SKY130, and the copier was 9,736 um2 on SKY130 and 10,474 um2 on SG13G2 (signoff runs of the layout at commit 8da52ec).
Over the arrays it saves 3,190 um2 of the copier on SKY130 and 3,846 um2 on SG13G2.
The column is the taller part: 39.6 x 105.3 um on SKY130 (24.6 x 90.7 um on SG13G2) beside a copier 55.0 um tall (53.4 um).
Its widest block on SKY130 is the Mrep and Mg pair (39.6 x 29.3 um), and with the 6/3 um units of the layout before it was 32.1 um wide and 100.3 um tall, in a cell of 18,195 um2.
Over the copier the column leaves 50.3 um (37.2 um) of height empty across the copier's width, 5,983 um2 on SKY130 and 4,617 um2 on SG13G2, which is what a column folded beside the copier could save at most.
Stacked over the copier instead, the column would add its height across the copier's width, 12,531 um2 on SKY130 and 11,245 um2 on SG13G2, where beside the copier it makes the cell 54.9 um wider than the copier on SKY130 (41.9 um on SG13G2), 6,274 and 4,229 um2 over the cell's height.
The eleven port tracks over the cell take 6.4 um of height on SKY130 (about 1,110 um2 across the cell).
The rest of the extent is the buses and the space that the column leaves beside the copier.

The wiring capacitance from each clock to ``g1`` and ``pd`` is printed by ``python -m centroidcells.coupling build/signoff/KIT/netlists/channel.spice`` on the netlist that signoff extracted in those runs.
It counts the wiring of Magic's extraction only, and not the overlap capacitance inside the devices, which the models carry.

.. list-table:: Wiring capacitance from the clocks, fF
   :header-rows: 1

   * - clock
     - to g1, SKY130
     - to pd, SKY130
     - to g1, SG13G2
     - to pd, SG13G2
   * - cp
     - 0.091
     - 0
     - 0.055
     - 0
   * - cpb
     - 0.176
     - 0
     - 0.148
     - 0
   * - rst
     - 0
     - 1.513
     - 0
     - 1.009
   * - rstb
     - 0
     - 0.187
     - 0
     - 0.126
   * - rd
     - 0.018
     - 0
     - 0.018
     - 0
   * - rdb
     - 0
     - 0.057
     - 0
     - 0.034

With Cs under the grgc (the layout at commit 8da52ec) the clocks gave 0.037 fF (cp) and 0.150 fF (cpb) to ``g1`` on SKY130, 0.013 and 0.123 fF on SG13G2, and ``rd`` none.
Over the arrays, ``g1`` reaches its plates by a drop and a link of top metal that run beside and above the sample switch, and the coupling from the clocks to ``g1`` grew by 0.03 to 0.05 fF.
Raising the link 3 um farther from the clock wiring moved cp to ``g1`` by less than 0.01 fF on both kits (signoff extract of that layout), so the link is not the main path, and the growth has not been traced to a shape.
At 0.18 fF against the 2 pF of Cs a full clock swing moves ``g1`` by at most 0.16 mV on SKY130, and the memory error, which holds the injection of every stored level, fell on extraction (Figures).

``rst`` couples to ``pd`` inside the reset gate, whose ``a`` line runs beside its ``on`` line (0.84 fF in the gate on its own on SKY130).
A first layout took the tracks of ``pd`` and ``rst`` out of the gate at adjacent levels, which gave 3.09 fF on SKY130 and 2.37 fF on SG13G2, so the generator now keeps them apart.
The coupling that remains is not balanced by ``rstb``, so the release of the reset steps ``pd`` by about 0.4 mV on SKY130 (1.3 fF x 1.62 V over the 5.8 pF of the node, besides the overlap inside the gate), which the copy that follows stores and the double sampling removes.

Sizing of Mrep and Mg
---------------------

Mrep and Mg are the two halves of a common-centroid pmos pair with its n-well on vdd, four units a side.
Their size sets five figures of the channel against each other.
A larger gate area lowers the mismatch of Mg against Mrep, which sets the gain mismatch, but on SG13G2 it raises the gate current of Mg on ``pd`` and with it the drift over the read.
A larger overdrive lowers gm of Mg, and with it both the drift error and the effect of a threshold mismatch, at the cost of noise referred to ``pd`` and of headroom at the top of ``out``.
On SKY130 the area also sets the width of the channel's column, and with it the channel's area.

The gain mismatch is largest at 1 uA stored.
There Mrep and Mg run in weak or moderate inversion, where gm of Mg follows its current almost one for one, and a threshold mismatch between the two halves moves that current by gm over I times the mismatch (17 /V on SKY130 and 24 /V on SG13G2 at tt, more at the cold corners).
At 10 uA the same mismatch moves gm by about a third as much.
The locked gain mismatch row is judged at 10 uA, and the own row ``gain_mismatch_low`` holds the same 1.5 % at 1 uA (Benches).

Each candidate below was characterised by ``PDK_ROOT=/opt/pdk .venv/bin/python -m centroidcells.pdleak --kit KIT --sizing --jobs 1``, on commit 4746bb9 with the study's code of commit f4b67e4 for SG13G2 and on commit f4b67e4 for SKY130 (the kit's own pair size does not enter it), with the channel built at the candidate's size and every other size at the kit's default.

.. list-table:: Columns of the candidate tables
   :header-rows: 1

   * - column
     - definition
   * - gate area
     - the gate area of Mg, four units of W L
   * - overdrive
     - VSG less the threshold of one unit of Mg from the model's operating point, at 10 uA stored and tt, gate at the reset level
   * - gm
     - gm of Mg at tt from the leakage deck at 1 and 10 uA stored
   * - Mg gate
     - the gate current of Mg into ``pd`` at 10 uA stored, at tt and the largest over the corners
   * - spread
     - the spread of the drift error over 1 to 10 uA stored (error at 1 uA less error at 10 uA), at tt and the largest over the corners
   * - gain mismatch
     - sigma over mean of gm of Mg over 40 Monte Carlo samples of the pair with seeds 1 to 40, sigma being the sample standard deviation, at 10 uA stored and tt, and at 1 uA stored at tt and ff_cold
   * - noise
     - the noise of Mg referred to its gate, integrated from 1 kHz to 1 MHz, at 10 uA stored and tt
   * - top headroom
     - vdd less the highest drain voltage of Mgc up to which Mg and Mgc carry 10 uA within 100 nA of their current with the drain at vdd/2, the largest over the corners

The gain mismatch comes from ``characterisation/pairmc.sp.j2``: the pair alone, Mrep on an ideal sink of the stored current, the gate of Mg on that of Mrep through a source stepped by 1 mV either side, and the drain of Mg held at its voltage in the channel at that corner.
Both the threshold and the current-factor mismatch of each unit are on.
Mismatch is turned on as ``signoff sim signoff/KIT.toml mirror --samples 2`` does it, read from the deck it leaves in ``build/signoff/KIT.sim.mirror/spec/mirror/tt_sample_1/run.sp``.
On SG13G2 that is the ``mos_tt_mismatch`` section of ``cornerMOSlv.lib`` (``mos_ff_mismatch`` at ff_cold), and on SKY130 the ``tt`` section (``ff`` at ff_cold) with ``MC_MM_SWITCH=1`` set after it, each with ``.option seed=N``.
``tests/test_pdleak.py`` checks that one seed gives one gm and that another seed gives another on both kits, and that a sample at ff_cold takes that corner's section and temperature.
This is the tangent at the reset level of the pair alone, and it stands above the channel's own figure at 1 uA, which is a secant over the 50 mV of the gain bench's integration: 2.67 % against 2.16 % at ff_cold for the SG13G2 pair of 2/0.8 um (0.81 times), and 1.79 % against 1.86 % for the SKY130 pair of 6/3 um.
The candidates are therefore ranked by the study and chosen by the channel's own bench (The channel at 1 uA stored, below).

The noise comes from ``characterisation/pairnoise.sp.j2``.
The gate of Mg is driven by an ideal source at the reset level rather than by Mrep, so that only the noise of Mg is counted, and its drain current is read through a zero-volt source at its voltage in the channel.
The figure is ``inoise_total`` of a ``.noise`` run at 20 points a decade, the square root of the integral of the drain current noise density over gm squared.
It is neither double-sampled nor filtered, so it counts the full 1/f noise of the band, which the double sampling of the read reduces.

The top headroom comes from ``characterisation/pdtop.sp.j2``: Mrep and Mg with the gate of Mg on that of Mrep, the cascode Mgc at the channel's size, and its bias as in the channel (the bias source mirroring the copier's diode on ``ibias`` at 1 uA into the nmos mirror, which draws it through the diode on ``vcasp``).
The drain of Mgc is swept from vdd/2 to vdd in 1 mV steps.

SG13G2
~~~~~~

.. list-table::
   :header-rows: 1

   * - W/L (um)
     - gate area (um2)
     - overdrive (V)
     - gm at 1 uA (uS)
     - gm at 10 uA (uS)
     - Mg gate at tt (pA)
     - Mg gate, worst (pA)
     - spread at tt (nA)
     - spread, worst (nA)
     - gain mismatch (%)
     - at 1 uA, tt (%)
     - at 1 uA, ff_cold (%)
     - noise (uV rms)
     - top headroom (V)
   * - 4 x 6/3
     - 72
     - 0.164
     - 22.5
     - 101.5
     - 80.79
     - 208.21 (ff_hot)
     - 156.85
     - 393.72 (ff_hot)
     - 0.22
     - 0.62
     - 0.73
     - 17.4
     - 0.286 (ss_hot)
   * - 4 x 4/1.6
     - 25.6
     - 0.141
     - 23.7
     - 111.1
     - 26.89
     - 73.14 (ff_hot)
     - 55.32
     - 158.35 (ff_hot)
     - 0.42
     - 1.12
     - 1.33
     - 19.8
     - 0.290 (ss_hot)
   * - 4 x 4/1.5
     - 24
     - 0.136
     - 24.1
     - 113.9
     - 24.48
     - 67.05 (ff_hot)
     - 51.19
     - 148.25 (ff_hot)
     - 0.44
     - 1.18
     - 1.41
     - 19.9
     - 0.290 (fs_hot)
   * - 4 x 2/1.6
     - 12.8
     - 0.207
     - 20.1
     - 83.1
     - 22.56
     - 61.05 (ff_hot)
     - 36.47
     - 116.13 (ff_hot)
     - 0.42
     - 1.25
     - 1.46
     - 26.6
     - 0.321 (ss_hot)
   * - 4 x 3/1.2
     - 14.4
     - 0.140
     - 23.8
     - 110.9
     - 16.35
     - 45.90 (ff_hot)
     - 32.76
     - 104.67 (ff_hot)
     - 0.56
     - 1.50
     - 1.78
     - 23.1
     - 0.299 (fs_hot)
   * - 4 x 2.5/1.2
     - 12
     - 0.156
     - 22.9
     - 103.1
     - 15.43
     - 43.20 (ff_hot)
     - 29.28
     - 97.15 (ff_hot)
     - 0.56
     - 1.55
     - 1.83
     - 25.0
     - 0.304 (fs_hot)
   * - 4 x 2.5/1
     - 10
     - 0.140
     - 23.8
     - 110.7
     - 12.06
     - 34.59 (ff_hot)
     - 23.62
     - 82.46 (ff_hot)
     - 0.67
     - 1.80
     - 2.14
     - 25.9
     - 0.304 (fs_hot)
   * - 4 x 2/1
     - 8
     - 0.159
     - 22.7
     - 101.3
     - 11.16
     - 31.89 (ff_hot)
     - 20.64
     - 76.27 (ff_hot)
     - 0.67
     - 1.88
     - 2.21
     - 28.8
     - 0.310 (fs_hot)
   * - 4 x 3/0.8
     - 9.6
     - 0.108
     - 25.6
     - 128.4
     - 9.95
     - 29.45 (ff_hot)
     - 20.60
     - 72.13 (ff_hot)
     - 0.82
     - 2.07
     - 2.49
     - 25.1
     - 0.304 (fs_hot)
   * - 4 x 2/0.8
     - 6.4
     - 0.139
     - 23.7
     - 110.2
     - 8.42
     - 24.82 (ff_hot)
     - 15.90
     - 63.40 (ff_hot)
     - 0.84
     - 2.25
     - 2.67
     - 30.5
     - 0.311 (fs_hot)
   * - 4 x 1.6/0.8
     - 5.12
     - 0.158
     - 22.6
     - 101.0
     - 7.73
     - 22.67 (ff_hot)
     - 13.98
     - 59.77 (ff_hot)
     - 0.84
     - 2.35
     - 2.76
     - 34.1
     - 0.316 (fs_hot)
   * - 4 x 2/0.5
     - 4
     - 0.104
     - 25.6
     - 129.0
     - 5.26
     - 16.46 (ff_hot)
     - 9.24
     - 48.14 (sf_hot)
     - 1.30
     - 3.24
     - 3.88
     - 35.2
     - 0.320 (fs_hot)

The plan's 4 x 6/3 um draws 81 pA of gate current at tt and 208 pA at ff_hot, and its spread of 394 nA is four times the memory row.
The drift spread then falls with the gate area, until the reset gate's own terms set its floor at ff_hot: about 40 pA out of ``pd`` at 1 uA through the pmos dummy and about 20 pA in at 10 uA through the junctions, neither of which depends on Mg.
The mismatch falls with the gate area and with the overdrive, and at 1 uA it is about three times its value at 10 uA.

Four units of 3/1.2 um a side are chosen.
They keep the W/L of 2.5 of the 2/0.8 um units chosen before, so gm at 10 uA (110.9 uS) and with it the noise referred to ``pd`` stay where they were, and the longer units bring the channel's gain mismatch at 1 uA and ff_cold from 2.13 % to 1.31 % over 200 samples (The channel at 1 uA stored, below).
The cost is the gate current of Mg: the drift spread at ff_hot rises from 63.40 nA to 104.67 nA, past the 70 nA line that the plan's error budget gives the leakage into ``pd`` (pending row ``cells:channel:pd_leakage_budget:sg13g2``), and the memory error of the extracted channel from 52.1 to 83.7 nA at ff_hot, inside the 100 nA of the memory row.
No candidate meets both: every size that keeps the channel's gain mismatch at 1 uA under 1.5 % draws more than the line.
The 2/1.6 um unit matches better (1.12 %), but leaves the memory error at 98.7 nA and gm at 10 uA 25 % lower, and the 2.5/1.2 um unit keeps 3.7 nA more of the memory row at 1.40 %.
Their noise of 23.1 uV is under a tenth of the 300 uV row, and their top headroom of 0.299 V is under the 0.6 V compliance row.
The choice is ``pair = [3.0, 1.2]`` and ``pair_units = 4`` in ``[cells.channel]`` of ``centroidcells/kits/sg13g2.toml``.

SKY130
~~~~~~

.. list-table::
   :header-rows: 1

   * - W/L (um)
     - gate area (um2)
     - overdrive (V)
     - gm at 1 uA (uS)
     - gm at 10 uA (uS)
     - Mg gate at tt (pA)
     - Mg gate, worst (pA)
     - spread at tt (nA)
     - spread, worst (nA)
     - gain mismatch (%)
     - at 1 uA, tt (%)
     - at 1 uA, ff_cold (%)
     - noise (uV rms)
     - top headroom (V)
   * - 4 x 10/5
     - 200
     - 0.164
     - 16.5
     - 94.4
     - 0.00
     - 0.00 (tt)
     - 0.02
     - 0.72 (fs_hot)
     - 0.33
     - 0.89
     - 1.08
     - 12.8
     - 0.306 (ss_hot)
   * - 4 x 8.5/4.25
     - 144.5
     - 0.164
     - 16.6
     - 94.7
     - 0.00
     - 0.00 (tt)
     - 0.01
     - 0.72 (ff_hot)
     - 0.39
     - 1.04
     - 1.27
     - 12.9
     - 0.308 (ss_hot)
   * - 4 x 8/4
     - 128
     - 0.164
     - 16.7
     - 94.8
     - 0.00
     - 0.00 (tt)
     - 0.01
     - 0.72 (ff_hot)
     - 0.42
     - 1.11
     - 1.34
     - 13.0
     - 0.310 (ss_hot)
   * - 4 x 6/5
     - 120
     - 0.225
     - 15.6
     - 74.7
     - 0.00
     - 0.00 (tt)
     - 0.02
     - 0.56 (ff_hot)
     - 0.30
     - 1.00
     - 1.19
     - 14.5
     - 0.352 (ss_hot)
   * - 4 x 6/4.5
     - 108
     - 0.211
     - 15.9
     - 78.8
     - 0.00
     - 0.00 (tt)
     - 0.02
     - 0.59 (ff_hot)
     - 0.34
     - 1.09
     - 1.30
     - 14.2
     - 0.343 (ss_hot)
   * - 4 x 6/3
     - 72
     - 0.164
     - 16.7
     - 94.3
     - 0.00
     - 0.00 (tt)
     - 0.01
     - 0.72 (ff_hot)
     - 0.55
     - 1.48
     - 1.79
     - 13.3
     - 0.315 (ss_hot)
   * - 4 x 4/2
     - 32
     - 0.165
     - 16.6
     - 93.1
     - 0.00
     - 0.00 (tt)
     - 0.01
     - 0.71 (ff_hot)
     - 0.81
     - 2.20
     - 2.68
     - 14.3
     - 0.329 (ss_hot)
   * - 4 x 3/1
     - 12
     - 0.130
     - 17.0
     - 106.7
     - 0.00
     - 0.00 (tt)
     - 0.01
     - 0.84 (ff_hot)
     - 1.64
     - 3.83
     - 4.68
     - 14.9
     - 0.318 (ss_hot)
   * - 4 x 2/0.5
     - 4
     - 0.101
     - 16.1
     - 110.8
     - 0.00
     - 0.00 (tt)
     - 0.01
     - 0.88 (ff_hot)
     - 3.33
     - 6.68
     - 8.34
     - 17.4
     - 0.350 (fs_hot)

The gate current of Mg is zero in the SKY130 models (the table then names the first corner as the worst), and every candidate keeps the drift spread under 1 nA, so the size is set by the mismatch, against the channel's area and its gain at 10 uA.
The 6/3 um units kept before give 1.79 % at 1 uA and ff_cold for the pair alone and 1.65 % for the channel over 200 samples.
A lower W/L meets the row with less area, but 6/4.5 and 6/5 um take gm at 10 uA down by 16 and 21 %, which refers every noise of the copier to ``pd`` that much larger: the noise bench of those two layouts gave estimates at 10 uA of up to 226 and 200 uV, against 66 to 166 uV for the chosen one (Figures of the noise bench).
Four units of 8.5/4.25 um a side are chosen.
They keep the W/L of 2 of the 6/3 um units, so gm at 10 uA (94.7 uS for the pair, 106.3 uS for the channel's gain) and the noise stay, and they bring the channel's gain mismatch at 1 uA and ff_cold to 1.02 % over 200 samples.
The pair is the widest block of the channel's column, 39.6 um against 32.1 um before, and the channel grows to 19,885 um2, under its 20,000 um2 stretch row, where 10/5 um would make it 20,937 um2.
Their noise of 12.9 uV and top headroom of 0.308 V are those of the 6/3 um units, and their area of 144.5 um2 meets the plan's floor of 64 um2 for the 1/f noise of Mg after double sampling.
The choice is ``pair = [8.5, 4.25]`` and ``pair_units = 4`` in ``[cells.channel]`` of ``centroidcells/kits/sky130.toml``.

The channel at 1 uA stored
~~~~~~~~~~~~~~~~~~~~~~~~~~

The candidates that the study ranks best were built into the channel, laid out and run through the bench ``gain_low`` on the extracted channel at ff_cold, the cold corner where the row is largest, over 200 samples (``signoff sim signoff/KIT.toml gain_low --corner ff_cold --samples 200``, with ``pair`` of ``[cells.channel]`` set to the candidate in the kit file).
40 samples fix sigma within about 11 % (one standard error), and the extracted devices of each layout take the seeds in another order, so the 40-sample figures of two layouts scatter by about that much, and 200 samples rank them.
Beside the mismatch stand the figures that the size trades it against: on SG13G2 the memory error at ff_hot, its worst corner, and on SKY130 the channel's area and the gain at 10 uA and tt (the noise bench's gain deck), which refers every copier noise to ``pd``.
The runs were made on commit 4746bb9 with the kit file changed, and the chosen sizes were then committed and signed off (Figures).

.. list-table:: SG13G2, the extracted channel
   :header-rows: 1

   * - W/L (um)
     - gate area (um2)
     - gain mismatch at 1 uA, ff_cold, 200 samples (%)
     - memory error at ff_hot (nA)
   * - 4 x 2/0.8 (before)
     - 6.4
     - 2.13
     - 52.1
   * - 4 x 2.5/1
     - 10
     - 1.52
     - 67.4
   * - 4 x 3/1
     - 12
     - 1.58
     - 69.7
   * - 4 x 2.5/1.2
     - 12
     - 1.40
     - 80.0
   * - 4 x 3/1.2
     - 14.4
     - 1.31
     - 83.7
   * - 4 x 1.5/1.6
     - 9.6
     - 1.25
     - 89.7
   * - 4 x 2/1.6
     - 12.8
     - 1.12
     - 98.7
   * - 4 x 3.5/1.4
     - 19.6
     - 1.15
     - 106.4

.. list-table:: SKY130, the extracted channel
   :header-rows: 1

   * - W/L (um)
     - gate area (um2)
     - gain mismatch at 1 uA, ff_cold, 200 samples (%)
     - channel area, from its LEF (um2)
     - gain at 10 uA, tt (uS)
   * - 4 x 6/3 (before)
     - 72
     - 1.65
     - 18,197
     - 106.1
   * - 4 x 6/4.5
     - 108
     - 1.11
     - 19,182
     - 85.4
   * - 4 x 6/5
     - 120
     - 1.06
     - 19,510
     - 80.2
   * - 4 x 8/4
     - 128
     - 1.23
     - 19,543
     - 106.4
   * - 4 x 7/5
     - 140
     - 0.94
     - 19,867
     - 87.8
   * - 4 x 8.5/4.25
     - 144.5
     - 1.02
     - 19,887
     - 106.3
   * - 4 x 10/5
     - 200
     - 1.01
     - 20,937
     - 105.5

On SG13G2 the chosen Mg has 14.4 um2, well under the 64 um2 floor, so the 10 uV line of the 1/f noise of Mg in the plan's noise budget does not hold there, and the channel's noise bench decides the noise row.

Leakage into pd
---------------

After the reset switch opens, the integration node ``pd`` floats for the whole 100 us read on the photodiode's 5 pF.
Every current into ``pd`` other than the photocurrent is integrated with it and reaches the output through gm of Mg.
Over a read of t_hold the output current moves by -gm(Mg) I_pd t_hold / C_pd, where I_pd is the net current into ``pd``.
A current into ``pd`` lifts it and turns Mg down, so the output falls.
Three terms make up I_pd.

.. list-table::
   :header-rows: 1

   * - term
     - devices
     - direction in hold
   * - Mg gate
     - the gates of Mg (four pmos units)
     - gate tunnelling into ``pd``, since the channel of Mg sits above its gate
   * - reset switch
     - the ``pd``-side terminals of the reset gate: the nmos (gate ``rst`` at vss), the pmos (gate ``rstb`` at vdd) and the ``pd``-side dummies of each (gates at vdd and vss)
     - the channel of the open switch and the gate tunnelling of every device and dummy on ``pd``; out of ``pd`` on SG13G2, where the pmos dummy with its gate at vss dominates
   * - junctions
     - the diffusions of the reset gate's devices and dummies on ``pd``
     - into ``pd`` from the p+ diffusions in the n-well on vdd, out of ``pd`` into the substrate from the n+ ones

The channel of the open switch carries almost nothing at the start of the read, because ``pd`` and ``iset`` sit at the same reset level.
On this page every current is positive into ``pd``, and the error is the change of the output current over a read of 100 us on 5 pF.

Testbench
~~~~~~~~~

The deck is ``characterisation/pdleak.sp.j2``, rendered and read by ``centroidcells/pdleak.py``, one deck for each corner and stored current.
It contains the whole channel, its netlist taken from ``centroidcells.cells.channel.channel(kit).tree()``, held in reset and copy (``rst`` and ``cp`` high, ``rd`` low) with ``out`` at vdd/2, ``iset`` sinking the stored current and ``ibias`` sinking 1 uA.
Its operating point gives the reset level, the voltage of ``iset``, and the drain voltage of Mg.
Beside the channel, a term circuit holds the same devices at the same sizes: Mrep on an ideal sink of the stored current, Mg with its gate on ``pd`` and its drain held at the channel's value, and the reset gate's six devices with ``rst`` at vss and ``rstb`` at vdd.
An ideal source holds ``pd`` at the reset level, and its current is the net.
Each ``pd``-side device of the reset gate reaches ``pd`` through a zero-volt source of its own, and the gates of Mg through one more, so each term is read on its own.
The net must equal the sum of the terms within 1 %, and Mrep of the term circuit must sit within 1 mV of the channel's reset level.

The junction term is split from the current of each reset device by the model's own junction currents at its operating point (``ijd`` and ``ijs`` of PSP on SG13G2, ``ibd`` and ``ibs`` of BSIM4 on SKY130).
Both models report a pmos in the nmos sense, so its junction currents are negated.
A junction that reads in the forward direction fails the run, which catches a wrong sign.
What is left of each device's current is its share of the reset switch term, and the deck prints every device's share.
gm of Mg is the central difference of its drain current over 1 mV either side of the reset level.
The deck also prints the capacitance of the devices on ``pd`` from the current of the source at 1 kHz: 84 to 134 fF on SG13G2 and 0.56 to 0.79 pF on SKY130.
The error uses the 5 pF of the photodiode alone, which overstates it by that share (at most 3 % on SG13G2 and 16 % on SKY130).
A run fails when a figure is missing, unreadable or not finite.
Both decks set ``gmin`` to 1e-15 S, because ngspice's default of 1e-12 S across every junction passes about 1 pA at 1 V of reverse bias, more than the real junctions of SKY130 at 85 C.

The schematic of a SKY130 device has no diffusion area, so the reset devices of the term circuit are given that of a lone finger as the device generator draws it, 0.29 um beyond the gate (ad = 0.29 W, pd = 2 (W + 0.29)), which is what Magic extracts from such a device.
The SG13G2 models compute the same geometry (0.34 um beyond the gate) from the schematic.
The extracted channel assigns each net's diffusion to one of its devices, so its areas differ, and the memory bench of the extracted channel gives the final figure.

The corners are the eleven of ``signoff/KIT.limits.toml`` at the minimum supply (1.08 V on SG13G2, 1.62 V on SKY130).

SG13G2
~~~~~~

The tables were printed by ``PDK_ROOT=/opt/pdk .venv/bin/python -m centroidcells.pdleak --kit sg13g2`` on commit f4b67e4, with Mrep and Mg of four 3/1.2 um units a side.

At 1 uA stored ``pd`` sits highest and the gate drive of Mg is smallest.
The reset switch term is then the largest at tt, ff_cold, ff_hot, sf_cold and sf_hot, the gate current of Mg leads at tt_cold, ss_cold and fs_cold, and the junctions lead at tt_hot, ss_hot and fs_hot.
Most of the reset switch term is the ``pd``-side pmos dummy (2/0.13 um), whose channel is inverted with its gate at vss and tunnels out of ``pd`` (about 40 pA at ff_hot).
At 10 uA the gate current of Mg grows (46 pA at ff_hot) and leads at every corner except tt_hot, ss_hot and fs_hot, where the junctions lead.
``pd`` also falls at 10 uA, which reverses the bias of the p+ diffusions further.
At 85 C the junctions pass 13 to 21 pA into ``pd``, which the PSP junction model of SG13G2 places mostly along the gate edge of the two pmos devices, and at 27 C and below they pass under 0.1 pA.
The error at 10 uA is negative at every corner.
The error at 1 uA is positive at tt, ff_cold, ff_hot, sf_cold and sf_hot and negative at the other six corners, and the spread is largest at ff_hot, where the two lie furthest apart.

.. list-table:: Largest error at each stored current on SG13G2
   :header-rows: 1

   * - stored (uA)
     - largest error (nA)
     - corner
     - net into pd (pA)
   * - 1
     - +8.79
     - ff_hot
     - -21.158
   * - 10
     - -95.88
     - ff_hot
     - +47.038

Terms at 1 uA stored
^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - corner
     - pd (V)
     - Mg gate (pA)
     - reset switch (pA)
     - junctions (pA)
     - net (pA)
     - gm (uS)
     - error (nA)
   * - tt
     - 0.7263
     - +3.640
     - -5.567
     - +0.056
     - -1.871
     - 23.8
     - +0.89
   * - tt_cold
     - 0.6877
     - +3.074
     - -2.897
     - +0.000
     - +0.177
     - 28.9
     - -0.10
   * - tt_hot
     - 0.7690
     - +3.360
     - -9.380
     - +14.006
     - +7.987
     - 20.6
     - -3.29
   * - ss_cold
     - 0.6413
     - +1.376
     - -0.570
     - +0.000
     - +0.806
     - 28.6
     - -0.46
   * - ss_hot
     - 0.7213
     - +1.440
     - -2.053
     - +14.848
     - +14.234
     - 20.4
     - -5.80
   * - ff_cold
     - 0.7364
     - +7.198
     - -12.897
     - +0.000
     - -5.700
     - 29.1
     - +3.32
   * - ff_hot
     - 0.8188
     - +7.202
     - -41.276
     - +12.916
     - -21.158
     - 20.8
     - +8.79
   * - sf_cold
     - 0.7121
     - +4.681
     - -5.969
     - +0.000
     - -1.288
     - 29.0
     - +0.75
   * - sf_hot
     - 0.7940
     - +5.017
     - -18.694
     - +13.500
     - -0.177
     - 20.7
     - +0.07
   * - fs_cold
     - 0.6645
     - +2.032
     - -1.492
     - +0.000
     - +0.540
     - 28.8
     - -0.31
   * - fs_hot
     - 0.7452
     - +2.199
     - -5.297
     - +14.428
     - +11.330
     - 20.5
     - -4.64

Terms at 10 uA stored
^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - corner
     - pd (V)
     - Mg gate (pA)
     - reset switch (pA)
     - junctions (pA)
     - net (pA)
     - gm (uS)
     - error (nA)
   * - tt
     - 0.5891
     - +16.351
     - -2.060
     - +0.079
     - +14.370
     - 110.9
     - -31.87
   * - tt_cold
     - 0.5720
     - +12.476
     - -1.015
     - +0.000
     - +11.461
     - 126.8
     - -29.07
   * - tt_hot
     - 0.6131
     - +18.741
     - -3.590
     - +20.607
     - +35.758
     - 100.1
     - -71.59
   * - ss_cold
     - 0.5252
     - +6.157
     - -0.099
     - +0.000
     - +6.058
     - 125.7
     - -15.23
   * - ss_hot
     - 0.5639
     - +7.663
     - -0.561
     - +21.008
     - +28.110
     - 98.5
     - -55.40
   * - ff_cold
     - 0.6215
     - +25.467
     - -6.197
     - +0.000
     - +19.270
     - 128.5
     - -49.52
   * - ff_hot
     - 0.6645
     - +45.900
     - -18.898
     - +20.036
     - +47.038
     - 101.9
     - -95.88
   * - sf_cold
     - 0.5968
     - +17.688
     - -2.562
     - +0.000
     - +15.126
     - 127.5
     - -38.57
   * - sf_hot
     - 0.6388
     - +29.287
     - -7.953
     - +20.346
     - +41.680
     - 100.9
     - -84.12
   * - fs_cold
     - 0.5486
     - +8.729
     - -0.292
     - +0.000
     - +8.437
     - 126.5
     - -21.34
   * - fs_hot
     - 0.5885
     - +11.930
     - -1.666
     - +20.802
     - +31.066
     - 99.4
     - -61.76

Error spread
^^^^^^^^^^^^

The spread is the error at 1 uA less the error at 10 uA at the same corner.
Its largest value is 104.67 nA at ff_hot, which misses the 70 nA budget line of the leakage into ``pd`` by 34.67 nA, so the run's verdict is FAIL.
sf_hot misses the line too (84.19 nA), and tt_hot keeps within it by 1.69 nA.
Most of each miss is the error at 10 uA, where the gate current of Mg leads (45.9 pA at ff_hot and 29.3 pA at sf_hot).
The memory row that the line serves holds on the extracted channel (83.7 nA at ff_hot, Figures), and a smaller Mg misses the gain mismatch at 1 uA stored (Sizing of Mrep and Mg), so the miss stands in ``signoff/pending`` as ``cells:channel:pd_leakage_budget:sg13g2``.

.. list-table::
   :header-rows: 1

   * - corner
     - error at 1 uA (nA)
     - error at 10 uA (nA)
     - spread (nA)
   * - tt
     - +0.89
     - -31.87
     - 32.76
   * - tt_cold
     - -0.10
     - -29.07
     - 28.97
   * - tt_hot
     - -3.29
     - -71.59
     - 68.31
   * - ss_cold
     - -0.46
     - -15.23
     - 14.77
   * - ss_hot
     - -5.80
     - -55.40
     - 49.60
   * - ff_cold
     - +3.32
     - -49.52
     - 52.85
   * - ff_hot
     - +8.79
     - -95.88
     - 104.67
   * - sf_cold
     - +0.75
     - -38.57
     - 39.31
   * - sf_hot
     - +0.07
     - -84.12
     - 84.19
   * - fs_cold
     - -0.31
     - -21.34
     - 21.03
   * - fs_hot
     - -4.64
     - -61.76
     - 57.12

SKY130
~~~~~~

The tables were printed by ``PDK_ROOT=/opt/pdk .venv/bin/python -m centroidcells.pdleak --kit sky130`` on commit f4b67e4, with Mrep and Mg of four 8.5/4.25 um units a side.

The SKY130 models carry no gate tunnelling, so the term of Mg is zero.
The junctions of the reset gate pass about 0.5 pA into ``pd`` at 85 C and a few fA at 27 C and below, and the reset switch passes at most 0.024 pA.
The largest spread is 0.72 nA at ff_hot, against the 5 nA budget line, and every hot corner gives 0.72 nA.

.. list-table:: Largest error at each stored current on SKY130
   :header-rows: 1

   * - stored (uA)
     - largest error (nA)
     - corner
     - net into pd (pA)
   * - 1
     - -0.15
     - fs_hot
     - +0.504
   * - 10
     - -0.87
     - ff_hot
     - +0.507

Terms at 1 uA stored
^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - corner
     - pd (V)
     - Mg gate (pA)
     - reset switch (pA)
     - junctions (pA)
     - net (pA)
     - gm (uS)
     - error (nA)
   * - tt
     - 0.5739
     - +0.000
     - +0.000
     - +0.002
     - +0.002
     - 16.6
     - -0.00
   * - tt_cold
     - 0.4580
     - +0.000
     - +0.002
     - +0.002
     - +0.004
     - 20.7
     - -0.00
   * - tt_hot
     - 0.6752
     - +0.000
     - +0.000
     - +0.505
     - +0.505
     - 14.4
     - -0.15
   * - ss_cold
     - 0.4475
     - +0.000
     - +0.003
     - +0.002
     - +0.005
     - 20.7
     - -0.00
   * - ss_hot
     - 0.6643
     - +0.000
     - +0.000
     - +0.505
     - +0.505
     - 14.4
     - -0.15
   * - ff_cold
     - 0.4686
     - +0.000
     - +0.002
     - +0.002
     - +0.004
     - 20.7
     - -0.00
   * - ff_hot
     - 0.6860
     - +0.000
     - +0.000
     - +0.505
     - +0.505
     - 14.4
     - -0.15
   * - sf_cold
     - 0.4202
     - +0.000
     - +0.004
     - +0.002
     - +0.006
     - 20.7
     - -0.00
   * - sf_hot
     - 0.6370
     - +0.000
     - +0.000
     - +0.505
     - +0.505
     - 14.4
     - -0.15
   * - fs_cold
     - 0.4958
     - +0.000
     - +0.001
     - +0.002
     - +0.003
     - 20.7
     - -0.00
   * - fs_hot
     - 0.7133
     - +0.000
     - +0.000
     - +0.504
     - +0.504
     - 14.4
     - -0.15

Terms at 10 uA stored
^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - corner
     - pd (V)
     - Mg gate (pA)
     - reset switch (pA)
     - junctions (pA)
     - net (pA)
     - gm (uS)
     - error (nA)
   * - tt
     - 0.4014
     - +0.000
     - +0.005
     - +0.003
     - +0.008
     - 94.7
     - -0.02
   * - tt_cold
     - 0.3143
     - +0.000
     - +0.015
     - +0.003
     - +0.018
     - 109.4
     - -0.04
   * - tt_hot
     - 0.4799
     - +0.000
     - +0.002
     - +0.506
     - +0.507
     - 85.4
     - -0.87
   * - ss_cold
     - 0.3033
     - +0.000
     - +0.018
     - +0.003
     - +0.021
     - 108.9
     - -0.05
   * - ss_hot
     - 0.4686
     - +0.000
     - +0.002
     - +0.506
     - +0.508
     - 85.1
     - -0.86
   * - ff_cold
     - 0.3253
     - +0.000
     - +0.012
     - +0.003
     - +0.015
     - 109.9
     - -0.03
   * - ff_hot
     - 0.4913
     - +0.000
     - +0.001
     - +0.506
     - +0.507
     - 85.8
     - -0.87
   * - sf_cold
     - 0.2761
     - +0.000
     - +0.024
     - +0.003
     - +0.027
     - 108.3
     - -0.06
   * - sf_hot
     - 0.4413
     - +0.000
     - +0.003
     - +0.506
     - +0.509
     - 85.0
     - -0.86
   * - fs_cold
     - 0.3524
     - +0.000
     - +0.010
     - +0.003
     - +0.012
     - 110.0
     - -0.03
   * - fs_hot
     - 0.5185
     - +0.000
     - +0.001
     - +0.506
     - +0.506
     - 85.9
     - -0.87

Error spread
^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - corner
     - error at 1 uA (nA)
     - error at 10 uA (nA)
     - spread (nA)
   * - tt
     - -0.00
     - -0.02
     - 0.01
   * - tt_cold
     - -0.00
     - -0.04
     - 0.04
   * - tt_hot
     - -0.15
     - -0.87
     - 0.72
   * - ss_cold
     - -0.00
     - -0.05
     - 0.04
   * - ss_hot
     - -0.15
     - -0.86
     - 0.72
   * - ff_cold
     - -0.00
     - -0.03
     - 0.03
   * - ff_hot
     - -0.15
     - -0.87
     - 0.72
   * - sf_cold
     - -0.00
     - -0.06
     - 0.06
   * - sf_hot
     - -0.15
     - -0.86
     - 0.72
   * - fs_cold
     - -0.00
     - -0.03
     - 0.03
   * - fs_hot
     - -0.15
     - -0.87
     - 0.72

Transient cross-check
~~~~~~~~~~~~~~~~~~~~~

A second deck, ``characterisation/pdhold.sp.j2``, runs the whole channel in a transient with ``pd`` on 5 pF and no photocurrent.
``rst`` falls at 1 us with a 2 ns edge, and ``pd`` then floats.
The copier is held in copy and the read gate stays open for the whole run, instead of following the phase table.
``pd`` reaches the copier only through the gate-drain capacitance of Mg onto its drain, which the cascode Mgc holds, and holding the copy keeps the edges of ``cp`` and ``rd`` and the step of ``x`` to the read bias away from it, so only the reset edge reaches ``pd``.
The move of ``pd`` over 100 us, read from 1 us after the release, is compared with I_pd t / C_pd from the terms, with C_pd the 5 pF of the photodiode and the device capacitance from the DC deck.
``pd`` is read against its value at the release, because an ngspice measure keeps only seven digits.
The cross-check runs at tt and ff_hot at 1 and 10 uA, and agreement within 20 % is required, which a factor of two or a swapped sign fails.
The table was printed by the SG13G2 command above.
All four points agree within 0.7 %, so the SG13G2 run fails on its spread alone.

.. list-table::
   :header-rows: 1

   * - corner
     - stored (uA)
     - I_pd t / C_pd (uV)
     - transient (uV)
     - difference
   * - tt
     - 1
     - -36.76
     - -36.76
     - +0.0 %
   * - tt
     - 10
     - +280.24
     - +279.52
     - -0.3 %
   * - ff_hot
     - 1
     - -415.98
     - -414.38
     - +0.4 %
   * - ff_hot
     - 10
     - +917.30
     - +911.26
     - -0.7 %

The cross-check is not run on SKY130.
Its schematic devices carry no diffusion, so the channel in a transient holds none of the junctions that make up nearly all of the term, and with the drawn diffusion ``pd`` would move by at most 9.08 uV (printed by the SKY130 command).
``tests/test_pdleak.py`` repeats the SG13G2 terms and the cross-check at tt and 10 uA.

Benches
-------

Every bench renders from a template under ``benches/`` for both kits, with the phases, the photodiode (5 pF on ``pd``) and the read filter (10 kohm to vdd/2 and 15.9 pF on ``out``, a first-order 1 MHz load) from ``[benches.channel]`` of the kit files, and any limit it prints against from the locked limits file.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
     - method
   * - memory
     - error_na, pass, and by level error, injection, drift and the move of pd
     - four channels at 1, 2, 5 and 10 uA stored, no photocurrent, ``out`` through the read filter; the output current at the read is the error, and the figure is its spread
   * - compliance
     - headroom_v, pass, held_error_na, signal_error_na, recovery_na, rout_mohm and the four sides
     - 10 uA stored; one channel sweeps ``out`` from vdd/2 to vss over 20 us and back, another from vdd/2 to vdd, each in its own hold after its own copy; two more do the same after ``pd`` has been integrated to a full-scale output of 10 uA and the photocurrent stopped; the headroom is the largest of the four sides, and vdd where the current at vdd/2 is more than 100 nA off zero, or off full scale under signal
   * - supply
     - idd_ua, out_ua
     - 10 uA stored and ``pd`` integrated to the full-scale output, ``out`` at vdd/2, at the nominal supply of the row
   * - gain
     - gain_us, drop_mv
     - 10 uA stored, 25 nA into ``pd`` for 10 us (a 50 mV integration), the change of output current over the drop of ``pd``, read 2 us after the integration through the read filter
   * - gain_low
     - gain_us, drop_mv
     - the same integration at 1 uA stored, with the output before it read 1 us after the read gate closes (3.005 us), the photocurrent from 3.1 to 13.1 us and the read at 15 us; its sigma over mean of 40 samples at tt and ff_cold is the own row ``gain_mismatch_low`` (at most 1.5 %, the locked gain mismatch row at the low end of the stored range)
   * - settle
     - settle_ns, band_uv
     - a read at 1 uA, then the next with iset stepped to 10 uA as its reset begins; the time from that edge until ``g1`` stays within the band that 10 nA more of iset moves it by
   * - compliance (rout)
     - rout_mohm, rout_up_mohm, rout_down_mohm, rout_forced_mohm
     - two more channels with 10 uA stored and ``pd`` and ``g1`` floating in hold, as on the chip; the ``out`` of one is ramped 0.1 V (SKY130) or 0.05 V (SG13G2) above vdd/2 from 4 to 6.5 us and then as far below it from 14 to 19 us, that of its twin stays at vdd/2, and rout_mohm is twice the step over the change of the difference of their output currents from 13.5 to 26 us, 7 us after each ramp; rout_up_mohm and rout_down_mohm take each side from the difference at 3.9 us; rout_forced_mohm is a fifth channel in hold with ``pd`` and ``g1`` held where the down channel left them, AC at vdd/2, which leaves out the coupling of ``out`` into ``g1`` and ``pd``

The full-scale integration drives ``pd`` with a photocurrent of 0.1 times the output's shortfall from 10 uA, so the output rises to full scale with a time constant of about 0.6 us and no overshoot.
The read of the memory bench is the output current at 102 us, 100 us after the end of the copy, through the filter.
The gain bench subtracts the output current before the integration, so the copier's own error does not count as gain.

Each bench has behavioural stand-in tests in ``tests/test_channel_benches.py`` (a channel of known errors, knees, transconductance, output resistance, supply and copy time constant): a case on each side of the memory limit, both orders of the compliance sides, a channel that holds nothing and one without gain (both give vdd), both senses of the gain, and a deck without its cell, which must fail.
``tests/test_channel.py`` compares the gain with gm of Mg from the operating point (within 20 %, because the bench reads a secant over 50 mV) and the supply current with the sum of the branch currents of the PMOS devices on vdd.

Figures
-------

Every row is judged on the extracted channel, from ``signoff run signoff/KIT.toml`` on commit f4b67e4 (``build/signoff/KIT/spec/values.csv``).
The schematic figures beside them are from ``signoff sim signoff/KIT.toml memory compliance supply gain gain_low settle noise --schematic`` on the same commit.
Every binding row is met on both kits, the own row ``gain_mismatch_low`` with them.

.. list-table:: Worst corner of each row, extracted against schematic
   :header-rows: 1

   * - row
     - limit
     - SKY130 extracted
     - SKY130 schematic
     - SG13G2 extracted
     - SG13G2 schematic
   * - memory_error
     - 100 nA
     - 11.3 nA (sf_cold)
     - 18.9 nA (ff_cold)
     - 83.7 nA (ff_hot)
     - 84.9 nA (ff_hot)
   * - compliance
     - 0.6 V
     - 0.557 V (sf_cold)
     - 0.520 V (sf_cold)
     - 0.425 V (ss_hot)
     - 0.423 V (ss_hot)
   * - noise (95 % bound)
     - 300 uV
     - 276.0 uV (tt)
     - 273.8 uV (tt)
     - 287.4 uV (ss_cold)
     - 285.5 uV (sf_hot)
   * - supply_current
     - 60 uA
     - 36.9 uA (fs_hot, 1.8 V)
     - 36.9 uA (fs_hot, 1.8 V)
     - 37.1 uA (ff_hot, 1.2 V)
     - 37.0 uA (ff_hot, 1.2 V)
   * - gain_mismatch
     - 1.5 %
     - 0.52 %
     - 0.49 %
     - 0.48 %
     - 0.63 %
   * - gain_mismatch_low (own row, tt and ff_cold)
     - 1.5 %
     - 0.99 % (ff_cold)
     - 0.94 % (ff_cold)
     - 1.25 % (ff_cold)
     - 1.34 % (ff_cold)
   * - memory_yield, compliance_yield
     - 0.95
     - 1.0, 1.0
     - 1.0, 1.0
     - 1.0, 1.0
     - 1.0, 1.0
   * - output_resistance (stretch)
     - 50 Mohm
     - 17.8 Mohm (ff_cold), missed
     - 56.6 Mohm (sf_cold)
     - 15.4 Mohm (sf_cold), missed
     - 19.1 Mohm (ss_cold), missed
   * - settling (stretch)
     - 1000 ns
     - 1020 ns (ss_hot), missed
     - 682 ns (fs_hot)
     - 1262 ns (fs_cold), missed
     - 1000 ns (ss_cold)
   * - memory_error_low_supply (stretch)
     - 100 nA
     - 16.1 nA (sf_cold, 1.4 V)
     - 12.7 nA (fs_cold, 1.4 V)
     - 86.7 nA (ff_hot, 1.0 V)
     - 92.8 nA (ff_hot, 1.0 V)
   * - compliance_low_supply (stretch)
     - 0.6 V
     - 1.4 V at ss_cold and sf_cold, 0.611 V at tt_cold, missed (review row R7)
     - 1.4 V at ss_cold and sf_cold, 0.600 V at tt_cold
     - 0.421 V (fs_hot, 1.0 V)
     - 0.421 V (fs_hot, 1.0 V)
   * - area (stretch)
     - 20,000 um2
     - 19,885 um2
     -
     - 16,747 um2
     -

The output resistance is held with ``g1`` and ``pd`` floating, as on the chip, from the signoff runs and the schematic runs (``signoff sim ... compliance copier_compliance --schematic``) of commit d0c3434, whose other rows repeat the figures above except the noise, which draws anew.
With ``g1`` and ``pd`` held by sources (``rout_forced_mohm``) the extracted channel gives 81.3 to 166.1 Mohm on SKY130 and 20.3 to 25.2 Mohm on SG13G2.
The output couples into ``g1`` through the wiring and the open sample switch, and the held current follows it through gm1; on the schematic, without the wiring, SKY130 keeps 56.6 to 121.2 Mohm.

The supply current is given with the output at full scale.
Beyond full scale it grows with the output current, which the channel does not limit.

Against the layout with 6/3 um (SKY130) and 2/0.8 um (SG13G2) units of Mrep and Mg (the signoff runs of commit 99ee9b0), the gain mismatch at 1 uA fell from 1.86 and 2.16 % at ff_cold (``signoff sim signoff/KIT.toml gain_low`` on commit 4746bb9), and the gain at 10 uA kept its gm, so the noise stays as it was.
The larger gate current of Mg on ``pd`` raises the SG13G2 memory error from 56.6 nA (sf_hot) to 83.7 nA (ff_hot), the cost of the longer units (Sizing of Mrep and Mg), and the SKY130 compliance moves from 0.549 to 0.557 V and its area from 18,195 to 19,885 um2.

The noise figure is the 95 % upper bound at the first look that decides the row, so at a corner where the row is met it sits close under 300 uV whatever the spread, and its worst corner moves from run to run because trnoise does not repeat.

``make mc-full`` runs the three Monte Carlo benches at tt over 500 samples instead of 40, outside CI, and writes ``doc/datasheet/mc_full_KIT.csv``.
Its run on commit f4b67e4 (the three benches of each kit one after the other with ``-j 2``, both kits at the same time) gave both yields at 1.0 on both kits, so every one of the 500 samples held the memory and compliance rows, and a gain sigma over mean at 10 uA of 0.49 % on SKY130 and 0.53 % on SG13G2, against 1.5 %.

Three figures move by more than 20 % on extraction.
The memory error on SKY130 falls from 18.9 nA to 11.3 nA at the worst corner, while SG13G2 stays within 2 %.
The extracted netlist gives every device its drawn source and drain areas, which the schematic leaves out, and adds the wiring capacitance, 0.10 pF of it on ``g1``.
The memory bench prints the error of each stored level as the injection at the start of the hold and the drift over the 100 us after it, and at ff_hot and 10 uA the two move in opposite directions.

.. list-table:: Memory error on SKY130 at ff_hot (nA), the channel's netlist varied, on the layout before Cs moved over the arrays
   :header-rows: 1

   * - netlist
     - injection at 10 uA
     - drift at 10 uA
     - memory_error
   * - schematic
     - 11.7
     - 10.9
     - 18.7
   * - extracted
     - -16.3
     - 31.8
     - 12.6
   * - extracted without its wiring capacitors
     - 8.7
     - 33.6
     - 36.3
   * - extracted without the drawn source and drain areas
     - -15.6
     - 10.3
     - 6.2

The drawn junctions triple the drift (their leakage at the hot corner), and the wiring capacitance turns the injection negative, so the two partly cancel and the extracted figure comes out below the schematic's.
The cancellation depends on both and is not a design margin.
On the present layout the extracted figure at ff_hot is 9.6 nA.
The last two rows come from batch ngspice runs of copies of signoff's deck of that corner (``build/signoff/sky130/spec/memory/ff_hot``) with the capacitors or the area parameters of the channel's devices deleted from the netlist, which no committed bench repeats, and the first from ``signoff sim signoff/sky130.toml memory --corner ff_hot --schematic``.
The settling time rises at every corner on both kits, to 1010 to 1020 ns on SKY130 and 1010 to 1262 ns on SG13G2.
The reset is released 1 us after the copy starts, and the wiring from ``rst`` to ``pd`` (1.5 fF on SKY130, 1.0 fF on SG13G2, against 0.19 and 0.13 fF from ``rstb``) then steps ``pd``, so that the copy moves to a new current that is more than the 10 nA band away, and the figure becomes the time of the release plus the last settling (pending rows ``cells:channel:settling:KIT``).
The read is not affected, because the copy ends 1 us after the release and stores the current after it.
On SG13G2 the cold corners add some 250 ns, because there the copy loop answers the step with more ringing: on the layout before Mrep and Mg were resized, at tt_cold ``g1`` overshot its final value by 136 uV 50 ns after the release and by 87 uV again about 200 ns after it, against its band of 78 uV, where tt gave 74 and 58 uV against 85 uV.
These waveforms come from copies of signoff's settle deck of each corner with ``g1`` written out, which no committed bench repeats.
On SKY130 the memory error at the 1.4 V stretch supply rises from 12.7 to 16.1 nA (+27 %), and its worst corner moves from fs_cold to sf_cold.

Crossings
---------

The crossings run the shortest case of every channel bench where the signed-off corners do not reach: at the stretch supply, with V_M moved, with the passives of the other process extreme, and over two reads in a row.
They run on the schematic (``build/KIT/netlist/channel.spice`` and its subcells), and the same cases run on the extracted channel with ``make crossings-extracted`` (Extracted channel).
Every figure of this section outside Extracted channel was printed on this change by ``python -m centroidcells.crossings --kit KIT``, which ``make crossings`` runs for each kit after it has built the default cells of both kits.
The command is not part of ``make test``.
Under ``taskset -c 4,5``, with two runs at a time, the 105 cases took 155 s.

Each deck is rendered from the bench templates through ``centroidcells.benches.channel_context``, so the phases, the hold, the read instant and the read filter are those of the benches.
The runner writes the corner's header as signoff does for the devices of the channel (transistors and capacitors at the corner's process and passives, seed 1, the temperature and the supply) and runs ngspice 45 through ``centroidcells.sim``, one thread and one folder a case under ``build/crossings/KIT/CASE``, with every figure in ``build/crossings/KIT/results.csv``.
ngspice starts with the project's own start-up lines rather than signoff's, whose compatibility mode on SKY130 can move a figure slightly, so a case need not agree exactly with signoff's run of the same corner.
On the extracted channel the unmoved settling case of SKY130 at ss_cold and 1.62 V gives 1014.0 ns, where signoff's run of the same netlist printed 1014.3 ns, and that of SG13G2 at ss_cold and 1.08 V gives 1080.4 ns, as signoff's run did.
The command fails when a case does not run, when a case misses without its row in ``signoff/pending``, and when a listed case is met.

.. list-table:: Shortest case of each bench
   :header-rows: 1

   * - bench
     - case
     - judged figure and limit
   * - memory
     - 10 uA stored alone
     - the size of the error of that level against the 100 nA of ``memory_error``, since one level has no spread
   * - compliance
     - the bench as signoff runs it
     - ``headroom_v`` against 0.6 V
   * - supply
     - the bench as signoff runs it, at the case's supply
     - ``idd_ua`` against 60 uA
   * - gain
     - one sample, without mismatch
     - ``gain_us``, which must be positive, because the gain row is sigma over mean of 40 samples
   * - settle
     - the bench as signoff runs it
     - ``settle_ns`` against the 1000 ns of the ``settling`` stretch row

.. list-table:: Groups of cases
   :header-rows: 1

   * - group
     - corners and supply
     - change
   * - stretch supply
     - ss_cold and ff_hot at the lowest supply of the channel's stretch rows (1.4 V on SKY130, 1.0 V on SG13G2)
     - none
   * - V_M
     - ss_cold and ff_hot at the minimum supply of the locked corners (1.62 V, 1.08 V), beside the unmoved channel there
     - V_M at 0.65 and 1.35 times its value at that corner and supply
   * - passives
     - ss_cold with the passives of ff_hot, and ff_hot with those of ss_cold, at the minimum supply
     - capacitors (and resistors with them) low or high on SKY130, bcs or wcs on SG13G2
   * - step
     - ss_cold and ff_hot at the stretch supply
     - 10 uA copied in one read, then 1 uA in the next
   * - repeat
     - sf_hot at 1.08 V, SG13G2 only (review row R5)
     - two reads in a row under photocurrent with 1 uA stored

V_M is moved by the length of the device that sets it, the triode device (0.5/16 um) on SG13G2 and the lower device of the self-cascode (1/5 um) on SKY130.
The length is passed to ``grgc()`` as its own size, and the channel takes a copier built on that grgc in place of its own, so the kit files are not changed.
The runner finds the length from the V_M of an operating point (reset and copy held, 10 uA stored, ``out`` at vdd/2) at the case's corner and supply, by a secant on the logarithms of length and V_M, to within 1 % in at most eight operating points.

The step case is the memory bench with two channels over two reads 102.1 us apart, spaced as in the noise bench.
One channel copies 10 uA and then 1 uA, its ``iset`` stepped as the second reset begins, and the other copies 1 uA both times.
The error of the stepped channel at the second read is judged, and its difference from the other channel is what the first copy leaves behind.
The repeat case is one channel with 1 uA stored over the same two reads under a photocurrent of 2.48 nA from 0.5 us on.
That is the 250 fC of the gain bench's 50 mV integration spread over the 101 us from the release to the read.
Both reads integrate the same charge, so the difference of the two read currents is judged against the 100 nA of the memory row.

Results
~~~~~~~

.. list-table:: Stretch supply, 1.4 V on SKY130 and 1.0 V on SG13G2
   :header-rows: 1

   * - figure
     - limit
     - SKY130 ss_cold
     - SKY130 ff_hot
     - SG13G2 ss_cold
     - SG13G2 ff_hot
   * - memory error at 10 uA (nA)
     - 100
     - 8.1
     - 11.2
     - -12.3
     - -100.3, missed
   * - compliance (V)
     - 0.6
     - 1.400, missed
     - 0.516
     - 0.361
     - 0.409
   * - supply current (uA)
     - 60
     - 35.2
     - 36.6
     - 36.4
     - 36.9
   * - gain (uS)
     - positive
     - 75.9
     - 91.9
     - 139.6
     - 114.9
   * - settling (ns)
     - 1000
     - 1032, missed
     - 648
     - 1316, missed
     - 516

.. list-table:: V_M at 0.65, 1 and 1.35 times its value, minimum supply (1.62 V on SKY130, 1.08 V on SG13G2)
   :header-rows: 1

   * - figure
     - corner
     - SKY130 0.65
     - SKY130 1
     - SKY130 1.35
     - SG13G2 0.65
     - SG13G2 1
     - SG13G2 1.35
   * - V_M (V)
     - ss_cold
     - 0.0787
     - 0.1209
     - 0.1646
     - 0.0509
     - 0.0786
     - 0.1061
   * - V_M (V)
     - ff_hot
     - 0.0977
     - 0.1509
     - 0.2041
     - 0.0880
     - 0.1354
     - 0.1828
   * - device length (um)
     - ss_cold
     - 2.13
     - 5
     - 8.7
     - 10.4
     - 16
     - 21.39
   * - device length (um)
     - ff_hot
     - 2.44
     - 5
     - 8.245
     - 10.6
     - 16
     - 21.11
   * - memory error at 10 uA (nA)
     - ss_cold
     - 11.0
     - 11.7
     - 12.0
     - -12.4
     - -13.9
     - -14.4
   * - memory error at 10 uA (nA)
     - ff_hot
     - 21.0
     - 22.8
     - 23.5
     - -83.0
     - -92.0
     - -95.6
   * - compliance (V)
     - ss_cold
     - 0.472
     - 0.472
     - 0.468
     - 0.423
     - 0.417
     - 0.406
   * - compliance (V)
     - ff_hot
     - 0.492
     - 0.488
     - 0.488
     - 0.417
     - 0.414
     - 0.414
   * - supply current (uA)
     - ss_cold
     - 36.7
     - 36.7
     - 36.7
     - 36.5
     - 36.5
     - 36.5
   * - supply current (uA)
     - ff_hot
     - 36.8
     - 36.8
     - 36.8
     - 37.0
     - 37.0
     - 37.0
   * - gain (uS)
     - ss_cold
     - 120.1
     - 119.9
     - 119.9
     - 141.9
     - 142.0
     - 141.9
   * - gain (uS)
     - ff_hot
     - 95.8
     - 95.6
     - 95.5
     - 117.1
     - 116.0
     - 115.6
   * - settling (ns)
     - ss_cold
     - 523
     - 511
     - 509
     - 1120, missed
     - 999.6
     - 1004, missed
   * - settling (ns)
     - ff_hot
     - 648
     - 648
     - 646
     - 570
     - 508
     - 468

.. list-table:: Passives of the other extreme, minimum supply
   :header-rows: 1

   * - figure
     - SKY130 ss_cold, low
     - SKY130 ff_hot, high
     - SG13G2 ss_cold, bcs
     - SG13G2 ff_hot, wcs
   * - memory error at 10 uA (nA)
     - 16.6
     - 17.4
     - -13.3
     - -92.8
   * - compliance (V)
     - 0.468
     - 0.488
     - 0.414
     - 0.414
   * - supply current (uA)
     - 36.7
     - 36.8
     - 36.5
     - 37.0
   * - gain (uS)
     - 120.0
     - 95.5
     - 142.0
     - 116.0
   * - settling (ns)
     - 507
     - 638
     - 997.6
     - 540

.. list-table:: Stored current stepped from 10 to 1 uA, stretch supply
   :header-rows: 1

   * - kit
     - corner
     - error at the second read (nA)
     - 1 uA copied twice (nA)
     - left by the first copy (nA)
   * - SKY130
     - ss_cold, 1.4 V
     - 1.05
     - 1.02
     - 0.03
   * - SKY130
     - ff_hot, 1.4 V
     - 2.19
     - 2.01
     - 0.18
   * - SG13G2
     - ss_cold, 1.0 V
     - -1.88
     - -0.73
     - 1.15
   * - SG13G2
     - ff_hot, 1.0 V
     - -7.79
     - -7.68
     - 0.11

In the repeat case on SG13G2 at sf_hot the reads give 1455.2 and 1467.0 nA, a difference of 11.8 nA against the 100 nA of the memory row.

Of the 105 cases, six miss, and each stands in ``signoff/pending`` as a ``crossings:CASE:KIT`` row.
None is mended.
The memory case of SG13G2 follows from the gate area of Mg (Sizing of Mrep and Mg), and the others are not mistakes in the design that a small change would fix.

At the 1.4 V stretch supply SKY130 misses compliance at ss_cold, as review row R7 expects, and settling with it.
In the dark the held current is within 3.5 nA, and the memory case meets with 8.1 nA.
Under signal the output stops 184 nA short of its 10 uA full scale (``signal_error_na``), because at 1.4 V and -40 C the cascode bias ``vcasp`` has no room and Mg and Mgc run out of headroom before they carry the 20 uA of a full-scale output, so the figure is vdd.
Settling ends at 1032 ns, 32 ns after the release of the reset gate, which moves ``g1`` out of its 36 uV band once more.
At 1.62 V the same corner settles in 511 ns.

On SG13G2 the settling figure at ss_cold is held at the end of the reset phase.
At that corner the reset gate charges the 5 pF of the photodiode slowly (its on-resistance is the pending row ``cells:transmission_gate:on_resistance``), so ``pd`` is still short of its new reset level when the 1 us reset ends, and ``g1`` enters its band only then (999.6 ns at 1.08 V).
Whenever the release of the reset gate moves ``g1`` out of its band again, the figure is 1000 ns plus the time ``g1`` takes to return, which is 316 ns at 1.0 V, and 120 and 4 ns at 1.08 V with V_M at 0.65 and 1.35 times its value.
The copy phase runs on for 1 us after the release and stores the current that follows, so the reads are not affected, and the memory cases there give 12.3 to 14.4 nA.
A wider reset gate would settle ``pd`` within the reset, but it would raise the leakage into ``pd``, which sets the memory row on SG13G2 (Sizing of Mrep and Mg), so the gate is kept.

At the 1.0 V stretch supply SG13G2 misses the memory case at ff_hot by 0.3 nA, with -100.3 nA at 10 uA.
Of that, -94.7 nA is the drift over the hold (``drift_i10u_na``) and -5.6 nA the injection (``injection_i10u_na``).
The drift is the current into ``pd`` integrated over the read (Leakage into pd), and the gate current of Mg in it grows with the gate area of Mg.
With Mrep and Mg of four 2/0.8 um units a side the drift at ff_hot and 1.08 V was -49.4 nA in the same case, against -88.2 nA with the present 3/1.2 um units, while the gain there stayed at 116 uS.
The extracted channel meets the case with -97.0 nA (Extracted channel).

V_M moved by 35 % either way keeps every binding row on both kits.
The largest change is in the memory error at 10 uA and ff_hot on SG13G2, -83.0 and -95.6 nA against -92.0 nA, mostly in its drift over the hold (-78.3 and -92.1 nA against -88.2 nA).
The lower V_M lifts ``x`` in the copy at 10 uA and ff_hot from 0.339 to 0.361 V on SG13G2, far under the 0.78 V that review row R15 feared, and compliance there is 0.417 V against 0.414 V.
The passives of the other extreme move the memory error at 10 uA by 4.9 and 5.4 nA on SKY130 and by at most 0.8 nA on SG13G2, and settling by at most 32 ns, and they leave compliance, supply current and gain within 1 %.

The first copy leaves at most 1.15 nA in the second (SG13G2 at ss_cold and 1.0 V).
In the repeat case the transmission gate holds ``pd`` within 0.031 mV of the gate of Mrep at both releases (``residue_1_mv``, ``residue_2_mv``).
Mrep restores the 50 mV itself, through its own 1/gm at 1 uA on 5 pF, and the second reset level lies 0.60 mV under the first (``shift_mv``).
The double sampling cancels that level, and the 11.8 nA by which the second read exceeds the first is the rise of gm of Mg over the read from the lower level.

``tests/test_crossings.py`` checks the case list of both kits, the judging at each limit, the worst pick in both orders, and that a missing or unreadable figure, a case without its netlists and the kit ``nokit`` fail.
Two of its cases run the memory and step decks on the behavioural channel of the bench tests.
For the extracted channel it checks the flat probes and the moved length on a small netlist of each kit, and that a missing netlist, one that is not text or has no ``.subckt channel`` or no ``.ends``, other ports, an unread line, a probe of a net that the netlist lacks, and a V_M device that is missing, found twice or of another length fail.

Extracted channel
~~~~~~~~~~~~~~~~~

``python -m centroidcells.crossings --kit KIT --extracted PATH`` runs the same cases on the flat channel of an extracted netlist instead of the schematic, and writes them under ``build/crossings-extracted/KIT``.
``make crossings-extracted`` passes the netlist of a whole signoff run, ``build/signoff/KIT/netlists/channel.spice``, and fails when it is missing.
``EXTRACTED`` names another netlist, with ``%`` for the kit, for example ``EXTRACTED='build/signoff/%.extract.channel/netlists/channel.spice'`` after ``signoff extract signoff/KIT.toml channel``.
The command is not part of ``make test``.

The netlist must hold exactly one ``.subckt channel`` with the schematic's ports, and every line inside it must be a device, a capacitor or a resistor.
Each run takes its own copy of it.
The decks probe inner nets by their schematic paths, which become the flat names under the instance (``xstep.xcopier.g1`` becomes ``xstep.xcopier_g1``).
A probe of a net that the netlist does not have fails the case, because the held-output source of the compliance bench would otherwise sit on a new, floating node.

V_M is moved by the length of the same device as on the schematic, which is found by its nets.
On SG13G2 it is the nmos with its gate on ``vdd`` between ``xcopier_xgrgc_vm`` and ``vss``, and on SKY130 the nmos with its gate on ``xcopier_xgrgc_vmgen`` between the same two nets.
It must be found once, or as fingers whose widths add up to the kit's, at the kit's size within the 1 % that lvs allows, and anything else stops the run before a case starts.
Only its ``l`` is changed, and its drawn source and drain and the wiring around it stay as extracted.
That is sound because the node is held by the 30 x 30 um filter capacitor, and the search ends on the same lengths as on the schematic at every case, with the unmoved V_M within 1 uV of the schematic's.

A case that misses on the extracted channel stands in ``signoff/pending`` as ``crossings:extracted_CASE:KIT``, apart from the schematic's row of the same case, because a listed case that is met fails the run that met it.

The extracted figures below were printed on this change by ``python -m centroidcells.crossings --kit KIT --extracted PATH`` on the netlists of full signoff runs of this layout (sha256 beginning ``2638282af2a6`` on SKY130 and ``2900b8444da7`` on SG13G2, printed by the command), which is what ``make crossings-extracted`` runs.
The schematic figures beside them come from ``python -m centroidcells.crossings --kit KIT`` on the same change, which repeats every figure of Results.
Under ``taskset -c 4,5``, with two runs at a time, the 105 extracted cases took 167 s.

.. list-table:: Range of each figure over the cases of a kit, schematic and extracted
   :header-rows: 1

   * - figure
     - limit
     - SKY130 schematic
     - SKY130 extracted
     - SG13G2 schematic
     - SG13G2 extracted
   * - memory error at 10 uA (nA)
     - 100
     - 8.1 to 23.5
     - -9.7 to 17.7
     - -100.3 to -12.3
     - -98.4 to -10.7
   * - compliance (V)
     - 0.6
     - 0.468 to 1.400
     - 0.500 to 1.400
     - 0.361 to 0.423
     - 0.364 to 0.425
   * - supply current (uA)
     - 60
     - 35.22 to 36.82
     - 35.25 to 36.88
     - 36.41 to 36.96
     - 36.44 to 36.99
   * - gain (uS)
     - positive
     - 75.9 to 120.1
     - 76.4 to 121.0
     - 114.9 to 142.0
     - 115.4 to 142.1
   * - settling (ns)
     - 1000
     - 507 to 1032
     - 1010 to 1678
     - 468 to 1316
     - 1010 to 1500
   * - error at the second read of the step (nA)
     - 100
     - 1.05 to 2.19
     - -1.09 to 2.12
     - -7.79 to -1.88
     - -10.95 to -4.29
   * - difference of two reads (nA)
     - 100
     -
     -
     - 11.8
     - 13.6
   * - cases missed
     -
     - 2 of 52
     - 11 of 52
     - 4 of 53
     - 10 of 53

.. list-table:: Settling (ns) of each case, schematic and extracted
   :header-rows: 1

   * - corner and change
     - SKY130 schematic
     - SKY130 extracted
     - SG13G2 schematic
     - SG13G2 extracted
   * - ss_cold, stretch supply
     - 1032
     - 1678
     - 1316
     - 1500
   * - ff_hot, stretch supply
     - 648
     - 1010
     - 516
     - 1010
   * - ss_cold, minimum supply
     - 511
     - 1014
     - 999.6
     - 1080
   * - ff_hot, minimum supply
     - 648
     - 1014
     - 508
     - 1010
   * - ss_cold, V_M x0.65
     - 523
     - 1167
     - 1120
     - 1144
   * - ss_cold, V_M x1.35
     - 509
     - 1052
     - 1004
     - 1016
   * - ff_hot, V_M x0.65
     - 648
     - 1192
     - 570
     - 1324
   * - ff_hot, V_M x1.35
     - 646
     - 1044
     - 468
     - 1012
   * - ss_cold, other passives
     - 507
     - 1010
     - 997.6
     - 1238
   * - ff_hot, other passives
     - 638
     - 1020
     - 540
     - 1014

Every settling case misses on the extracted channel of both kits, for the reason of the pending rows ``cells:channel:settling:KIT``.
The release of the reset 1 us after the copy starts steps ``pd`` through the wiring from ``rst``, 1.5 fF on SKY130 and 1.0 fF on SG13G2 against 0.19 and 0.13 fF from ``rstb`` (``python -m centroidcells.coupling`` on the same netlists).
That moves the current the copy settles to by more than the 10 nA of the band, so the figure is 1000 ns plus the time ``g1`` takes to follow.
In 10 of the 20 cases ``g1`` is back in its band within 21 ns, with V_M at 1.35 times its value on SKY130 within 52 ns, and at SG13G2 ss_cold and 1.08 V within 80 ns.
It takes longer with V_M at 0.65 times its value (167 and 192 ns on SKY130, 144 and 324 ns on SG13G2) and at SG13G2 ss_cold with the bcs passives (238 ns).
At ss_cold and the stretch supply ``g1`` has not settled when the reset is released on either kit, and the loop then rings, which ends these cases at 1678 and 1500 ns.
Copies of these extracted settle decks with ``g1`` and ``pd`` written out, which no committed bench repeats, show the release stepping ``pd`` by -0.30 to -0.35 mV on SKY130 and by -0.14 to -0.22 mV on SG13G2, and ``g1`` 150 to 300 uV from its final value at the release in the 18 cases other than ss_cold at the stretch supply.
At the stretch supply and ss_cold they show ``g1`` 1.40 mV (SKY130) and 1.06 mV (SG13G2) off at the release, ringing to 2.0 and 3.1 mV off 60 and 150 ns after it.

No other bench misses on the extracted channel where it met on the schematic.
SKY130 misses compliance at ss_cold and 1.4 V as on the schematic, with the output 191 nA short of full scale under signal, and elsewhere its compliance rises by at most 0.036 V (to 0.504 V at ss_cold with the low passives).
The memory case of SG13G2 at ff_hot and 1.0 V meets with -97.0 nA where the schematic misses, with less drift (-85.2 against -94.7 nA) and more injection (-11.9 against -5.6 nA).
The largest memory error is -98.4 nA at SG13G2 ff_hot with V_M at 1.35 times its value (-95.6 nA on the schematic).
The first copy of the step leaves at most 2.04 nA in the second (SG13G2 ss_cold and 1.0 V, 1.15 nA on the schematic), and the repeat case reads 1440.4 and 1454.0 nA.

Planted faults
--------------

Each configuration plants the two compliance faults of the specification in the channel, judged against ``spec:compliance`` on the extracted channel, and each patch has a copier-level entry of its own against ``copier_compliance`` (doc/copier.rst).

.. list-table:: Compliance faults, the faulted figure over the corners against 0.6 V
   :header-rows: 1

   * - fault
     - patch
     - fails
     - caught
     - SKY130
     - SG13G2
   * - gain_stage_short_compliance
     - ``tests/faults/gain_stage_short_lvs.patch``
     - spec:compliance
     - yes
     - 1.62 V (vdd) at every corner
     - 1.08 V (vdd) at every corner
   * - gain_stage_short_copier_compliance
     - ``tests/faults/gain_stage_short_lvs.patch``
     - spec:copier_compliance
     - yes
     - 1.62 V (vdd) at every corner
     - 1.08 V (vdd) at every corner
   * - cascode_quarter_w
     - ``tests/faults/cascode_quarter_w.patch``
     - spec:compliance
     - no
     - 0.480 to 0.553 V (sf_cold)
     - 0.369 to 0.425 V (ss_hot)
   * - cascode_quarter_w_copier
     - ``tests/faults/cascode_quarter_w.patch``
     - spec:copier_compliance
     - no
     - 0.132 to 0.184 V (ss_hot)
     - 0.107 to 0.539 V (ff_hot)

The figures are those of ``signoff run signoff/KIT.toml`` on commit f4b67e4, and each entry's runs are kept in ``build/signoff/KIT/faults/NAME/run``.
Without a fault the extracted channel gives 0.484 to 0.557 V on SKY130 and 0.369 to 0.425 V on SG13G2 over the corners.

The gain-stage short leaves T2 off, so the copier holds nothing and the bench reports vdd at every corner.
The bench probes ``g1`` of the faulted layout, which is why the channel's top cell labels it.

The quarter-width T2 lifts the lowest ``out`` of the channel by 0.008 to 0.016 V on SKY130 and by 0.013 to 0.016 V on SG13G2 on the schematic, to at most 0.180 V on both kits.
The figure is the largest of the four sides of the compliance bench, and at every corner that side is one that T2 does not set: the high side under signal, and on SG13G2 at ss_cold the low side under signal.
The extracted figure therefore moves by at most one step of the bench's grid (4 mV on SKY130, 2.7 mV on SG13G2), and T2 is not made smaller to catch the fault (pending rows ``KIT:faults:cascode_quarter_w`` and ``KIT:faults:cascode_quarter_w_copier``).

Timed on one core with the channel on the schematic, each entry costs one build of the default cells (26 s on SKY130, 18 s on SG13G2) and its faulted check (8 to 21 s at the copier's level, 40 to 64 s at the channel's), so the four add about 210 core-seconds to a full run on SKY130 and 220 on SG13G2.

Noise
-----

The noise row asks for the noise referred to ``pd`` of one double-sampled read, at most 300 uV rms.
Its bench is ``python -m centroidcells.noise --kit KIT``, which signoff runs as the command of the bench ``noise`` at every corner, with the corner's model header and the channel's netlist, and which renders its decks from ``benches/noise_spectra.sp.j2``, ``benches/noise_read.sp.j2`` and ``benches/noise_check.sp.j2``.
At each corner and at 1 and 10 uA stored it does three things.

1. ``.noise`` runs of the channel, from 100 Hz to 1 GHz at 20 points a decade: one instance in the hold phase (``rst`` low, ``cp`` low, ``rd`` high, ``g1`` tied through a noiseless 1 Mohm to the value that a second instance in the copy phase holds), read at ``out`` through the read filter, and the copy-phase instance read at ``g1``.
   Every element of the bench itself is noiseless (``noisy=0`` on the ties and the filter resistor), so each spectrum is the channel's alone, and the contributions of its devices, summed by part, must add up to it within 0.1 % or the run fails.
2. The gain at the same stored current, by the gain bench's own deck (a 50 mV integration on ``pd``), since gm of Mg at 1 uA is a third of that at 10 uA.
   At 10 uA this is the figure of the gain bench.
3. One transient of reads as the plan defines them (reset 1 us, copy to 2 us, the read 100 us after the copy through the 1 MHz filter), one after another, 100 ns apart, with three trnoise sources in place of the devices' noise.

The sources are:

* the transconductor (Mg, Mgc and its bias, Mrep, the reset gate) as a current beside Mg, always on, so that the 1/f noise of Mg at the copy and at the read is one process and the double sampling cancels it as in the channel;
* the copier and the read gate in hold as a current into ``x``, multiplied by 1 - v(cp)/vdd so that it is off while the copy loop is closed;
* the copier's sampled noise as a current into ``g1``, multiplied by v(cp)/vdd (R8), so that it cannot random-walk on Cs in hold.

Each source's spectrum at its node is the sum of its devices' contributions divided by the transfer from a test current at that node to the output (``.noise`` of the same instance with that current as its input), fitted as W + K / f^alpha from 1 kHz to 3 MHz in hold and to 30 MHz in copy (the copier's flicker falls as f^-0.8, not f^-1, which a fixed exponent missed by 34 %).
trnoise draws white samples of rms na every step nt and Kasdin's 1/f^alpha sequence, joined linearly, which is 2 na^2 nt sinc^4(f nt) + 2 namp^2 nt^(1 - alpha) (2 pi f)^-alpha one-sided; both laws were compared with ngspice runs through the read filter (``tests/test_noise.py``).
The 1/f amplitude comes from K and alpha, and na is set so that the source gives, through its path, the variance that ``.noise`` gives its devices there.
The copy loop passes noise to about 20 MHz, far above what a step of 119 to 238 ns carries, so the transconductor's source, sized for the read filter, brings only part of Mg's sampled noise onto ``g1``; the ``g1`` source takes the rest, so that the held ``g1`` has the variance of the copy-phase ``.noise`` of every device, and at least kT/Cs.
The noise of T1 at the copy (in the ``g1`` source) and in hold (in the ``x`` source) is drawn as two independent processes, so the double sampling does not cancel T1's flicker in the bench as it does in the channel; the figure is on the high side for it.

The step is 2^-22 s (238 ns) on SG13G2 and 2^-23 s (119 ns) on SKY130, a power of two so that the breakpoints of the three sources fall on the same times: with a step of 200 ns the breakpoints of two sources fell a few attoseconds apart, and ngspice took about 30 extra steps at each, 6.7 times the run.
The largest step is 2 us, since the breakpoints set the steps, and ngspice's least step is 1e-11 of the largest: at 0.2 us a step that ended a few attoseconds short of a breakpoint stopped the transient (``timestep too small``), which ngspice reports with exit 0, so ``centroidcells.sim`` now fails a run whose output says so.

The figure ``noise.input_uv`` is the standard deviation of the read currents of the transient, their mean removed, divided by the gain, at each stored current; the larger of the two is judged (R24).
Forty reads at eleven corners and two levels would not fit the kit's time (R25), so the transient stops at the first of 5, 8, 12, 18 and 27 reads where the 95 % one-sided bound on the standard deviation decides the row: its upper bound under 300 uV, or its lower bound over it.
The printed figure is that upper bound, with the estimate (``estimate_1u_uv``, ``estimate_10u_uv``), the mean (``mean_na``, the memory error of that level, which the memory bench reads too) and the count of reads (``reads``) beside it.
Because the bound is printed where it first falls under the limit, it lies close under 300 uV at most corners whatever the estimate.
Looking five times raises the chance that a channel whose true figure is at the limit passes from 5 % to between 10 and 20 % (``test_looking_five_times_raises_the_chance_of_a_pass`` in ``tests/test_noise.py``, a Monte Carlo of the rule on 2000 sets of normal reads).
The decision is made inside the transient: the deck stops after each read it may look at, computes the bound from the reads so far with factors that Python writes into it, and resumes only if the row is undecided; Python then reads every read and fails the run unless the count is the one its own rule gives.
ngspice's trnoise does not repeat from run to run (even with ``setseed``), so every run is a new draw of the reads.

The two self-checks are the bench ``noise_check`` (``--check``), at tt and 10 uA stored, each on its own stretch row:

* a static record: one reset and copy, then 800 us with the switches held, the output current through the read filter on a 20 ns grid; its variance about a fitted line (which takes the drift of ``pd`` and ``g1``) against the hold-phase ``.noise`` spectrum of the output current weighted by the share of each frequency that the line leaves (``noise_check.static_error_pct``, in % of the rms, within 10 %);
* a ``g1`` record: 500 reads as the bench's, but with holds of 0.3 us instead of 100 us, so that 500 copies fit in the time; ``g1`` at the end of each hold, about its line over the reads, against the copy-phase ``.noise`` spectrum on ``g1`` with the same weighting, and at least kT/Cs (``noise_check.g1_error_pct``, in % of the variance, within 20 %).
  With the sources off the held ``g1`` varies by 0.001 uV from read to read, so the record itself adds nothing; a first record with copies of 1 us and no reset alternated by 175 uV from copy to copy and was dropped.
  A ``g1`` source left on in hold random-walks and fails this check (``tests/test_noise.py``, on a stand-in).

Both rows are stretch rows, because a new draw every run makes each figure scatter: on SKY130 the ``g1`` figure came to 3.3, 8.8, 11.8 and 26.0 % over four runs of the same design (the pending row ``tests:noise_g1_check:sky130``), and on SG13G2 to 1.2 to 13.5 %; the static figure came to 0.2 to 7.4 % on SKY130 and 1.0 to 4.0 % on SG13G2.

Figures of the noise bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/KIT.toml`` on the extracted channel, on commit f4b67e4 (``build/signoff/KIT/spec/values.csv``).
Each run draws anew, so the next run gives other figures.

.. list-table:: noise.input_uv by corner (uV rms, the 95 % bound where it decides)
   :header-rows: 1

   * - corner
     - SKY130
     - SG13G2
   * - tt
     - 276.0
     - 158.2
   * - tt_cold
     - 251.8
     - 229.6
   * - tt_hot
     - 257.1
     - 254.3
   * - ss_cold
     - 167.6
     - 287.4
   * - ss_hot
     - 250.6
     - 162.3
   * - ff_cold
     - 262.2
     - 245.8
   * - ff_hot
     - 156.9
     - 260.9
   * - sf_cold
     - 229.4
     - 272.7
   * - sf_hot
     - 253.3
     - 275.7
   * - fs_cold
     - 247.3
     - 258.4
   * - fs_hot
     - 260.5
     - 248.5

At 10 uA stored the estimates lie between 66 and 166 uV over 5 to 12 reads on SKY130 and between 46 and 176 uV over 5 to 12 reads on SG13G2; at 1 uA, 26 to 97 uV on SKY130 and 18 to 96 uV on SG13G2, each from five reads.
The mean read current at 10 uA is -9.0 to 17.1 nA on SKY130 and -102.5 to -7.7 nA on SG13G2, the memory error of that level.
On the channel's schematic (the run named in Figures) the bounds were 160 to 274 uV on SKY130 and 174 to 285 uV on SG13G2.

Breakdown by device
~~~~~~~~~~~~~~~~~~~

``python -m centroidcells.noise --kit KIT --breakdown FOLDER`` runs the same ``.noise`` decks outside signoff on the channel's schematic at tt and the minimum supply, and integrates each part's contribution from 100 Hz to 1 GHz, once in hold at ``out`` through the read filter and once in copy at ``g1``, the latter taken to the output by gm1 (the output current's change for 1 mV on ``g1`` in hold).
Each is divided by the gain at its stored current to refer it to ``pd``.
Neither is double-sampled, so the flicker of Mg counts in full here, while the read cancels much of it.
FOLDER must be an absolute path, because ngspice runs each deck in its own folder and includes the header and netlist by the path as given.
The figures below are from its run on this change.

.. list-table:: noise referred to pd at tt, uV rms (hold at out / copy at g1)
   :header-rows: 1

   * - part
     - SKY130 1 uA
     - SKY130 10 uA
     - SG13G2 1 uA
     - SG13G2 10 uA
   * - Mg
     - 22.4 / 30.1
     - 14.3 / 53.5
     - 26.3 / 35.4
     - 23.8 / 52.8
   * - T1
     - 41.3 / 53.0
     - 40.7 / 110.1
     - 32.1 / 37.2
     - 40.1 / 56.0
   * - T2
     - 6.6 / 9.9
     - 2.0 / 18.1
     - 2.5 / 4.8
     - 1.6 / 8.4
   * - gain stage
     - 8.1 / 11.7
     - 11.0 / 25.3
     - 8.3 / 12.2
     - 31.8 / 60.4
   * - V_M
     - 1.6 / 1.8
     - 4.4 / 4.2
     - 0.0 / 0.0
     - 0.0 / 0.0
   * - Mgc and its bias
     - 3.1 / 5.2
     - 3.6 / 18.3
     - 1.8 / 3.5
     - 3.4 / 9.1
   * - sample switch
     - 0.0 / 1.4
     - 0.0 / 3.7
     - 0.1 / 2.2
     - 0.1 / 4.4
   * - reset and read gates, Mrep, Cs
     - 1.0 / 0.1
     - 0.2 / 0.2
     - 1.9 / 0.5
     - 0.6 / 0.6
   * - total
     - 48.3 / 63.0
     - 45.0 / 127.8
     - 42.5 / 53.1
     - 56.6 / 98.7
   * - gain (uS) and gm1 (uS)
     - 24.1 and 23.5
     - 105.1 and 188.8
     - 37.0 and 24.2
     - 125.8 and 110.2

Against the plan's budget (Architecture, Current, noise and error budgets), the sampled noise on ``g1`` is the largest term on both kits at both levels, as the plan has it.
On SG13G2 at 10 uA three parts bring nearly equal shares of it.
The gain stage brings 60 uV, against the budget's line of about 60 uV for stage and V_M noise, with the stage at 71 to 111 nV/rtHz (pending row ``cells:grgc:noise``).
T1 brings 56 uV, where the plan's line for T1 after double sampling is 70 uV, and Mg brings 53 uV, for which the plan gave no line since its Mg was to be 64 um2 or more (Mg is 14.4 um2 a side, four units of 3/1.2 um, see Sizing of Mrep and Mg).
On SKY130 T1 dominates at both levels, with 110 uV in copy at 10 uA, above the budget's 30 uV line for T1 after double sampling.
Mg there is 144.5 um2 a side (four units of 8.5/4.25 um), above the plan's floor, and brings 54 uV in copy at 10 uA.
The bench's transient, which double-samples, keeps the read inside the row at every corner (Figures of the noise bench).
The root sum of squares of the two columns at 10 uA is 114 uV on SG13G2 and 135 uV on SKY130, against the plan's estimates of about 135 uV on SG13G2 and 90 uV on SKY130.

Growth of the 1/f part with the hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m centroidcells.noise --kit KIT --growth FOLDER`` (run outside CI, on this change) takes the hold-phase ``.noise`` spectrum of the output current from the same decks as the breakdown, on the channel's schematic at tt and the minimum supply.
It weights the spectrum by the double sampling of two reads a hold apart, 2 (1 - cos 2 pi f T), integrates it from 100 Hz and refers it to ``pd`` by the gain.
It is an estimate from the spectrum, not a transient, and it leaves out the sampled noise on ``g1``, which does not grow with the hold.

.. list-table:: hold-phase noise after double sampling, referred to pd at tt (uV rms)
   :header-rows: 1

   * - hold
     - SKY130 1 uA
     - SKY130 10 uA
     - SG13G2 1 uA
     - SG13G2 10 uA
   * - 100 us
     - 61.5
     - 56.8
     - 52.2
     - 69.0
   * - 1 ms
     - 61.6
     - 57.5
     - 55.0
     - 73.2
   * - 10 ms
     - 66.6
     - 60.9
     - 57.3
     - 75.6

From 100 us to 10 ms the 1/f part lifts the double-sampled hold noise by 8 % at 1 uA and 7 % at 10 uA on SKY130, and by 10 % at both levels on SG13G2.

Time
~~~~

The noise bench is the longest of the channel's benches.
The signoff runs of commit f4b67e4 on the extracted channel, each with ``-j 2`` and the two at the same time on a machine shared with other runs, took 947 s of wall time on SKY130 and 1118 s on SG13G2.
The 80 runs of ``gain_low`` cost about a minute of one core a kit (``signoff sim signoff/KIT.toml gain_low`` at tt and ss_cold with ``-j 3`` took 20 s on SKY130 and 25 s on SG13G2).
CI prints the stage time of each kit's signoff.

Behavioural model
-----------------

``veriloga/channel.va`` is a behavioural view of the channel's terminals for system simulation, the module ``channel_va`` with the ports of the channel in the same order.
It is a view and not a signed-off block, so it uses ideal elements inside.
Its parameters are the model cards of ``veriloga/channel_KIT.params.spice``, one card for each corner of ``signoff/KIT.limits.toml`` and named ``channel_va_CORNER``, which ``python -m centroidcells.model --kit KIT`` writes from the last signoff run in ``build/signoff/KIT``.
The build compiles the module with OpenVAF into ``build/veriloga/channel.osdi`` (``make build-KIT``), and both configurations load that file into every simulation through ``[spice] osdi``.
An instance is ``NNAME vdd vss pd out iset ibias rst rstb cp cpb rd rdb channel_va_tt``.

Equations
~~~~~~~~~

Mrep and Mg follow one EKV law of the source-gate voltage with a mobility term, I = Ispec s^2 / (1 + theta s) with s = ln(1 + exp((VSG - VT) / (2 S))).
The ``iset`` pin draws that current from ``vdd`` at VSG = V(vdd) - V(iset), so it settles at the reset level of the programmed current.
While ``rst`` is high, ``pd`` is tied to ``iset`` through ``rreset``.
``pd`` carries its own capacitance, ``cpd + cpd_slope (V(pd) - cpd_v)``, beside the photodiode, and a leakage current into it that is interpolated linearly in V(pd) between the four reset levels of the memory bench and held constant beyond them.
Mg carries ``ratio`` times the law at the voltage of ``pd``.

While ``cp`` is high, the stored current follows the current of Mg with the time constant ``tau``.
In hold it drifts by ``droop`` (in A/s, in the output's sense), and the output is offset by ``offset``, both interpolated linearly in the stored current between 1, 2, 5 and 10 uA.
While ``rd`` is high, the current out of ``out`` is the current of Mg times tanh(V(vdd, out) / ``knee_high``) less the stored current less the offset times tanh(V(out) / ``knee_low``), each tanh divided by its value at vdd/2, less (V(out) - vdd/2) / ``rout``.
The switches scale their terms by the clock's voltage over vdd.
``vdd`` also carries ``idd`` to ``vss``, and ``ibias`` is loaded by 600 kohm to ``vdd``, which is not fitted.

Fit
~~~

.. list-table:: Sources of the parameters, all on the extracted channel
   :header-rows: 1

   * - parameter
     - source
   * - ispec, vth, slope, theta, ratio
     - least squares over the four reset levels of the memory bench (``pd`` at 3 us) and the transfer runs
   * - cpd, cpd_slope, cpd_v
     - the charge of each transfer run over its drop of ``pd``, less the photodiode's 5 pF, a line in V(pd)
   * - leakage into pd
     - the move of ``pd`` of each level of the memory bench over its 99 us, times the photodiode and cpd
   * - offset, droop
     - the injection and drift of each level of the memory bench, with gm times the move of ``pd`` taken off the drift
   * - tau
     - ``copier_settle.settle_ns`` over ln(9 uA / 10 nA)
   * - rreset
     - ``tgate.ron_kohm``, the largest on-resistance of the reset gate from 0 to vdd, which overstates it at the reset levels
   * - rout, knee_low, knee_high
     - ``rout_mohm``, ``low_out_v`` (10 uA held falls by 100 nA) and ``high_signal_v`` (Mg at 20 uA falls by 100 nA) of the compliance bench
   * - idd
     - the ``supply_current`` row less the 10 uA of Mrep, the 20 uA of Mg at full scale and ``ibias``

The transfer runs are the generator's own ngspice runs of ``characterisation/transfer.sp.j2`` with the header and the extracted netlist of signoff's noise run of each corner (``build/signoff/KIT/spec/noise/CORNER``).
Each holds eight channels at 1, 2, 5 and 10 uA stored and integrates a photocurrent for 10 us from 4 us into the hold, a nominal drop of 25 or 75 mV, and it reads the output 2 us after the integration less the output at 3.9 us.
The gain bench's own figure is not used, because its output before the integration is taken at 2.05 us, 43 ns after the read gate closes, when the output is still settling.
On SKY130 at tt and 1 uA stored it reads -149 nA there and -110 nA at 2.099 us, against an injection of -1.4 nA once settled (a copy of the noise run's gain deck with two more measures), so that figure stands about 12 % above the transfer runs.
Over the eleven corners the law meets the reset levels within 0.19 to 0.66 mV on SKY130 and 1.04 to 1.85 mV on SG13G2, and the transfer runs within 0.45 to 1.31 % and 0.45 to 1.28 %, the largest of each corner being written in the card's file.
A law without the mobility term missed the transfer runs by up to 6 % on SKY130.
The generator reads every log and row before its first run, and a missing or unparsed figure, a row of another netlist or a memory bench log that does not match ``values.csv`` fails it.
It takes about 90 s a kit on one core.

The cards come from the signoff runs of commit d0c3434 in ``build/signoff/sky130`` (channel.gds sha256 b47f72dd7b30) and ``build/signoff/sg13g2`` (23b1662dfd05), which the first line of each file names, and their ``rout`` is the held output resistance with ``g1`` and ``pd`` floating.

.. list-table:: Parameters at the corners of the comparison (tt, ss_cold, ff_hot)
   :header-rows: 1

   * - parameter
     - SKY130
     - SG13G2
   * - ispec (uA)
     - 15.4, 13.6, 17.2
     - 1.11, 0.99, 1.36
   * - vth (V)
     - 1.146, 1.243, 1.059
     - 0.327, 0.413, 0.240
   * - slope (mV)
     - 45.1, 35.3, 53.1
     - 26.9, 21.5, 32.2
   * - theta
     - 0.966, 1.098, 0.929
     - 0.027, 0.041, 0.026
   * - ratio
     - 0.985, 0.988, 0.990
     - 0.993, 0.982, 0.996
   * - cpd (fF) at cpd_v (V)
     - 740 at 0.471, 793 at 0.358, 706 at 0.572
     - 163 at 0.639, 166 at 0.564, 163 at 0.723
   * - cpd_slope (fF/V)
     - -993, -1217, -872
     - -290, -290, -364
   * - leakage into pd at 10 and 1 uA stored (pA)
     - 2.46 and 1.42, 3.07 and 2.18, 3.59 and 2.42
     - 13.09 and -1.62, 5.75 and 0.72, 43.04 and -15.81
   * - offset at 1 and 10 uA (nA)
     - -1.41 and -19.7, -2.30 and -18.9, -0.87 and -20.4
     - -1.70 and -13.2, -1.95 and -11.0, -1.42 and -14.6
   * - droop at 1 and 10 uA (nA/ms)
     - 15.0 and 148, 19.4 and 170, 44.4 and 382
     - -7.8 and 52, 0.2 and 27, -162.1 and 28
   * - tau (ns)
     - 34.5, 29.9, 34.7
     - 56.0, 67.9, 60.3
   * - rreset (kohm)
     - 24.9, 658.9, 5.2
     - 4.6, 49.3, 1.7
   * - rout (Mohm)
     - 23.2, 20.3, 24.6
     - 17.9, 15.6, 17.8
   * - knee_low, knee_high (mV)
     - 57 and 165, 51 and 169, 64 and 168
     - 48 and 135, 38 and 122, 58 and 144
   * - idd (uA)
     - 6.0, 5.9, 6.0
     - 5.9, 5.8, 6.1

Comparison
~~~~~~~~~~

The bench ``model`` is ``python -m centroidcells.model --kit KIT --compare``, which signoff runs at each corner of its rows with ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.
It renders ``benches/model.sp.j2``, in which eight extracted channels and eight instances of the model of that corner run the read of the phase table side by side, with the photodiode and the read filter of the other benches.
Four are dark at 1, 2, 5 and 10 uA stored, and four integrate a photocurrent from 2.1 us to the read at 102 us, of 1.5 or 3 nA, a drop of about 30 or 60 mV, at 1 and 10 uA stored.
The run takes signoff's start-up file, which loads the compiled model.
The bench prints each read on both sides, the read-current difference in % of the extracted read under photocurrent, the memory-error difference in nA of each dark read, and the largest of each (``read_pct``, ``memory_na``), which the rows ``model_read`` (at most 2 %) and ``model_memory`` (at most 20 nA) judge at tt, ss_cold and ff_hot.

.. list-table:: Largest differences, model against the extracted channel
   :header-rows: 1

   * - corner
     - SKY130 read
     - SKY130 memory
     - SG13G2 read
     - SG13G2 memory
   * - tt
     - 0.91 % (1 uA, 30 mV)
     - 0.05 nA
     - 0.92 % (10 uA, 30 mV)
     - 0.11 nA
   * - ss_cold
     - 0.61 % (10 uA, 30 mV)
     - 0.01 nA
     - 1.50 % (10 uA, 30 mV)
     - 0.13 nA
   * - ff_hot
     - 1.07 % (1 uA, 30 mV)
     - 0.10 nA
     - 0.58 % (10 uA, 30 mV)
     - 0.38 nA

These come from ``signoff sim signoff/KIT.toml model`` on commit f4b67e4, with the cards refitted from that commit's signoff runs.
At tt the extracted reads under photocurrent are 540, 1313, 2577 and 5437 nA on SKY130 (the model 545, 1319, 2576 and 5452 nA) and 890, 2242, 3391 and 7289 nA on SG13G2 (885, 2239, 3360 and 7247 nA).
The memory error is fitted on the same dark read, so its row checks the model's implementation and the split of the drift between ``pd`` and the copier, not a prediction.
The read current is compared at other drops and a longer integration than those of the fit.
The settling, the reset, the knees, the output resistance and the supply current of the model are not compared with the channel.

``tests/test_model.py`` compiles ``channel.va`` with OpenVAF and runs the model alone for one read at 10 uA stored with a hand-written card.
Its drop of ``pd`` is the photocurrent's charge over 5 pF and cpd within 0.5 % (9.61 mV), its dark read is the card's offset within 0.2 nA (-10.00 nA), and its signal (782.3 nA) is gm times the drop within 5 % (770.9 nA, the rest being the law's curvature) and the law itself within 0.5 % (783.6 nA).
