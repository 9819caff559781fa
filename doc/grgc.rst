grgc
====

The grgc cell is the generalized regulated cascode of the copier (Large-Area Photosensing in CMOS, Appendix D.2.4).
The storage transistor T1 carries the stored current with its gate on ``g1``, and the cascode T2 passes it to ``x``.
A two-stage gain stage senses the drain of T1 (net ``n``) against the reference V_M and drives the gate of T2 (net ``vr``), so ``n`` stays at V_M in the copy phase and in hold alike.
The stored current then depends on neither the phase nor the region of T1, which is saturated on SKY130 and in triode at 10 uA on SG13G2.

The first stage is the matched pair (doc/matched_pair.rst), a PMOS pair in its own n-well tied to its tail, with ``n`` on the A side and V_M on the B side.
An NMOS mirror loads it, and its output ``o1`` drives an NMOS common-source stage whose PMOS current-source load closes at ``vr``.
A MIM capacitor from ``vr`` to ``o1`` compensates the stage (Miller).
The stage inverts from ``n`` to ``vr``, so a rising ``n`` lowers the gate of T2 and the loop is negative.
The PMOS bias array mirrors ``ibias`` (1 uA, sunk by the testbench) into the tail (1 uA), the second-stage load (2 uA) and the V_M generator (1 uA).
The second stage runs at twice the current of the first so that its right-half-plane zero, at gm of the common-source device over the Miller capacitance, lies well beyond the crossover.

V_M comes from a generator that differs between the kits.
On SG13G2 an NMOS in triode (0.5/16 um, gate at vdd) carries the 1 uA, which gives 0.07 to 0.16 V over the corners, rising with temperature.
On SKY130 a diode-connected NMOS (2.4/1.5 um) sits on an NMOS of the same gate in triode (1/5 um), and the node between them tracks the overdrive of T1 at 10 uA, 0.11 to 0.16 V.
In both, a MIM capacitor filters V_M.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - g1
     - input
     - gate of T1, the storage net of the copier
   * - x
     - inout
     - drain of T2, the copier's input and output
   * - ibias
     - input
     - bias current, 1 uA sunk by the testbench
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V on SKY130, 1.08 to 1.32 V on SG13G2

The nets ``n``, ``vr``, ``vm``, ``o1``, ``o1a`` and ``tail`` are labelled in the top cell, so the benches can probe them on the extracted netlist.

Sizes
-----

The default sizes are read from ``[cells.grgc]`` in ``centroidcells/kits/KIT.toml`` by ``centroidcells/cells/grgc.py``, whose ``grgc`` function takes any of them as a keyword (doc/primitives.rst).

.. list-table::
   :header-rows: 1

   * - device
     - SKY130 (um)
     - SG13G2 (um)
   * - T1
     - 24 / 1.5
     - 2 / 0.5
   * - T2
     - 20 / 0.5
     - 20 / 0.5
   * - pair, a side
     - four units of 4 / 2
     - four units of 4 / 2
   * - NMOS load, a side, and common source
     - two and eight units of 1 / 4
     - two and eight units of 1 / 4
   * - PMOS bias units
     - 2 / 4
     - 2 / 4
   * - V_M generator
     - 2.4 / 1.5 over 1 / 5
     - 0.5 / 16
   * - Miller capacitor
     - 18 x 18, about 0.65 pF
     - 22 x 22, about 0.73 pF
   * - V_M filter
     - 30 x 30, about 1.8 pF
     - 30 x 30, about 1.35 pF

T1 on SG13G2 is short and wide because of its gate current (doc/leakage.rst).
The gain stage draws 5 uA with ``ibias`` included.

Layout
------

T1 and T2 form one column, with ``n`` between them.
The gain stage stands beside them: the NMOS gain array, a channel of second-metal routes, the matched pair with its own n-well ring on ``tail``, the PMOS bias array with its n-well ring on ``vdd``, and a row with the V_M generator.
The two MIM capacitors sit in the upper corner, with nothing routed under them.
A closed p+ ring on ``vss`` surrounds the cell.

Testbench
---------

The grgc bench (``benches/grgc.sp.j2``) drives ``g1`` and ``x`` from ideal sources and runs on the extracted cell at every corner.
The ``g1`` that stores 10 uA and 1 uA with ``x`` at vdd/2 is found by bisection on single operating points, because signoff's ngspice runs in HSPICE compatibility mode, where a DC sweep of this loop falls back to gmin stepping at every point and takes minutes.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - vn_change_mv
     - largest change of ``n`` when ``x`` moves from vdd/2 to the copy voltage (``x`` equal to ``g1``), at 10 and 1 uA
   * - pm_gain_deg
     - phase margin of the gain-stage loop at 10 uA; a small current injected into ``vm`` gives H = v(n)/v(vm), and the loop gain is H / (1 - H)
   * - pm_copy_deg
     - phase margin of the copy loop: ``x`` fed by 10 uA, the sample switch closed onto 2 pF, the loop opened in series at the gate of T1
   * - stage_gain
     - v(vr) over v(vm) - v(n) at 1 Hz
   * - low_x_v
     - lowest ``x`` at which the current stays within 1 % of its value at vdd/2, 10 uA, by bisection
   * - rout_mohm
     - small-signal output resistance at ``x`` = vdd/2, 10 uA
   * - noise_n_nv
     - spot noise at ``n`` at 1 MHz from ``.noise``, with ``g1`` and ``x`` held, which is the noise of the gain stage and V_M generator that ``n`` follows

The rows of ``signoff/KIT.toml`` hold ``n`` within 0.3 mV between copy and hold and both phase margins at 45 degrees or more, as binding rows.
On SG13G2, gds1 is near 100 uS at 10 uA, so 0.3 mV of ``n`` is 30 nA of the 100 nA memory row, which is its line in the error budget.
The stage gain of 240 (for the 50 Mohm output row), the lowest ``x`` of 0.6 V (the compliance row) and 45 nV/rtHz of stage noise are stretch rows.

Figures
-------

The tables give the extracted figures of ``signoff run signoff/KIT.toml`` on the commit that adds this page, read from ``build/signoff/KIT/spec/values.csv``.
The change of ``n`` comes from ``signoff sim signoff/KIT.toml grgc`` on the commit that carries ``n`` between analyses as its offset from V_M; before it, six printed digits of ``n`` itself limited that column to 0.1 uV.

SKY130 at 1.62 V:

.. list-table::
   :header-rows: 1

   * - corner
     - n change (uV)
     - gain loop margin (deg)
     - copy loop margin (deg)
     - stage gain
     - lowest x (V)
     - output resistance (Gohm)
     - noise at n, 1 MHz (nV/rtHz)
   * - tt
     - 0.069
     - 64.6
     - 89.9
     - 64593
     - 0.126
     - 448
     - 113.3
   * - tt_cold
     - 0.043
     - 61.8
     - 89.6
     - 85255
     - 0.107
     - 435
     - 88.2
   * - tt_hot
     - 0.106
     - 65.5
     - 89.9
     - 54838
     - 0.142
     - 434
     - 132.2
   * - ss_cold
     - 0.038
     - 62.8
     - 88.8
     - 97772
     - 0.111
     - 474
     - 87.2
   * - ss_hot
     - 0.096
     - 66.5
     - 89.7
     - 57658
     - 0.146
     - 471
     - 129.5
   * - ff_cold
     - 0.048
     - 60.4
     - 90.0
     - 77082
     - 0.103
     - 396
     - 88.9
   * - ff_hot
     - 0.116
     - 64.2
     - 90.2
     - 52344
     - 0.138
     - 397
     - 134.5
   * - sf_cold
     - 0.047
     - 61.9
     - 90.0
     - 112834
     - 0.106
     - 428
     - 88.2
   * - sf_hot
     - 0.112
     - 65.5
     - 90.2
     - 57500
     - 0.140
     - 434
     - 132.1
   * - fs_cold
     - 0.038
     - 61.7
     - 88.2
     - 74127
     - 0.108
     - 439
     - 88.2
   * - fs_hot
     - 0.102
     - 65.4
     - 89.7
     - 53189
     - 0.144
     - 426
     - 132.1

SG13G2 at 1.08 V:

.. list-table::
   :header-rows: 1

   * - corner
     - n change (uV)
     - gain loop margin (deg)
     - copy loop margin (deg)
     - stage gain
     - lowest x (V)
     - output resistance (Gohm)
     - noise at n, 1 MHz (nV/rtHz)
   * - tt
     - 7.952
     - 58.1
     - 89.8
     - 1855
     - 0.105
     - 1.07
     - 92.3
   * - tt_cold
     - 3.994
     - 59.1
     - 87.6
     - 2121
     - 0.073
     - 0.81
     - 72.2
   * - tt_hot
     - 15.162
     - 57.2
     - 89.7
     - 1664
     - 0.141
     - 1.33
     - 108.5
   * - ss_cold
     - 2.691
     - 59.7
     - 82.0
     - 2335
     - 0.078
     - 1
     - 72.3
   * - ss_hot
     - 10.769
     - 58.2
     - 89.1
     - 1764
     - 0.151
     - 1.69
     - 106.0
   * - ff_cold
     - 5.432
     - 58.1
     - 87.0
     - 1938
     - 0.069
     - 0.682
     - 72.1
   * - ff_hot
     - 26.210
     - 56.1
     - 89.9
     - 1580
     - 0.133
     - 1.03
     - 111.1
   * - sf_cold
     - 4.756
     - 59.0
     - 86.5
     - 3847
     - 0.075
     - 0.641
     - 73.2
   * - sf_hot
     - 15.542
     - 57.1
     - 89.4
     - 5165
     - 0.146
     - 1.24
     - 109.3
   * - fs_cold
     - 4.188
     - 59.4
     - 88.0
     - 2106
     - 0.071
     - 0.823
     - 71.5
   * - fs_hot
     - 17.357
     - 57.6
     - 89.9
     - 1475
     - 0.136
     - 1.26
     - 107.9

Every binding row is met at every corner on both kits.
The noise row is not: the spot noise at ``n`` is 71 to 111 nV/rtHz on SG13G2 and 87 to 135 nV/rtHz on SKY130 against the plan's 45 nV/rtHz.
Each pair device carries 0.5 uA, and the noise is thermal at 1 MHz, so only more current in the pair and its load would lower it much (Attempts on the noise row).
The miss is a row of ``signoff/pending``.

The lowest ``x`` is compared at tt 27 C with the square-law GRGC at the cell's own V_M in ``doc/headroom.rst``.
On SG13G2 the two agree within 1 %, and on SKY130 the square law is 40 % low, because T1 leaves saturation over a soft knee (pending row ``headroom:grgc_cell:sky130``).
The leakage into ``g1`` in hold is characterised in ``doc/leakage.rst``, and the copy range of ``x`` that sizes the sample switch in ``centroidcells/kits/KIT_copy_range.toml``.

Attempts on the noise row
-------------------------

Three attempts at the noise row were made within the 5 uA budget line of the gain stage.
The runs were made by scratch scripts under ``build/attempts/grgc``, which are not committed, so no committed bench repeats them, and no size is signed off on them.
None of them changes the bias pattern, so the tail, the second stage and the V_M generator keep their 1, 2 and 1 uA.
The supply current of one cell with ``ibias`` included stays between 4.99 and 5.04 uA, as for the default.
It was read from an operating point of one cell at the ``g1`` of 10 uA (``build/attempts/grgc/supply.sh``), at ff_hot for every attempt and at ss_hot and sf_hot for the default and attempt 3.
Each attempt adds one change to the one before it:

1. Larger pair devices: four units of 8/1 um a side in place of 4/2 um, four times the W/L in the same gate area.
2. A quieter load: gain units of 0.5/4 um in place of 1/4 um, which halves the W/L of the NMOS load and of the common-source device, since the gain array has one unit.
3. A quieter and filtered V_M: bias units of 1/8 um in place of 2/4 um, which lowers the current noise of the source that feeds V_M, and a second 30 x 30 um MIM plate from ``vm`` to ``vss`` beside the first.

The ``grgc`` function takes no size for the pair, and ``vm_filter`` is one plate, already at the 30 um that Magic draws.
The pair of attempt 1 is therefore the ``matched_pair`` cell built at 8/1 um and put in place of the default pair's subcircuit, and the second plate of attempt 3 is a line added to the candidate's netlist by hand, so neither is a size the cell can build today.

Every attempt was run as signoff's own grgc deck at all eleven corners.
The deck and model header of each corner were copied from ``build/signoff/KIT/spec/grgc/CORNER/``, with signoff's ``.spiceinit`` of the kit beside them (HSPICE compatibility on SKY130), and the extracted grgc and pair were replaced by the candidate's schematic, while signoff's extracted sample switch was kept.
With its own files the copy reproduces signoff's ff_hot figures exactly.
The default cell was run the same way as the reference, because its schematic is 3 to 4 % quieter than its layout (107.1 against 111.1 nV/rtHz on SG13G2 and 130.1 against 134.5 on SKY130, at ff_hot).

.. list-table:: worst figure over the eleven corners, schematic, SKY130 / SG13G2
   :header-rows: 1

   * - attempt
     - sizes
     - noise at n, 1 MHz (nV/rtHz)
     - n change (uV)
     - gain loop and copy loop margins (deg)
     - stage gain
     - lowest x (V)
     - output resistance (Mohm)
     - run
   * - default
     - pair 4 x 4/2, gain units 1/4, bias units 2/4, one V_M plate
     - 130.1 (ff_hot) / 107.1 (ff_hot)
     - 0.116 / 26.2
     - 65.1, 89.8 / 62.9, 78.0
     - 52350 / 1475
     - 0.146 / 0.151
     - 396400 / 641
     - ``default``
   * - 1
     - pair 4 x 8/1
     - 121.8 (ff_hot) / 103.1 (ff_hot)
     - 0.147 / 36.8
     - 66.4, 89.9 / 59.9, 75.2
     - 42150 / 461
     - 0.146 / 0.151
     - 328900 / 348
     - ``a1``
   * - 2
     - as 1, gain units 0.5/4
     - 117.2 (ff_hot) / 102.7 (ff_hot)
     - 0.274 / 118.8
     - 64.9, 89.8 / 57.2, 72.8
     - 22760 / 253
     - 0.146 / 0.151
     - 219500 / 68.8
     - ``a2``
   * - 3
     - as 2, bias units 1/8, two V_M plates
     - 110.5 (ff_hot) / 85.4 (sf_hot)
     - 0.259 / 119.2
     - 64.9, 89.8 / 57.4, 72.0
     - 27700 / 256
     - 0.146 / 0.150
     - 227700 / 68.1
     - ``a3``

The runs are in ``build/attempts/grgc/runs/KIT/RUN/CORNER/``.
The default grgc, which attempt 1 keeps, was built with ``--cell grgc`` alone, and the candidates with these commands, the pair with the first and the grgc of attempts 2 and 3 with the other two:

.. code-block:: sh

   .venv/bin/python -m centroidcells build --kit KIT --cell matched_pair --param polarity=p \
       --param w=8 --param l=1 --param units=4 --param well=tail --root build/attempts/grgc
   .venv/bin/python -m centroidcells build --kit KIT --cell grgc --param "gain_unit=[0.5,4]" \
       --root build/attempts/grgc
   .venv/bin/python -m centroidcells build --kit KIT --cell grgc --param "gain_unit=[0.5,4]" \
       --param "bias_unit=[1,8]" --root build/attempts/grgc

Each corner was run with ``build/attempts/grgc/run_corner.sh KIT RUN CORNER GRGC PAIR``, which writes the corner's ``cells.spice`` from the two netlists and signoff's sample switch and runs ngspice 45 once on one thread.
Every attempt keeps every other grgc row within its limit at every corner.
On SG13G2, attempts 2 and 3 cost most of the margin of the stretch rows for the stage gain (253 against 240) and the output resistance (68 against 50 Mohm), and they move ``n`` by 119 uV against the 300 uV bound.

The noise at ``n`` was split by device with a ``.noise`` run of the same deck and corner at the ``g1`` of 10 uA, which writes each device's contribution (``build/attempts/grgc/diag.sh``).
At ff_hot the default's noise at 1 MHz comes mostly from thermal noise, with flicker under 10 % of every large part.

.. list-table:: noise at n at 1 MHz by part, ff_hot, schematic (nV/rtHz, share of the power)
   :header-rows: 1

   * - part
     - SKY130 default
     - SKY130 attempt 3
     - SG13G2 default
     - SG13G2 attempt 3
   * - NMOS load (A and B units)
     - 105.4, 66 %
     - 90.5, 67 %
     - 44.0, 17 %
     - 35.8, 18 %
   * - pair
     - 55.2, 18 %
     - 50.8, 21 %
     - 68.6, 41 %
     - 66.5, 63 %
   * - V_M generator, the bias source that feeds it and the ``ibias`` diode
     - 44.5, 12 %
     - 27.6, 6 %
     - 67.6, 40 %
     - 32.1, 15 %
   * - total
     - 130.1
     - 110.5
     - 107.1
     - 83.5

In attempt 3 the pair alone still gives 66.5 nV/rtHz on SG13G2, and the load alone 90.5 nV/rtHz on SKY130, each above the row's 45 nV/rtHz.
Both are thermal noise at 0.5 uA a device, which larger devices do not lower, so the row needs more current in the first stage than the budget line gives.

Variants beside the three attempts were run at ff_hot only, in ``build/attempts/grgc/runs/KIT/``:

* pairs of 4 x 8/2 and 4 x 16/2 um gave 130.0 and 133.5 nV/rtHz on SKY130 and 107.0 and 109.9 on SG13G2, since the wider pair raises the loop's crossover (1.73 and 1.80 MHz against 1.67 MHz on SKY130) and n follows more of the stage's noise;
* longer gain units of 1/8 and 1/16 um with the pair of attempt 1 gave 125.7 and 160.9 nV/rtHz on SKY130 at gain loop margins of 53.6 and 29.5 degrees, and on SG13G2 the 1/16 um unit moved ``n`` by 0.85 mV;
* gain units of 0.42/8 um with the other changes of attempt 3 gave 107.9 nV/rtHz on SKY130 at 51.0 degrees, but moved ``n`` by 1.61 mV on SG13G2;
* the two changes of attempt 3 alone on attempt 2 gave 116.1 and 95.2 nV/rtHz (bias units of 1/8 um) and 111.2 and 86.3 nV/rtHz (second plate), SKY130 and SG13G2.

The worth of the attempts to the channel comes from the breakdown by device (doc/channel.rst, Breakdown by device).
``python -m centroidcells.noise --breakdown`` builds its channel from the kit's defaults and cannot take another grgc, so it was run through ``build/attempts/grgc/breakdown_with.py KIT FOLDER GRGC PAIR``.
That wrapper replaces the grgc and pair subcircuits in the netlist the breakdown writes and then runs the breakdown unchanged (schematic, tt 27 C, minimum supply).
With the default cell it gives the figures of doc/channel.rst.

.. list-table:: noise referred to pd at tt and 10 uA, uV rms (hold at out / copy at g1), and the channel's gain
   :header-rows: 1

   * - attempt
     - SKY130 gain stage
     - SKY130 total
     - SKY130 gain (uS)
     - SG13G2 gain stage
     - SG13G2 total
     - SG13G2 gain (uS)
   * - default
     - 10.9 / 25.3
     - 45.0 / 127.2
     - 105.1
     - 31.6 / 60.1
     - 60.1 / 101.4
     - 124.6
   * - 1
     - 10.6 / 23.4
     - 44.9 / 126.7
     - 105.1
     - 30.6 / 60.1
     - 59.6 / 101.4
     - 124.6
   * - 2
     - 10.6 / 26.3
     - 44.9 / 127.2
     - 105.1
     - 31.0 / 65.6
     - 59.8 / 104.8
     - 124.6
   * - 3
     - 10.2 / 24.6
     - 43.8 / 124.1
     - 108.0
     - 26.9 / 60.0
     - 55.9 / 98.8
     - 131.8

The gain stage's share of the sampled noise on ``g1`` does not follow the spot figure at ``n``.
In the copy-phase spectra of these runs at 10 uA (read by ``build/attempts/grgc/band.py``), half of the gain stage's power on ``g1`` lies above 3 MHz on SG13G2 and above 15 MHz on SKY130, since the copy loop passes noise to about 20 MHz.
The changes that lower the density at 1 MHz widen the stage and raise it above, so on SG13G2 attempt 3 gives 22.7 nV/rtHz on ``g1`` at 1 MHz against 27.5 for the default, but 11.2 against 9.0 at 10 MHz.
Scaling the gain stage's 60.1 uV by attempt 3's ratio at the worst corner (85.4 / 107.1) would give 47.9 uV and a copy total of 94.7 uV on SG13G2.
The breakdown with the candidate gives 60.0 uV instead.
The lower totals of attempt 3 come from the channel's gain, 5.8 % higher on SG13G2 and 2.8 % on SKY130 in that attempt alone, and its copy-phase output noise is 3 % higher than the default's on SG13G2.
A gain stage quieter at 1 MHz within the budget line is therefore worth no measurable change to the channel's noise row (298 uV on SKY130 and 293 uV on SG13G2, the bound printed where it first falls under 300 uV).
The row's transient was not rerun with any candidate.
The default sizes are unchanged, and the noise row stays a row of ``signoff/pending``.

Faults
------

The ``gain_stage_short_lvs`` fault (``tests/faults/gain_stage_short_lvs.patch``) wires ``vr`` to ``n`` in the generator only, and signoff's LVS fails on both kits (one net fewer in the layout).
