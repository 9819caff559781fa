Hold leakage of the storage net
===============================

On SG13G2 the copier holds its current as the voltage of ``g1``, the gate of T1 (sg13_lv_nmos 2/0.5 um) with the 2 pF storage capacitor Cs.
In hold, three devices pass current to ``g1``.
T1 draws gate tunnelling current out of ``g1`` through its 2.24 nm oxide.
The open sample switch (1.0/0.13 um, gate ``cp`` at vss) passes subthreshold current from ``x`` into ``g1``, less the tunnelling from its ``g1`` side to its grounded gate.
The ``g1``-side dummy (0.5/0.13 um, drain and source on ``g1``, gate ``cpb`` at vdd) passes gate tunnelling current into ``g1``.
Over a hold of t_hold the drain current of T1 moves by gm1 I_g1 t_hold / Cs, where I_g1 is the net current into ``g1``.

On this page every current is positive into ``g1``.
The error is the change of the drain current of T1 over a hold of 100 us on 2 pF, positive when the held current grows.
The output current of the channel, the transconductor current less the held one, moves by the opposite amount.

Testbench
---------

The deck is ``characterisation/leakage.sp.j2``, rendered and read by ``centroidcells/leakage.py``, one deck for each corner and stored current.
The drain of T1 is held at V_M = 0.08 V by an ideal source.
A DC sweep of ``g1`` finds the copy voltage, at which the drain current of T1 equals the stored current (1 or 10 uA), and ``g1`` is then held there.
``x`` sits at the read bias of vdd/2 (0.54 V), ``cp`` at vss, ``cpb`` at vdd, and every body at vss.
Each device reaches ``g1`` through a zero-volt source of its own, so each term is read on its own.
The current of the source that holds ``g1`` is the net, and it must equal the sum of the three terms within 1 %, so a device joined to ``g1`` without its own source fails the run.
The terms are read at the devices' ``g1`` terminals, so the dummy's term includes the leakage of its diffusions.
gm1 is the central difference of the drain current over 1 mV either side of the copy voltage.
A run fails when a figure is missing, unreadable or not finite, or when the drain current at the copy voltage is more than 0.5 % from the stored current.

The corners are the eleven of ``signoff/sg13g2.limits.toml`` (tt at 27 C, and tt, ss, ff, sf and fs at -40 and 85 C), all at vdd = 1.08 V, with the ``cornerMOSlv.lib`` section of each process.
V_M is held at its design value at every corner.
The V_M generator of the channel gives 0.069 to 0.154 V over the corners, which this page does not cover.

Results
-------

The tables of this section were printed by ``PDK_ROOT=/opt/pdk .venv/bin/python -m centroidcells.leakage --jobs 3`` on the working tree on top of commit a176461.

At 1 uA stored ``g1`` is lowest, and the dummy's term is the largest at every corner but ss_cold, where every term is under 0.1 pA.
The net then flows into ``g1`` everywhere except at ss_cold.
At 10 uA stored ``g1`` is highest, the gate current of T1 is the largest term, and the net flows out of ``g1`` at every corner.
The errors at the two stored currents therefore have opposite signs everywhere but at ss_cold, and their spread is largest at ff_hot.

.. list-table:: Largest error at each stored current
   :header-rows: 1

   * - stored (uA)
     - largest error (nA)
     - corner
     - net into g1 (pA)
   * - 1
     - +13.19
     - ff_hot
     - +13.381
   * - 10
     - -14.18
     - ff_hot
     - -3.675

Terms at 1 uA stored
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - g1 (V)
     - T1 gate (pA)
     - off switch (pA)
     - dummy (pA)
     - net (pA)
     - gm1 (uS)
     - error (nA)
   * - tt
     - 0.2873
     - -0.148
     - -0.012
     - +0.805
     - +0.644
     - 23.4
     - +0.75
   * - tt_cold
     - 0.3337
     - -0.149
     - -0.009
     - +0.363
     - +0.205
     - 28.9
     - +0.30
   * - tt_hot
     - 0.2434
     - -0.154
     - +0.166
     - +1.497
     - +1.510
     - 19.6
     - +1.48
   * - ss_cold
     - 0.3854
     - -0.077
     - -0.003
     - +0.052
     - -0.028
     - 29.1
     - -0.04
   * - ss_hot
     - 0.2966
     - -0.062
     - -0.024
     - +0.198
     - +0.111
     - 19.7
     - +0.11
   * - ff_cold
     - 0.2842
     - -0.304
     - -0.029
     - +2.158
     - +1.825
     - 29.0
     - +2.65
   * - ff_hot
     - 0.1933
     - -0.392
     - +4.697
     - +9.076
     - +13.381
     - 19.7
     - +13.19
   * - sf_cold
     - 0.3595
     - -0.107
     - -0.005
     - +0.140
     - +0.028
     - 29.0
     - +0.04
   * - sf_hot
     - 0.2700
     - -0.098
     - -0.008
     - +0.563
     - +0.458
     - 19.7
     - +0.45
   * - fs_cold
     - 0.3089
     - -0.213
     - -0.016
     - +0.899
     - +0.670
     - 28.9
     - +0.97
   * - fs_hot
     - 0.2184
     - -0.246
     - +0.951
     - +3.734
     - +4.439
     - 19.7
     - +4.37

Terms at 10 uA stored
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - g1 (V)
     - T1 gate (pA)
     - off switch (pA)
     - dummy (pA)
     - net (pA)
     - gm1 (uS)
     - error (nA)
   * - tt
     - 0.4334
     - -1.658
     - -0.037
     - +0.211
     - -1.484
     - 96.4
     - -7.15
   * - tt_cold
     - 0.4502
     - -1.215
     - -0.019
     - +0.111
     - -1.123
     - 124.7
     - -7.00
   * - tt_hot
     - 0.4226
     - -2.280
     - -0.087
     - +0.297
     - -2.070
     - 75.8
     - -7.84
   * - ss_cold
     - 0.5023
     - -0.518
     - -0.006
     - +0.009
     - -0.514
     - 123.0
     - -3.16
   * - ss_hot
     - 0.4770
     - -0.890
     - -0.049
     - +0.001
     - -0.938
     - 74.6
     - -3.50
   * - ff_cold
     - 0.3993
     - -2.673
     - -0.064
     - +0.810
     - -1.928
     - 127.1
     - -12.25
   * - ff_hot
     - 0.3703
     - -5.823
     - -0.184
     - +2.332
     - -3.675
     - 77.2
     - -14.18
   * - sf_cold
     - 0.4762
     - -0.803
     - -0.011
     - +0.035
     - -0.779
     - 123.9
     - -4.82
   * - sf_hot
     - 0.4498
     - -1.428
     - -0.063
     - +0.078
     - -1.413
     - 75.2
     - -5.31
   * - fs_cold
     - 0.4247
     - -1.819
     - -0.035
     - +0.310
     - -1.545
     - 125.9
     - -9.72
   * - fs_hot
     - 0.3964
     - -3.652
     - -0.127
     - +0.866
     - -2.912
     - 76.5
     - -11.13

Error spread
~~~~~~~~~~~~

The spread is the error at 1 uA less the error at 10 uA at the same corner.
Its largest value is 27.37 nA at ff_hot, and the budget line of the hold leakage is 40 nA.

.. list-table::
   :header-rows: 1

   * - corner
     - error at 1 uA (nA)
     - error at 10 uA (nA)
     - spread (nA)
   * - tt
     - +0.75
     - -7.15
     - 7.90
   * - tt_cold
     - +0.30
     - -7.00
     - 7.30
   * - tt_hot
     - +1.48
     - -7.84
     - 9.32
   * - ss_cold
     - -0.04
     - -3.16
     - 3.12
   * - ss_hot
     - +0.11
     - -3.50
     - 3.61
   * - ff_cold
     - +2.65
     - -12.25
     - 14.89
   * - ff_hot
     - +13.19
     - -14.18
     - 27.37
   * - sf_cold
     - +0.04
     - -4.82
     - 4.86
   * - sf_hot
     - +0.45
     - -5.31
     - 5.76
   * - fs_cold
     - +0.97
     - -9.72
     - 10.69
   * - fs_hot
     - +4.37
     - -11.13
     - 15.50

Transient cross-check
---------------------

A second deck, ``characterisation/hold.sp.j2``, holds the current in a transient of 100 us.
T1, the open switch and the dummy sit on ``g1`` with an ideal 2 pF capacitor, ``g1`` starts at the copy voltage from the DC deck (``.ic``), and it floats from time zero.
The change of the drain current of T1 over the hold is compared with gm1 I_g1 t_hold / Cs from the DC terms at tt and ff_hot for 1 and 10 uA.
``tests/test_leakage.py`` runs the four cases and requires agreement within 20 %, which a factor of two or a swapped sign fails.
The table was printed by the same command as the tables above.

.. list-table::
   :header-rows: 1

   * - corner
     - stored (uA)
     - gm1 I_g1 t_hold / Cs (nA)
     - transient (nA)
     - difference
   * - tt
     - 1
     - +0.753
     - +0.753
     - +0.0 %
   * - tt
     - 10
     - -7.151
     - -7.105
     - +0.6 %
   * - ff_hot
     - 1
     - +13.190
     - +13.190
     - +0.0 %
   * - ff_hot
     - 10
     - -14.179
     - -14.066
     - +0.8 %

Copy range of x
---------------

The copy voltage of ``x`` is the gate voltage of T1 with its drain at V_M, at the stored current.
``centroidcells/copyrange.py`` sweeps the gate of T1 alone in ``characterisation/copy_voltage.sp.j2`` at every corner of the kit's limits file, reads the gate voltage at 1 and 10 uA, and writes the lowest and highest of them as ``copy_range`` of ``[cells.sample_switch]`` to the generated file ``centroidcells/kits/KIT_copy_range.toml``, together with the value at every corner.
The hand-written kit files are not changed by it.
On SG13G2 the same points of the leakage deck agree with it within 0.1 mV.

.. list-table:: Copy range of x
   :header-rows: 1

   * - kit
     - T1 W/L (um)
     - V_M (V)
     - vdd (V)
     - lowest x (V)
     - highest x (V)
   * - sky130
     - 24 / 1.5
     - 0.16
     - 1.62
     - 0.4288 (sf_hot, 1 uA)
     - 0.6857 (fs_cold, 10 uA)
   * - sg13g2
     - 2 / 0.5
     - 0.08
     - 1.08
     - 0.1933 (ff_hot, 1 uA)
     - 0.5023 (ss_cold, 10 uA)

SG13G2
~~~~~~

Printed and written by ``PDK_ROOT=/opt/pdk .venv/bin/python -m centroidcells.copyrange --kit sg13g2 --jobs 3`` on the working tree on top of commit a176461.

.. list-table::
   :header-rows: 1

   * - corner
     - x at 1 uA (V)
     - x at 10 uA (V)
   * - tt
     - 0.2873
     - 0.4334
   * - tt_cold
     - 0.3337
     - 0.4502
   * - tt_hot
     - 0.2434
     - 0.4226
   * - ss_cold
     - 0.3854
     - 0.5023
   * - ss_hot
     - 0.2966
     - 0.4770
   * - ff_cold
     - 0.2842
     - 0.3993
   * - ff_hot
     - 0.1933
     - 0.3703
   * - sf_cold
     - 0.3595
     - 0.4762
   * - sf_hot
     - 0.2700
     - 0.4498
   * - fs_cold
     - 0.3089
     - 0.4247
   * - fs_hot
     - 0.2184
     - 0.3964

SKY130
~~~~~~

Printed and written by ``PDK_ROOT=/opt/pdk .venv/bin/python -m centroidcells.copyrange --kit sky130 --jobs 3`` on the working tree on top of commit a176461.

.. list-table::
   :header-rows: 1

   * - corner
     - x at 1 uA (V)
     - x at 10 uA (V)
   * - tt
     - 0.5083
     - 0.6141
   * - tt_cold
     - 0.5702
     - 0.6584
   * - tt_hot
     - 0.4561
     - 0.5789
   * - ss_cold
     - 0.5855
     - 0.6738
   * - ss_hot
     - 0.4714
     - 0.5944
   * - ff_cold
     - 0.5549
     - 0.6430
   * - ff_hot
     - 0.4407
     - 0.5635
   * - sf_cold
     - 0.5430
     - 0.6312
   * - sf_hot
     - 0.4288
     - 0.5517
   * - fs_cold
     - 0.5974
     - 0.6857
   * - fs_hot
     - 0.4833
     - 0.6062
