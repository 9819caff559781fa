channel
=======

The channel is the photodiode readout of the library: a photodiode with a current-mode transintegrator and current-mode double sampling (Large-Area Photosensing in CMOS, Chapter 7.4).
The photodiode integrates onto ``pd``, which the reset gate ties to the reset level on ``iset`` and then leaves floating.
The PMOS transconductor Mg has its gate on ``pd`` and its drain on the cascode Mgc, whose drain ``x`` is the copier's input.
Right after the reset is released the copier stores the drain current of Mg, and in hold it sinks that stored current, so the current leaving ``out`` through the read gate is the present current of Mg less the stored one.
The reset level, the reset charge, the offset of Mg and the copier's own mismatch cancel, and what remains is the copier's sampling noise, its charge injection and whatever current reaches ``pd`` or ``g1`` during the read.

The reset level is set by Mrep, a diode-connected PMOS on ``iset`` that carries the programming current of 1 to 10 uA.
Mrep and Mg are the two sides of one common-centroid PMOS pair (``matched_pair`` with its n-well on vdd), so at reset Mg carries ``iset`` at every corner, and that is the current the copier stores.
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
     - 6/3 um
     - 2/0.8 um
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

The cell's extent is signoff's lvs figure ``channel.area_um2`` (stretch row ``area``, at most 20,000 um2), from the signoff runs of both configurations with Cs over the grgc's arrays.

.. list-table:: Extent and parts of the channel
   :header-rows: 1

   * - kit
     - channel
     - copier
     - all parts
     - wiring capacitance
   * - SKY130
     - 166.4 x 109.4 um, 18,195 um2
     - 119.0 x 55.0 um, 6,547 um2 (36 %)
     - 8,061 um2 (44 %)
     - 1,003 fF
   * - SG13G2
     - 166.0 x 98.9 um, 16,415 um2
     - 124.1 x 53.4 um, 6,628 um2 (40 %)
     - 7,711 um2 (47 %)
     - 543 fF

The storage capacitor Cs is drawn over the grgc's arrays (doc/copier.rst), with its bottom plates on vss between ``g1`` on the top plates and the wiring below.
Under the grgc, where the copier drew it before, it took 28.9 um of the copier's height on SKY130, and the copier was 9,736 um2 on SKY130 and 10,474 um2 on SG13G2 (signoff runs of the layout at commit 8da52ec).
Over the arrays it saves 3,190 um2 of the copier on SKY130 and 3,846 um2 on SG13G2.
The channel keeps its extent, because the column is now the taller part: 32.1 x 100.3 um on SKY130 (24.6 x 88.7 um on SG13G2) beside a copier 55.0 um tall (53.4 um).
Over the copier the column leaves 45.3 um (35.3 um) of height empty across the copier's width, 5,391 um2 on SKY130 and 4,381 um2 on SG13G2, which is what a column folded beside the copier could save at most.
Stacked over the copier instead, the column would add its height across the copier's width, 11,935 um2 on SKY130 and 10,997 um2 on SG13G2, where beside the copier it makes the cell 47.4 um wider than the copier on SKY130 (41.9 um on SG13G2), 5,186 and 4,144 um2 over the cell's height.
The eleven port tracks over the cell take 6.4 um of height on SKY130 (about 1,060 um2 across the cell).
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
     - 1.388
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
The coupling that remains is not balanced by ``rstb``, so the release of the reset steps ``pd`` by about 0.4 mV on SKY130 (1.2 fF x 1.62 V over 5 pF, besides the overlap inside the gate), which the copy that follows stores and the double sampling removes.

Sizing of Mrep and Mg
---------------------

Mrep and Mg are the two halves of a common-centroid pmos pair with its n-well on vdd, four units a side.
Their size sets four figures of the channel against each other.
A larger gate area lowers the mismatch of Mg against Mrep, which sets the gain mismatch, but on SG13G2 it raises the gate current of Mg on ``pd`` and with it the drift over the read.
A larger overdrive lowers gm of Mg, and with it both the drift error and the effect of a threshold mismatch, at the cost of noise referred to ``pd`` and of headroom at the top of ``out``.

Each candidate below was characterised by ``PDK_ROOT=/opt/pdk .venv/bin/python -m centroidcells.pdleak --kit KIT --sizing`` on commit 088413b, with the channel built at the candidate's size and every other size at the kit's default.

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
     - sigma over mean of gm of Mg at 10 uA stored and tt over 40 Monte Carlo samples of the pair with seeds 1 to 40, sigma being the sample standard deviation
   * - noise
     - the noise of Mg referred to its gate, integrated from 1 kHz to 1 MHz, at 10 uA stored and tt
   * - top headroom
     - vdd less the highest drain voltage of Mgc up to which Mg and Mgc carry 10 uA within 100 nA of their current with the drain at vdd/2, the largest over the corners

The gain mismatch comes from ``characterisation/pairmc.sp.j2``: the pair alone, Mrep on an ideal 10 uA sink, the gate of Mg on that of Mrep through a source stepped by 1 mV either side, and the drain of Mg held at its voltage in the channel at tt.
Both the threshold and the current-factor mismatch of each unit are on.
Mismatch is turned on as ``signoff sim signoff/KIT.toml mirror --samples 2`` does it, read from the deck it leaves in ``build/signoff/KIT.sim.mirror/spec/mirror/tt_sample_1/run.sp``.
On SG13G2 that is the ``mos_tt_mismatch`` section of ``cornerMOSlv.lib``, and on SKY130 the ``tt`` section with ``MC_MM_SWITCH=1`` set after it, each with ``.option seed=N``.
``tests/test_pdleak.py`` checks that one seed gives one gm and that another seed gives another on both kits.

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
     - 17.4
     - 0.286 (ss_hot)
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
     - 19.9
     - 0.290 (fs_hot)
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
     - 35.2
     - 0.320 (fs_hot)

The plan's 4 x 6/3 um draws 81 pA of gate current at tt and 208 pA at ff_hot, and its spread of 394 nA is four times the memory row.
The drift spread then falls with the gate area, until the reset gate's own terms set its floor at ff_hot: about 40 pA out of ``pd`` at 1 uA through the pmos dummy and about 20 pA in at 10 uA through the junctions, neither of which depends on Mg.
The mismatch falls with the gate area and with the overdrive, and 2/0.5 um misses the 1.06 % that the mirror rows of ``signoff/sg13g2.limits.toml`` give this pair out of the 1.5 % gain mismatch row.

Four units of 2/0.8 um a side are chosen.
Their spread of 63.40 nA at ff_hot keeps within the 70 nA line of the memory row, their gain mismatch of 0.84 % within 1.06 %, their noise of 30.5 uV is a tenth of the 300 uV row, and their top headroom of 0.311 V is under the 0.6 V compliance row.
The plan's 3/0.8 um unit gives 72.13 nA and misses the line.
The 1.6/0.8 um unit gives 3.6 nA less spread at the same estimated mismatch, but its area is 20 % smaller, and 40 samples fix sigma only within about 11 % (one standard error), so the larger unit is kept.
The choice is ``pair = [2.0, 0.8]`` and ``pair_units = 4`` in ``[cells.channel]`` of ``centroidcells/kits/sg13g2.toml``.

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
     - noise (uV rms)
     - top headroom (V)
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
     - 17.4
     - 0.350 (fs_hot)

The gate current of Mg is zero in the SKY130 models (the table then names the first corner as the worst), and every candidate keeps the drift spread under 1 nA, so the size is set by the mismatch.
Only 6/3 and 4/2 um stay under the 1.06 % share, and four units of 6/3 um a side are kept, with 0.55 % of gain mismatch, 13.3 uV of noise and a top headroom of 0.315 V.
Its area of 72 um2 also meets the plan's floor of 64 um2 for the 1/f noise of Mg after double sampling.
``[cells.channel]`` of ``centroidcells/kits/sky130.toml`` is unchanged.

On SG13G2 the chosen Mg has 6.4 um2, well under that floor, so the 10 uV line of the 1/f noise of Mg in the plan's noise budget does not hold there, and the channel's noise bench decides the noise row.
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
The deck also prints the capacitance of the devices on ``pd`` from the current of the source at 1 kHz: 45 to 67 fF on SG13G2 and 0.28 to 0.40 pF on SKY130.
The error uses the 5 pF of the photodiode alone, which overstates it by that share.
A run fails when a figure is missing, unreadable or not finite.
Both decks set ``gmin`` to 1e-15 S, because ngspice's default of 1e-12 S across every junction passes about 1 pA at 1 V of reverse bias, more than the real junctions of SKY130 at 85 C.

The schematic of a SKY130 device has no diffusion area, so the reset devices of the term circuit are given that of a lone finger as the device generator draws it, 0.29 um beyond the gate (ad = 0.29 W, pd = 2 (W + 0.29)), which is what Magic extracts from such a device.
The SG13G2 models compute the same geometry (0.34 um beyond the gate) from the schematic.
The extracted channel assigns each net's diffusion to one of its devices, so its areas differ, and the memory bench of the extracted channel gives the final figure.

The corners are the eleven of ``signoff/KIT.limits.toml`` at the minimum supply (1.08 V on SG13G2, 1.62 V on SKY130).

SG13G2
~~~~~~

The tables were printed by ``PDK_ROOT=/opt/pdk .venv/bin/python -m centroidcells.pdleak --kit sg13g2`` on commit 088413b, with Mrep and Mg of four 2/0.8 um units a side.

At 1 uA stored ``pd`` sits highest and the gate drive of Mg is smallest.
The reset switch term is then the largest at every corner except ss_cold, where the gate current of Mg leads, and tt_hot, ss_hot and fs_hot, where the junctions lead.
Most of it is the ``pd``-side pmos dummy (2/0.13 um), whose channel is inverted with its gate at vss and tunnels out of ``pd`` (about 40 pA at ff_hot).
At 10 uA the gate current of Mg grows (25 pA at ff_hot) and ``pd`` falls, which reverses the bias of the p+ diffusions further.
At 85 C the junctions pass 13 to 21 pA into ``pd``, which the PSP junction model of SG13G2 places mostly along the gate edge of the two pmos devices, and at 27 C and below they pass under 0.1 pA.
The error at 10 uA is negative at every corner, and the error at 1 uA is positive at every corner except ss_cold, tt_hot, ss_hot and fs_hot, and the spread is largest at ff_hot, where the two lie furthest apart.

.. list-table:: Largest error at each stored current on SG13G2
   :header-rows: 1

   * - stored (uA)
     - largest error (nA)
     - corner
     - net into pd (pA)
   * - 1
     - +9.81
     - ff_hot
     - -23.595
   * - 10
     - -56.78
     - sf_hot
     - +28.175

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
     - 0.7228
     - +2.111
     - -5.457
     - +0.057
     - -3.289
     - 23.7
     - +1.56
   * - tt_cold
     - 0.6838
     - +1.761
     - -2.822
     - +0.000
     - -1.060
     - 28.7
     - +0.61
   * - tt_hot
     - 0.7658
     - +1.928
     - -9.230
     - +14.144
     - +6.842
     - 20.6
     - -2.82
   * - ss_cold
     - 0.6372
     - +0.739
     - -0.547
     - +0.000
     - +0.193
     - 28.5
     - -0.11
   * - ss_hot
     - 0.7177
     - +0.812
     - -2.011
     - +14.986
     - +13.787
     - 20.4
     - -5.63
   * - ff_cold
     - 0.7328
     - +4.373
     - -12.655
     - +0.000
     - -8.282
     - 29.0
     - +4.80
   * - ff_hot
     - 0.8162
     - +4.171
     - -40.804
     - +13.038
     - -23.595
     - 20.8
     - +9.81
   * - sf_cold
     - 0.7083
     - +2.769
     - -5.838
     - +0.000
     - -3.069
     - 28.8
     - +1.77
   * - sf_hot
     - 0.7910
     - +2.901
     - -18.441
     - +13.631
     - -1.909
     - 20.7
     - +0.79
   * - fs_cold
     - 0.6605
     - +1.126
     - -1.446
     - +0.000
     - -0.320
     - 28.6
     - +0.18
   * - fs_hot
     - 0.7418
     - +1.249
     - -5.202
     - +14.566
     - +10.614
     - 20.5
     - -4.35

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
     - 0.5860
     - +8.423
     - -1.995
     - +0.079
     - +6.507
     - 110.2
     - -14.34
   * - tt_cold
     - 0.5683
     - +6.327
     - -0.965
     - +0.000
     - +5.362
     - 125.3
     - -13.44
   * - tt_hot
     - 0.6105
     - +9.761
     - -3.513
     - +20.719
     - +26.967
     - 99.9
     - -53.89
   * - ss_cold
     - 0.5215
     - +2.982
     - -0.090
     - +0.000
     - +2.892
     - 124.0
     - -7.17
   * - ss_hot
     - 0.5611
     - +3.855
     - -0.541
     - +21.116
     - +24.430
     - 98.3
     - -48.01
   * - ff_cold
     - 0.6180
     - +13.746
     - -6.026
     - +0.000
     - +7.721
     - 127.2
     - -19.64
   * - ff_hot
     - 0.6623
     - +24.816
     - -18.643
     - +20.137
     - +26.310
     - 101.9
     - -53.59
   * - sf_cold
     - 0.5932
     - +9.244
     - -2.475
     - +0.000
     - +6.769
     - 126.0
     - -17.06
   * - sf_hot
     - 0.6364
     - +15.544
     - -7.822
     - +20.453
     - +28.175
     - 100.8
     - -56.78
   * - fs_cold
     - 0.5449
     - +4.315
     - -0.258
     - +0.000
     - +4.057
     - 124.9
     - -10.13
   * - fs_hot
     - 0.5858
     - +6.101
     - -1.612
     - +20.912
     - +25.401
     - 99.2
     - -50.39

Error spread
^^^^^^^^^^^^

The spread is the error at 1 uA less the error at 10 uA at the same corner.
Its largest value is 63.40 nA at ff_hot, against the 70 nA budget line of the leakage into ``pd``.

.. list-table::
   :header-rows: 1

   * - corner
     - error at 1 uA (nA)
     - error at 10 uA (nA)
     - spread (nA)
   * - tt
     - +1.56
     - -14.34
     - 15.90
   * - tt_cold
     - +0.61
     - -13.44
     - 14.05
   * - tt_hot
     - -2.82
     - -53.89
     - 51.07
   * - ss_cold
     - -0.11
     - -7.17
     - 7.06
   * - ss_hot
     - -5.63
     - -48.01
     - 42.38
   * - ff_cold
     - +4.80
     - -19.64
     - 24.44
   * - ff_hot
     - +9.81
     - -53.59
     - 63.40
   * - sf_cold
     - +1.77
     - -17.06
     - 18.83
   * - sf_hot
     - +0.79
     - -56.78
     - 57.57
   * - fs_cold
     - +0.18
     - -10.13
     - 10.32
   * - fs_hot
     - -4.35
     - -50.39
     - 46.04

SKY130
~~~~~~

The tables were printed by ``PDK_ROOT=/opt/pdk .venv/bin/python -m centroidcells.pdleak --kit sky130`` on commit 088413b, with Mrep and Mg of four 6/3 um units a side.

The SKY130 models carry no gate tunnelling, so the term of Mg is zero.
The junctions of the reset gate pass about 0.5 pA into ``pd`` at 85 C and a few fA at 27 C and below, and the reset switch passes at most 0.022 pA.
The largest spread is 0.72 nA at ff_hot, against the 5 nA budget line.

.. list-table:: Largest error at each stored current on SKY130
   :header-rows: 1

   * - stored (uA)
     - largest error (nA)
     - corner
     - net into pd (pA)
   * - 1
     - -0.15
     - ff_hot
     - +0.505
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
     - 0.5817
     - +0.000
     - +0.000
     - +0.002
     - +0.002
     - 16.7
     - -0.00
   * - tt_cold
     - 0.4659
     - +0.000
     - +0.002
     - +0.002
     - +0.004
     - 20.8
     - -0.00
   * - tt_hot
     - 0.6830
     - +0.000
     - +0.000
     - +0.505
     - +0.505
     - 14.4
     - -0.15
   * - ss_cold
     - 0.4550
     - +0.000
     - +0.003
     - +0.002
     - +0.005
     - 20.7
     - -0.00
   * - ss_hot
     - 0.6718
     - +0.000
     - +0.000
     - +0.505
     - +0.505
     - 14.4
     - -0.15
   * - ff_cold
     - 0.4768
     - +0.000
     - +0.002
     - +0.002
     - +0.004
     - 20.8
     - -0.00
   * - ff_hot
     - 0.6943
     - +0.000
     - +0.000
     - +0.504
     - +0.505
     - 14.5
     - -0.15
   * - sf_cold
     - 0.4270
     - +0.000
     - +0.004
     - +0.002
     - +0.006
     - 20.7
     - -0.00
   * - sf_hot
     - 0.6438
     - +0.000
     - +0.000
     - +0.505
     - +0.505
     - 14.4
     - -0.15
   * - fs_cold
     - 0.5047
     - +0.000
     - +0.001
     - +0.002
     - +0.003
     - 20.8
     - -0.00
   * - fs_hot
     - 0.7222
     - +0.000
     - +0.000
     - +0.504
     - +0.504
     - 14.5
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
     - 0.4093
     - +0.000
     - +0.005
     - +0.003
     - +0.008
     - 94.3
     - -0.01
   * - tt_cold
     - 0.3223
     - +0.000
     - +0.014
     - +0.003
     - +0.017
     - 109.1
     - -0.04
   * - tt_hot
     - 0.4876
     - +0.000
     - +0.001
     - +0.506
     - +0.507
     - 84.9
     - -0.86
   * - ss_cold
     - 0.3108
     - +0.000
     - +0.017
     - +0.003
     - +0.020
     - 108.4
     - -0.04
   * - ss_hot
     - 0.4757
     - +0.000
     - +0.002
     - +0.506
     - +0.508
     - 84.5
     - -0.86
   * - ff_cold
     - 0.3337
     - +0.000
     - +0.011
     - +0.003
     - +0.014
     - 109.7
     - -0.03
   * - ff_hot
     - 0.4995
     - +0.000
     - +0.001
     - +0.506
     - +0.507
     - 85.4
     - -0.87
   * - sf_cold
     - 0.2830
     - +0.000
     - +0.022
     - +0.003
     - +0.025
     - 108.0
     - -0.05
   * - sf_hot
     - 0.4479
     - +0.000
     - +0.003
     - +0.506
     - +0.509
     - 84.5
     - -0.86
   * - fs_cold
     - 0.3614
     - +0.000
     - +0.009
     - +0.003
     - +0.011
     - 109.7
     - -0.02
   * - fs_hot
     - 0.5272
     - +0.000
     - +0.001
     - +0.505
     - +0.506
     - 85.4
     - -0.86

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
     - -0.01
     - 0.01
   * - tt_cold
     - -0.00
     - -0.04
     - 0.04
   * - tt_hot
     - -0.15
     - -0.86
     - 0.72
   * - ss_cold
     - -0.00
     - -0.04
     - 0.04
   * - ss_hot
     - -0.15
     - -0.86
     - 0.71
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
     - -0.05
     - 0.05
   * - sf_hot
     - -0.15
     - -0.86
     - 0.71
   * - fs_cold
     - -0.00
     - -0.02
     - 0.02
   * - fs_hot
     - -0.15
     - -0.86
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

.. list-table::
   :header-rows: 1

   * - corner
     - stored (uA)
     - I_pd t / C_pd (uV)
     - transient (uV)
     - difference
   * - tt
     - 1
     - -65.17
     - -65.13
     - +0.1 %
   * - tt
     - 10
     - +128.48
     - +128.31
     - -0.1 %
   * - ff_hot
     - 1
     - -467.56
     - -466.07
     - +0.3 %
   * - ff_hot
     - 10
     - +519.50
     - +517.10
     - -0.5 %

The cross-check is not run on SKY130.
Its schematic devices carry no diffusion, so the channel in a transient holds none of the junctions that make up nearly all of the term, and with the drawn diffusion ``pd`` would move by at most 9.55 uV (printed by the SKY130 command).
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
     - rout_mohm
     - a fifth channel in hold with ``pd`` and ``g1`` held where the down channel left them, AC at vdd/2

The full-scale integration drives ``pd`` with a photocurrent of 0.1 times the output's shortfall from 10 uA, so the output rises to full scale with a time constant of about 0.6 us and no overshoot.
The read of the memory bench is the output current at 102 us, 100 us after the end of the copy, through the filter.
The gain bench subtracts the output current before the integration, so the copier's own error does not count as gain.

Each bench has behavioural stand-in tests in ``tests/test_channel_benches.py`` (a channel of known errors, knees, transconductance, output resistance, supply and copy time constant): a case on each side of the memory limit, both orders of the compliance sides, a channel that holds nothing and one without gain (both give vdd), both senses of the gain, and a deck without its cell, which must fail.
``tests/test_channel.py`` compares the gain with gm of Mg from the operating point (within 20 %, because the bench reads a secant over 50 mV) and the supply current with the sum of the branch currents of the PMOS devices on vdd.

Figures
-------

Every row is judged on the extracted channel, from ``signoff run signoff/KIT.toml`` on the layout with Cs over the grgc's arrays (``build/signoff/KIT/spec/values.csv``).
The schematic figures beside them are from the CI run of the change that added the noise bench (a clean clone under ``.ci/run``), when the channel had no layout yet.
Every locked binding row is met on both kits.
The own row ``gain_mismatch_low`` is missed on both: ``signoff sim signoff/KIT.toml gain_low`` at all eleven corners on the extracted channel of this layout gives 1.61 % at tt and 1.85 to 1.86 % at the cold corners on SKY130, and 1.96 % and 2.14 to 2.16 % on SG13G2, against 1.5 % (pending rows ``KIT:spec:gain_mismatch_low``).
At 1 uA Mrep and Mg run in weak inversion, where the threshold mismatch between them moves the current of Mg at the reset level, and gm with it, about three times as much as at 10 uA.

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
     - 11.5 nA (fs_hot)
     - 18.8 nA (ff_cold)
     - 56.6 nA (sf_hot)
     - 56.2 nA (sf_hot)
   * - compliance
     - 0.6 V
     - 0.549 V (sf_cold)
     - 0.516 V (sf_cold)
     - 0.428 V (fs_hot)
     - 0.425 V (fs_hot)
   * - noise (95 % bound)
     - 300 uV
     - 298.0 uV (fs_cold)
     - 294.1 uV (fs_hot)
     - 292.6 uV (tt)
     - 291.9 uV (fs_cold)
   * - supply_current
     - 60 uA
     - 36.9 uA (fs_hot, 1.8 V)
     - 36.8 uA (fs_hot, 1.8 V)
     - 37.0 uA (ff_hot, 1.2 V)
     - 37.0 uA (ff_hot, 1.2 V)
   * - gain_mismatch
     - 1.5 %
     - 0.57 %
     - 0.57 %
     - 0.78 %
     - 0.80 %
   * - memory_yield, compliance_yield
     - 0.95
     - 1.0, 1.0
     - 1.0, 1.0
     - 1.0, 1.0
     - 1.0, 1.0
   * - output_resistance (stretch)
     - 50 Mohm
     - 76.1 Mohm (sf_cold)
     - 76.9 Mohm (sf_cold)
     - 16.8 Mohm (sf_cold), missed
     - 16.8 Mohm (ss_cold), missed
   * - settling (stretch)
     - 1000 ns
     - 1016 ns (ss_hot), missed
     - 628 ns (fs_hot)
     - 1260 ns (fs_cold), missed
     - 998 ns (ss_cold)
   * - memory_error_low_supply (stretch)
     - 100 nA
     - 15.6 nA (sf_cold, 1.4 V)
     - 12.6 nA (fs_cold, 1.4 V)
     - 59.4 nA (sf_hot, 1.0 V)
     - 60.0 nA (sf_hot, 1.0 V)
   * - compliance_low_supply (stretch)
     - 0.6 V
     - 1.4 V at ss_cold and sf_cold, 0.611 V at tt_cold, missed (review row R7)
     - 1.4 V at ss_cold and sf_cold, 0.600 V at tt_cold
     - 0.421 V (fs_hot, 1.0 V)
     - 0.421 V (fs_hot, 1.0 V)
   * - area (stretch)
     - 20,000 um2
     - 18,195 um2
     -
     - 16,415 um2
     -

The noise figure is the 95 % upper bound at the first look that decides the row, so at a corner where the row is met it sits close under 300 uV whatever the spread, and its worst corner moves from run to run because trnoise does not repeat.
On the layout before Cs moved over the arrays the same bench gave 297.6 uV at tt on SKY130 (from five reads at 10 uA stored, whose estimate is 125 uV) and 271.4 uV at sf_cold on SG13G2.

``make mc-full`` runs the three Monte Carlo benches at tt over 500 samples instead of 40, outside CI, and writes ``doc/datasheet/mc_full_KIT.csv``.
Its run on the layout with Cs over the arrays (commit 99ee9b0, with only the ``mc-full`` target and ``centroidcells/mcfull.py`` not yet committed, and the three SG13G2 benches started by hand with the same ``signoff sim`` commands at the same time) gave both yields at 1.0 on both kits, so every one of the 500 samples held the memory and compliance rows, and a gain sigma over mean of 0.59 % on SKY130 and 0.72 % on SG13G2, against 1.5 %.

Three figures move by more than 20 % on extraction.
The memory error on SKY130 falls from 18.8 nA to 11.5 nA at the worst corner, while SG13G2 stays within 1 %.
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
With Cs over the arrays the extracted figure at ff_hot is 10.9 nA.
The last two rows come from batch ngspice runs of copies of signoff's deck of that corner (``build/signoff/sky130/spec/memory/ff_hot``) with the capacitors or the area parameters of the channel's devices deleted from the netlist, which no committed bench repeats, and the first from ``signoff sim signoff/sky130.toml memory --corner ff_hot --schematic``.
The settling time rises at every corner on both kits, to 1008 to 1016 ns on SKY130 and 1010 to 1260 ns on SG13G2.
The reset is released 1 us after the copy starts, and the wiring from ``rst`` to ``pd`` (1.4 fF on SKY130, 1.0 fF on SG13G2, against 0.19 and 0.13 fF from ``rstb``) then steps ``pd``, so that the copy moves to a new current that is more than the 10 nA band away, and the figure becomes the time of the release plus the last settling (pending rows ``cells:channel:settling:KIT``).
The read is not affected, because the copy ends 1 us after the release and stores the current after it.
On SG13G2 the cold corners add some 250 ns, because there the copy loop answers the step with more ringing: at tt_cold ``g1`` overshoots its final value by 136 uV 50 ns after the release and by 87 uV again about 200 ns after it, against its band of 78 uV, where tt gives 74 and 58 uV against 85 uV.
These waveforms come from copies of signoff's settle deck of each corner with ``g1`` written out, which no committed bench repeats.
On SKY130 the memory error at the 1.4 V stretch supply rises from 12.6 to 15.6 nA (+24 %), and its worst corner moves from fs_cold to sf_cold.

Crossings
---------

The crossings run the shortest case of every channel bench where the signed-off corners do not reach: at the stretch supply, with V_M moved, with the passives of the other process extreme, and over two reads in a row.
They run on the schematic (``build/KIT/netlist/channel.spice`` and its subcells), and the same cases run on the extracted channel with ``make crossings-extracted`` (Extracted channel).
Every figure of this section outside Extracted channel was printed by ``make crossings`` on this change, which builds the default cells of both kits and then runs ``python -m centroidcells.crossings --kit KIT --root build/crossings`` for each kit.
The command is not part of ``make test``.
Under ``taskset -c 4,5``, with two runs at a time, the 105 cases took 159 s after a build of 62 s.

Each deck is rendered from the bench templates through ``centroidcells.benches.channel_context``, so the phases, the hold, the read instant and the read filter are those of the benches.
The runner writes the corner's header as signoff does for the devices of the channel (transistors and capacitors at the corner's process and passives, seed 1, the temperature and the supply) and runs ngspice 45 through ``centroidcells.sim``, one thread and one folder a case under ``build/crossings/KIT/CASE``, with every figure in ``build/crossings/KIT/results.csv``.
ngspice starts with the project's own start-up lines rather than signoff's, whose compatibility mode on SKY130 can move a figure slightly, so a case need not agree exactly with signoff's run of the same corner.
The unmoved settling case of SG13G2 at ss_cold and 1.08 V gives 997.6 ns, where signoff printed 998 ns (Figures).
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
     - 7.8
     - 11.1
     - -4.9
     - -62.0
   * - compliance (V)
     - 0.6
     - 1.400, missed
     - 0.513
     - 0.361
     - 0.406
   * - supply current (uA)
     - 60
     - 35.2
     - 36.5
     - 36.3
     - 36.9
   * - gain (uS)
     - positive
     - 74.6
     - 91.5
     - 136.9
     - 114.4
   * - settling (ns)
     - 1000
     - 1016, missed
     - 598
     - 1322, missed
     - 508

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
     - 10.8
     - 11.5
     - 11.8
     - -5.1
     - -6.7
     - -7.3
   * - memory error at 10 uA (nA)
     - ff_hot
     - 20.8
     - 22.7
     - 23.4
     - -44.6
     - -53.6
     - -57.2
   * - compliance (V)
     - ss_cold
     - 0.468
     - 0.464
     - 0.464
     - 0.425
     - 0.420
     - 0.412
   * - compliance (V)
     - ff_hot
     - 0.488
     - 0.488
     - 0.488
     - 0.414
     - 0.414
     - 0.414
   * - supply current (uA)
     - ss_cold
     - 36.7
     - 36.7
     - 36.7
     - 36.4
     - 36.4
     - 36.4
   * - supply current (uA)
     - ff_hot
     - 36.8
     - 36.8
     - 36.8
     - 36.9
     - 36.9
     - 36.9
   * - gain (uS)
     - ss_cold
     - 120.0
     - 119.9
     - 119.8
     - 139.3
     - 139.4
     - 139.3
   * - gain (uS)
     - ff_hot
     - 95.7
     - 95.4
     - 95.4
     - 116.7
     - 115.6
     - 115.2
   * - settling (ns)
     - ss_cold
     - 497
     - 471
     - 467
     - 1114, missed
     - 997.6
     - 1003, missed
   * - settling (ns)
     - ff_hot
     - 606
     - 596
     - 594
     - 566
     - 500
     - 458

.. list-table:: Passives of the other extreme, minimum supply
   :header-rows: 1

   * - figure
     - SKY130 ss_cold, low
     - SKY130 ff_hot, high
     - SG13G2 ss_cold, bcs
     - SG13G2 ff_hot, wcs
   * - memory error at 10 uA (nA)
     - 16.2
     - 17.3
     - -6.2
     - -54.4
   * - compliance (V)
     - 0.464
     - 0.488
     - 0.417
     - 0.414
   * - supply current (uA)
     - 36.7
     - 36.8
     - 36.4
     - 36.9
   * - gain (uS)
     - 119.9
     - 95.4
     - 139.4
     - 115.7
   * - settling (ns)
     - 467
     - 572
     - 997.6
     - 532

.. list-table:: Stored current stepped from 10 to 1 uA, stretch supply
   :header-rows: 1

   * - kit
     - corner
     - error at the second read (nA)
     - 1 uA copied twice (nA)
     - left by the first copy (nA)
   * - SKY130
     - ss_cold, 1.4 V
     - 1.01
     - 0.98
     - 0.02
   * - SKY130
     - ff_hot, 1.4 V
     - 2.14
     - 2.01
     - 0.14
   * - SG13G2
     - ss_cold, 1.0 V
     - -1.12
     - -0.41
     - 0.71
   * - SG13G2
     - ff_hot, 1.0 V
     - -6.69
     - -6.63
     - 0.06

In the repeat case on SG13G2 at sf_hot the reads give 1475.1 and 1487.3 nA, a difference of 12.2 nA against the 100 nA of the memory row.

Of the 105 cases, five miss, and each stands in ``signoff/pending`` as a ``crossings:CASE:KIT`` row.
None is mended, because none is a mistake in the design that a small change would fix.

At the 1.4 V stretch supply SKY130 misses compliance at ss_cold, as review row R7 expects, and settling with it.
In the dark the held current is within 3.4 nA, and the memory case meets with 7.8 nA.
Under signal the output stops 140 nA short of its 10 uA full scale (``signal_error_na``), because at 1.4 V and -40 C the cascode bias ``vcasp`` has no room and Mg and Mgc run out of headroom before they carry the 20 uA of a full-scale output, so the figure is vdd.
Settling ends at 1016 ns, 16 ns after the release of the reset gate, which moves ``g1`` out of its 35 uV band once more.
At 1.62 V the same corner settles in 471 ns.

On SG13G2 the settling figure at ss_cold is held at the end of the reset phase.
At that corner the reset gate charges the 5 pF of the photodiode slowly (its on-resistance is the pending row ``cells:transmission_gate:on_resistance``), so ``pd`` is still short of its new reset level when the 1 us reset ends, and ``g1`` enters its band only then (997.6 ns at 1.08 V).
Whenever the release of the reset gate moves ``g1`` out of its band again, the figure is 1000 ns plus the time ``g1`` takes to return, which is 322 ns at 1.0 V, and 114 and 3 ns at 1.08 V with V_M at 0.65 and 1.35 times its value.
The copy phase runs on for 1 us after the release and stores the current that follows, so the reads are not affected, and the memory cases there give 4.9 to 7.3 nA.
A wider reset gate would settle ``pd`` within the reset, but it would raise the leakage into ``pd``, which sets the memory row on SG13G2 (Sizing of Mrep and Mg), so the gate is kept.

V_M moved by 35 % either way keeps every binding row on both kits.
The largest change is in the memory error at 10 uA and ff_hot on SG13G2, -44.6 and -57.2 nA against -53.6 nA, mostly in its drift over the hold (-39.5 and -53.3 nA against -49.4 nA).
The lower V_M lifts ``x`` in the copy at 10 uA and ff_hot from 0.339 to 0.360 V on SG13G2, far under the 0.78 V that review row R15 feared, and compliance there stays at 0.414 V.
The passives of the other extreme move the memory error at 10 uA by 4.7 and 5.4 nA on SKY130 and by at most 0.8 nA on SG13G2, and settling by at most 32 ns, and they leave compliance, supply current and gain within 1 %.

The first copy leaves at most 0.71 nA in the second (SG13G2 at ss_cold and 1.0 V).
In the repeat case the transmission gate holds ``pd`` within 0.013 mV of the gate of Mrep at both releases (``residue_1_mv``, ``residue_2_mv``).
Mrep restores the 50 mV itself, through its own 1/gm of about 48 kohm at 1 uA (20.7 uS at sf_hot, Leakage into pd) on 5 pF, and the second reset level lies 0.61 mV under the first (``shift_mv``).
The double sampling cancels that level, and the 12.2 nA by which the second read exceeds the first is the rise of gm of Mg over the read from the lower level.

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

The extracted figures below were printed by ``python -m centroidcells.crossings --kit KIT --extracted build/signoff/KIT/netlists/channel.spice --jobs 3`` on the netlists of the full signoff runs of the layout with Cs over the grgc's arrays (sha256 beginning ``02d791a66ab9`` on SKY130 and ``5ac79777c76b`` on SG13G2, printed by the command), which is what ``make crossings-extracted`` runs.
The schematic figures beside them come from ``python -m centroidcells.crossings --kit KIT`` on the same change, which repeats every figure of Results.
The same cases on the layout with Cs under the grgc missed the same 11 and 10 cases, with every figure within 16 ns, 2.2 nA, 8 mV and 0.23 uS of these.
Under ``taskset -c 6,7``, with two runs at a time, the 105 extracted cases took 131 s.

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
     - 7.8 to 23.4
     - -10.5 to 16.1
     - -62.0 to -4.9
     - -66.7 to -3.8
   * - compliance (V)
     - 0.6
     - 0.464 to 1.400
     - 0.496 to 1.400
     - 0.361 to 0.425
     - 0.364 to 0.425
   * - supply current (uA)
     - 60
     - 35.23 to 36.80
     - 35.25 to 36.85
     - 36.26 to 36.92
     - 36.30 to 36.95
   * - gain (uS)
     - positive
     - 74.6 to 120.0
     - 75.0 to 120.9
     - 114.4 to 139.4
     - 114.9 to 139.6
   * - settling (ns)
     - 1000
     - 467 to 1016
     - 1008 to 1652
     - 458 to 1322
     - 1010 to 1516
   * - error at the second read of the step (nA)
     - 100
     - 1.01 to 2.15
     - -1.07 to 2.11
     - -6.69 to -1.12
     - -10.52 to -3.64
   * - difference of two reads (nA)
     - 100
     -
     -
     - 12.2
     - 13.2
   * - cases missed
     -
     - 2 of 52
     - 11 of 52
     - 3 of 53
     - 10 of 53

.. list-table:: Settling (ns) of each case, schematic and extracted
   :header-rows: 1

   * - corner and change
     - SKY130 schematic
     - SKY130 extracted
     - SG13G2 schematic
     - SG13G2 extracted
   * - ss_cold, stretch supply
     - 1016
     - 1652
     - 1322
     - 1516
   * - ff_hot, stretch supply
     - 598
     - 1008
     - 508
     - 1010
   * - ss_cold, minimum supply
     - 471
     - 1012
     - 997.6
     - 1076
   * - ff_hot, minimum supply
     - 596
     - 1012
     - 500
     - 1010
   * - ss_cold, V_M x0.65
     - 497
     - 1158
     - 1114
     - 1140
   * - ss_cold, V_M x1.35
     - 467
     - 1016
     - 1003
     - 1016
   * - ff_hot, V_M x0.65
     - 606
     - 1182
     - 566
     - 1320
   * - ff_hot, V_M x1.35
     - 594
     - 1016
     - 458
     - 1012
   * - ss_cold, other passives
     - 467
     - 1008
     - 997.6
     - 1234
   * - ff_hot, other passives
     - 572
     - 1016
     - 532
     - 1014

Every settling case misses on the extracted channel of both kits, for the reason of the pending rows ``cells:channel:settling:KIT``.
The release of the reset 1 us after the copy starts steps ``pd`` by -0.272 to -0.337 mV on SKY130 and by -0.131 to -0.205 mV on SG13G2 through the wiring from ``rst``.
That moves the current the copy settles to by more than the 10 nA of the band, and the final ``g1`` by 146 to 290 uV, so the figure is 1000 ns plus the time ``g1`` takes to follow.
In 12 of the 20 cases ``g1`` is back in its band within 21 ns, and at SG13G2 ss_cold and 1.08 V within 76 ns.
The copy loop rings longer after the step with V_M at 0.65 times its value (158 and 182 ns on SKY130, 140 and 320 ns on SG13G2) and at SG13G2 ss_cold with the bcs passives (234 ns).
At ss_cold and the stretch supply ``g1`` has not settled when the reset is released on either kit, and the loop then rings, which ends these cases at 1652 and 1516 ns.
The steps of ``pd``, the offsets of ``g1`` and the number of cases back within 21 ns above, and at ff_hot with V_M at 0.65 a ``g1`` 273 uV off 52 ns after the release on SG13G2, and at the stretch supply a ``g1`` 1.61 mV (SKY130) and 0.81 mV (SG13G2) off at the release that rings to 2.0 and 3.1 mV, come from copies of the extracted settle decks of the layout with Cs under the grgc with ``g1`` written out, which no committed bench repeats.

No other bench misses on the extracted channel where it met on the schematic.
SKY130 misses compliance at ss_cold and 1.4 V as on the schematic, with the output 144 nA short of full scale under signal, and elsewhere its compliance rises by at most 0.032 V (to 0.496 V at ss_cold and 1.62 V).
The largest memory error is -66.7 nA at SG13G2 ff_hot with V_M at 1.35 times its value (-57.2 nA on the schematic).
The first copy of the step leaves at most 1.67 nA in the second (SG13G2 ss_cold and 1.0 V, 0.71 nA on the schematic), and the repeat case reads 1459.2 and 1472.4 nA.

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
     - 0.468 to 0.545 V (sf_cold)
     - 0.371 to 0.428 V (fs_hot)
   * - cascode_quarter_w_copier
     - ``tests/faults/cascode_quarter_w.patch``
     - spec:copier_compliance
     - no
     - 0.132 to 0.184 V (ss_hot)
     - 0.107 to 0.539 V (ff_hot)

The figures are those of ``signoff run signoff/KIT.toml`` on this change, and each entry's runs are kept in ``build/signoff/KIT/faults/NAME/run``.
Without a fault the extracted channel gives 0.468 to 0.545 V on SKY130 and 0.371 to 0.428 V on SG13G2 over the corners.

The gain-stage short leaves T2 off, so the copier holds nothing and the bench reports vdd at every corner.
The bench probes ``g1`` of the faulted layout, which is why the channel's top cell labels it.

The quarter-width T2 lifts the lowest ``out`` of the channel by 0.008 to 0.016 V on SKY130 and by 0.013 to 0.016 V on SG13G2 on the schematic, to at most 0.180 V on both kits.
The figure is the largest of the four sides of the compliance bench, and at every corner that side is one that T2 does not set: the high side under signal, and on SG13G2 at ss_cold the low side under signal.
The extracted figure therefore does not move at any corner on the bench's grid, and T2 is not made smaller to catch the fault (pending rows ``KIT:faults:cascode_quarter_w`` and ``KIT:faults:cascode_quarter_w_copier``).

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

From ``signoff run signoff/KIT.toml`` on the extracted channel, on this change (``build/signoff/KIT/spec/values.csv``).
Each run draws anew, so the next run gives other figures.

.. list-table:: noise.input_uv by corner (uV rms, the 95 % bound where it decides)
   :header-rows: 1

   * - corner
     - SKY130
     - SG13G2
   * - tt
     - 297.6
     - 268.8
   * - tt_cold
     - 148.9
     - 190.1
   * - tt_hot
     - 200.5
     - 225.1
   * - ss_cold
     - 255.6
     - 120.5
   * - ss_hot
     - 179.2
     - 252.7
   * - ff_cold
     - 244.0
     - 250.3
   * - ff_hot
     - 250.1
     - 173.8
   * - sf_cold
     - 237.3
     - 271.4
   * - sf_hot
     - 288.5
     - 117.0
   * - fs_cold
     - 250.7
     - 260.1
   * - fs_hot
     - 206.5
     - 265.3

At 10 uA stored the estimates lie between 63 and 161 uV over 5 to 12 reads on SKY130 and between 49 and 179 uV over 5 to 18 reads on SG13G2; at 1 uA, 31 to 84 uV on SKY130 and 19 to 113 uV on SG13G2, each from five reads.
The mean read current at 10 uA is -21.0 to 22.7 nA on SKY130 and -62.8 to -5.5 nA on SG13G2, the memory error of that level.
On the channel's schematic (the run of the change that added the bench) the bounds were 184 to 294 uV on SKY130 and 170 to 292 uV on SG13G2.

Breakdown by device
~~~~~~~~~~~~~~~~~~~

``python -m centroidcells.noise --kit KIT --breakdown FOLDER`` runs the same ``.noise`` decks outside signoff at tt and the minimum supply, and integrates each part's contribution from 100 Hz to 1 GHz, once in hold at ``out`` through the read filter and once in copy at ``g1``, the latter taken to the output by gm1 (the output current's change for 1 mV on ``g1`` in hold).
Each is divided by the gain at its stored current to refer it to ``pd``.
Neither is double-sampled, so the flicker of Mg counts in full here, while the read cancels much of it.

.. list-table:: noise referred to pd at tt, uV rms (hold at out / copy at g1)
   :header-rows: 1

   * - part
     - SKY130 1 uA
     - SKY130 10 uA
     - SG13G2 1 uA
     - SG13G2 10 uA
   * - Mg
     - 22.3 / 29.8
     - 14.7 / 53.9
     - 29.3 / 37.8
     - 31.0 / 57.5
   * - T1
     - 40.7 / 52.2
     - 40.7 / 110.0
     - 32.1 / 37.1
     - 40.3 / 56.3
   * - T2
     - 6.5 / 9.7
     - 2.0 / 18.1
     - 2.6 / 4.8
     - 1.6 / 8.4
   * - gain stage
     - 8.0 / 11.5
     - 10.9 / 25.3
     - 8.3 / 12.1
     - 31.6 / 60.1
   * - V_M
     - 1.6 / 1.8
     - 4.4 / 4.2
     - 0.0 / 0.0
     - 0.0 / 0.0
   * - Mgc and its bias
     - 2.5 / 4.2
     - 3.2 / 13.3
     - 1.7 / 3.1
     - 4.0 / 10.2
   * - sample switch
     - 0.0 / 1.3
     - 0.0 / 3.7
     - 0.1 / 2.2
     - 0.1 / 4.4
   * - reset and read gates, Mrep, Cs
     - 1.0 / 0.1
     - 0.2 / 0.2
     - 1.9 / 0.5
     - 0.6 / 0.6
   * - total
     - 47.6 / 62.2
     - 45.0 / 127.2
     - 44.4 / 54.7
     - 60.1 / 101.4
   * - gain (uS) and gm1 (uS)
     - 24.5 and 23.5
     - 105.1 and 188.4
     - 37.0 and 24.2
     - 124.6 and 109.8

Against the plan's budget (Architecture, Current, noise and error budgets), the sampled noise on ``g1`` is the largest term on both kits, as the plan has it.
On SG13G2 at 10 uA the gain stage brings 60 uV of it, against the budget's line of about 60 uV for stage and V_M noise, with the stage at 71 to 111 nV/rtHz (pending row ``cells:grgc:noise``); T1 brings 56 uV, where the plan's line for T1 after double sampling is 70 uV, and Mg 58 uV in copy, which the plan did not give a line since its Mg was to be 64 um2 or more (the chosen Mg is 6.4 um2, see Sizing of Mrep and Mg).
On SKY130 T1 dominates at 10 uA with 110 uV in copy, above the budget's 30 uV line for T1 after double sampling; the bench's transient, which double-samples, gives 23 to 185 uV in all, inside the row.
The root sum of squares of the two columns is 118 uV on SG13G2 and 135 uV on SKY130 at 10 uA, against the plan's estimates of about 135 uV on SG13G2 and 90 uV on SKY130.

Growth of the 1/f part with the hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m centroidcells.noise --kit KIT --growth FOLDER`` (run outside CI, on this change) weights the hold-phase ``.noise`` spectrum of the output current by the double sampling of two reads a hold apart, 2 (1 - cos 2 pi f T), integrates it from 100 Hz and refers it to ``pd`` by the gain.
It is an estimate from the spectrum, not a transient, and it leaves out the sampled noise on ``g1``, which does not grow with the hold.

.. list-table:: hold-phase noise after double sampling, referred to pd at tt (uV rms)
   :header-rows: 1

   * - hold
     - SKY130 1 uA
     - SKY130 10 uA
     - SG13G2 1 uA
     - SG13G2 10 uA
   * - 100 us
     - 60.6
     - 56.9
     - 54.4
     - 73.0
   * - 1 ms
     - 60.8
     - 57.6
     - 57.6
     - 77.9
   * - 10 ms
     - 65.7
     - 61.0
     - 59.7
     - 80.0

From 100 us to 10 ms the 1/f part lifts the double-sampled hold noise by 8 % on SKY130 and 10 % on SG13G2.

Time
~~~~

The noise bench is the longest of the channel's benches.
In the signoff runs of this change on the extracted channel, the SKY130 configuration (``taskset -c 2,3``) took 852 s of wall time, 1484 s of user and 135 s of system time, and the SG13G2 configuration (``taskset -c 0,1``, at the same time) took 1000 s, 1807 s and 74 s, both under the 2700 core-seconds (45 core-minutes) of the plan.
On the schematic, the CI run of the change that added the bench gave 1163 and 99 s on SKY130 and 1532 and 55 s on SG13G2.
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
Over the eleven corners the law meets the reset levels within 0.29 to 0.89 mV on SKY130 and 1.24 to 1.96 mV on SG13G2, and the transfer runs within 0.46 to 1.65 % and 0.44 to 1.21 %, the largest of each corner being written in the card's file.
A law without the mobility term missed the transfer runs by up to 6 % on SKY130.
The generator reads every log and row before its first run, and a missing or unparsed figure, a row of another netlist or a memory bench log that does not match ``values.csv`` fails it.
It takes about 90 s a kit on one core.

The cards come from the runs of this layout in ``build/signoff/sky130`` (channel.gds sha256 923537f8fec8) and ``build/signoff/sg13g2`` (60dce87e469f), which the first line of each file names.

.. list-table:: Parameters at the corners of the comparison (tt, ss_cold, ff_hot)
   :header-rows: 1

   * - parameter
     - SKY130
     - SG13G2
   * - ispec (uA)
     - 15.4, 13.9, 17.0
     - 1.13, 0.97, 1.42
   * - vth (V)
     - 1.137, 1.236, 1.049
     - 0.332, 0.417, 0.245
   * - slope (mV)
     - 45.0, 35.2, 52.8
     - 26.8, 21.2, 32.3
   * - theta
     - 0.984, 1.148, 0.941
     - 0.032, 0.043, 0.032
   * - ratio
     - 0.984, 0.989, 0.988
     - 0.986, 0.968, 0.993
   * - cpd (fF) at cpd_v (V)
     - 389 at 0.477, 416 at 0.364, 372 at 0.579
     - 102 at 0.635, 103 at 0.560, 103 at 0.720
   * - cpd_slope (fF/V)
     - -491, -600, -431
     - -123, -118, -181
   * - leakage into pd at 10 and 1 uA stored (pA)
     - 2.41 and 1.38, 3.02 and 2.13, 3.53 and 2.37
     - 5.78 and -2.82, 2.69 and 0.16, 25.7 and -16.5
   * - offset at 1 and 10 uA (nA)
     - -1.39 and -18.6, -2.19 and -18.1, -0.82 and -18.7
     - -1.73 and -14.0, -1.97 and -11.3, -1.41 and -15.3
   * - droop at 1 and 10 uA (nA/ms)
     - 15.3 and 148, 19.3 and 170, 44.6 and 381
     - -7.7 and 52.0, 0.3 and 26.9, -162 and 25.3
   * - tau (ns)
     - 34.5, 29.9, 34.7
     - 56.1, 67.9, 60.3
   * - rreset (kohm)
     - 24.9, 659, 5.2
     - 4.6, 49.3, 1.7
   * - rout (Mohm)
     - 122, 93, 139
     - 20.0, 16.8, 20.4
   * - knee_low, knee_high (mV)
     - 57 and 165, 51 and 168, 64 and 167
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
     - 0.90 % (1 uA, 30 mV)
     - 0.04 nA
     - 0.88 % (10 uA, 30 mV)
     - 0.10 nA
   * - ss_cold
     - 0.73 % (10 uA, 30 mV)
     - 0.03 nA
     - 1.40 % (10 uA, 30 mV)
     - 0.18 nA
   * - ff_hot
     - 1.08 % (1 uA, 30 mV)
     - 0.13 nA
     - 0.60 % (10 uA, 30 mV)
     - 0.21 nA

These come from ``signoff sim build/va_KIT.toml model`` on copies of ``signoff/KIT.toml`` of this change, with the layout of the runs that the cards came from.
At tt the extracted reads under photocurrent are 578, 1420, 2760 and 5838 nA on SKY130 (the model 583, 1427, 2757 and 5852 nA) and 899, 2268, 3424 and 7344 nA on SG13G2 (894, 2267, 3394 and 7303 nA).
The memory error is fitted on the same dark read, so its row checks the model's implementation and the split of the drift between ``pd`` and the copier, not a prediction.
The read current is compared at other drops and a longer integration than those of the fit.
The comparison took 19 s on SKY130 and 20 s on SG13G2 for the three corners on one core.
The settling, the reset, the knees, the output resistance and the supply current of the model are not compared with the channel.

``tests/test_model.py`` compiles ``channel.va`` with OpenVAF and runs the model alone for one read at 10 uA stored with a hand-written card.
Its drop of ``pd`` is the photocurrent's charge over 5 pF and cpd within 0.5 % (9.61 mV), its dark read is the card's offset within 0.2 nA (-10.00 nA), and its signal (782.3 nA) is gm times the drop within 5 % (770.9 nA, the rest being the law's curvature) and the law itself within 0.5 % (783.6 nA).
