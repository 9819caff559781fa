copier
======

The copier is the switched-current memory of the channel: the grgc cell (doc/grgc.rst), the sample switch from ``g1`` to ``x`` (doc/sample_switch.rst) and the storage capacitor Cs of 2 pF on ``g1``.
In the copy phase ``cp`` is high, the switch joins the gate of T1 to ``x``, and the loop sets ``g1`` so that T1 sinks the current fed into ``x``.
When ``cp`` falls and ``cpb`` rises, Cs holds ``g1``, and in hold the copier sinks the stored current from ``x`` at whatever voltage ``x`` then has.
The gain stage of the grgc holds the drain of T1 at V_M in both phases, so the held current does not depend on ``x`` until T2 runs out of room.

Cs is drawn as two equal MIM units in parallel (cap_mim_m3_1 of 22.4 x 22.4 um on SKY130, cap_cmim of 25.8 x 25.8 um on SG13G2), side by side over the grgc's arrays and west of the grgc's own capacitors.
The bottom plates are on ``vss`` (met3 on SKY130, Metal5 on SG13G2), so they lie between the top plates on ``g1`` and the devices and wiring below.
The top plates join on a link of plate metal that runs above the sample switch and its clock wiring and drops to ``g1`` between the switch and the grgc.
More units than fit beside each other go into further rows above the first.
The sample switch is an NMOS at the kit's minimum length with a half-size dummy on each side (1.5/0.15 um on SKY130, 1.0/0.13 um on SG13G2).
A closed p+ ring on ``vss`` surrounds the cell.

.. image:: pictures/sky130/copier.svg
.. image:: pictures/sg13g2/copier.svg

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - x
     - inout
     - input current in the copy phase, held current in hold
   * - cp, cpb
     - input
     - copy phase and its complement, for the switch and its dummies
   * - ibias
     - input
     - bias current of the gain stage, 1 uA sunk by the testbench
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V on SKY130, 1.08 to 1.32 V on SG13G2

``g1`` is labelled in the top cell for the benches.

Phases
------

.. list-table::
   :header-rows: 1

   * - phase
     - cp
     - x
     - time (memory bench)
   * - copy
     - 1
     - fed by the stored current
     - 0 to 1 us
   * - switch opens
     - falls in 2 ns, cpb rises with it
     - floating
     - 1 to 1.005 us
   * - hold
     - 0
     - held at vdd/2 by the testbench
     - from 1.005 us
   * - read
     - 0
     - held at vdd/2
     - averaged over 100 to 101 us

Sample switch on SG13G2
-----------------------

With the copy range of ``x`` taken from the DC sweep of T1 (0.193 to 0.502 V on SG13G2, ``centroidcells/kits/sg13g2_copy_range.toml``), the 1.0/0.13 um NMOS switch meets its own 72 kohm stretch bound at every corner, at worst 66.7 kohm at ss_cold.
The copy loop through it has a phase margin of 82 degrees at ss_cold (doc/grgc.rst), and the copier settles within the settling row at every corner (below).
The NMOS switch is therefore kept, and the transmission gate of the switch review (doc/design_review.rst, D1) is not built.
With one NMOS switch and its two dummies driven by ``cp`` and ``cpb`` from the same instant, the skew rule of D4 has nothing to constrain.

Testbenches
-----------

Three benches run on the extracted copier at every corner, with the input current and the hold bias of ``x`` from ideal sources (``benches/copier_memory.sp.j2``, ``copier_compliance.sp.j2``, ``copier_settle.sp.j2``, named ``copier_memory``, ``copier_compliance`` and ``copier_settle`` in the configurations since the channel took the names of the locked rows).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - memory.error_na
     - four copiers store 1, 2, 5 and 10 uA; the held minus copied current is read as the current of the source that holds ``x`` at vdd/2, averaged over 100 to 101 us; the figure is its peak-to-peak spread
   * - memory.injection_na
     - the spread of the same error averaged over 2 to 3 us, which holds the charge injection and the step of ``n`` when ``x`` moves to vdd/2
   * - memory.drift_na
     - the largest change of the error between 2 to 3 us and 100 to 101 us, which holds the leakage into ``g1`` and any slow settling of the loop
   * - compliance.headroom_v
     - 10 uA stored, then ``x`` ramped in hold from vdd/2 down to vss in 20 us and up to vdd in 40 us; the larger of the lowest ``x`` and vdd less the highest ``x`` at which the held current stays within 100 nA of its value at vdd/2, or vdd when that value is more than 100 nA from 10 uA
   * - compliance.rout_mohm
     - two more copiers store 10 uA, each on a bias source of its own, and in hold with ``g1`` floating the ``x`` of one is ramped 0.1 V (SKY130) or 0.05 V (SG13G2) above vdd/2 from 4 to 6.5 us and then as far below it from 14 to 19 us, while that of its twin stays at vdd/2; twice the step over the change of the difference of their held currents from 13.5 to 26 us (``rout_up_mohm`` and ``rout_down_mohm`` give each side alone, from the difference at 3.9 us)
   * - compliance.rout_forced_mohm
     - small-signal resistance at ``x`` = vdd/2 of a copier in hold whose ``g1`` is held where the first one stored it, which leaves out the coupling of ``x`` into ``g1``
   * - settle.settle_ns
     - after a copy of 1 uA, the stored current steps to 10 uA at the start of the next copy phase; the time until ``g1`` stays within the band by which a 10 nA change of the input moves it, read against a second copier fed 10.01 uA

The rows ``copier_memory_error`` (100 nA), ``copier_memory_mismatch`` (the same over 40 fixed-seed samples at tt, every sample) and ``copier_compliance`` (0.6 V) are binding own rows of ``signoff/KIT.toml``, held to the limits of the channel's memory and compliance rows.
The held output resistance (50 Mohm), the settling time (1000 ns) and the memory error at the stretch supply (1.4 V on SKY130, 1.0 V on SG13G2) are stretch rows.

Figures
-------

The tables give the extracted figures of ``signoff run signoff/KIT.toml`` on commit d0c3434.
The binding rows come from ``build/signoff/KIT/spec/values.csv``, and the injection, the drift and the held resistance with ``g1`` held from the benches' printout in the same run.

SKY130 at 1.62 V:

.. list-table::
   :header-rows: 1

   * - corner
     - memory spread (nA)
     - injection spread (nA)
     - largest drift (nA)
     - compliance (V)
     - held resistance, g1 floating (Mohm)
     - held resistance, g1 held (Gohm)
     - settling (ns)
   * - tt
     - 4.6
     - 8.6
     - 14.7
     - 0.148
     - 33.4
     - 191
     - 235
   * - tt_cold
     - 2.9
     - 13.4
     - 18.3
     - 0.128
     - 28.6
     - 189
     - 283
   * - tt_hot
     - 24.5
     - 5.9
     - 34.2
     - 0.168
     - 38.0
     - 188
     - 275
   * - ss_cold
     - 2.4
     - 12.6
     - 16.9
     - 0.132
     - 31.6
     - 196
     - 204
   * - ss_hot
     - 20.5
     - 7.2
     - 31.2
     - 0.172
     - 42.0
     - 195
     - 317
   * - ff_cold
     - 6.3
     - 11.4
     - 19.9
     - 0.124
     - 25.7
     - 181
     - 273
   * - ff_hot
     - 29.3
     - 4.1
     - 37.6
     - 0.164
     - 34.1
     - 181
     - 236
   * - sf_cold
     - 5.8
     - 9.8
     - 17.6
     - 0.128
     - 28.6
     - 187
     - 290
   * - sf_hot
     - 25.7
     - 4.1
     - 33.6
     - 0.168
     - 38.0
     - 188
     - 280
   * - fs_cold
     - 4.4
     - 12.6
     - 19.1
     - 0.128
     - 28.6
     - 189
     - 278
   * - fs_hot
     - 22.9
     - 7.9
     - 34.7
     - 0.168
     - 38.0
     - 187
     - 273

SG13G2 at 1.08 V:

.. list-table::
   :header-rows: 1

   * - corner
     - memory spread (nA)
     - injection spread (nA)
     - largest drift (nA)
     - compliance (V)
     - held resistance, g1 floating (Mohm)
     - held resistance, g1 held (Gohm)
     - settling (ns)
   * - tt
     - 2.9
     - 4.8
     - 5.5
     - 0.128
     - 88.1
     - 1.07
     - 381
   * - tt_cold
     - 3.3
     - 4.9
     - 6.9
     - 0.096
     - 80.6
     - 0.809
     - 491
   * - tt_hot
     - 2.8
     - 4.6
     - 4.6
     - 0.161
     - 98.1
     - 1.32
     - 447
   * - ss_cold
     - 1.9
     - 4.2
     - 2.8
     - 0.101
     - 87.8
     - 1
     - 462
   * - ss_hot
     - 1.7
     - 4.2
     - 2.3
     - 0.169
     - 108.0
     - 1.69
     - 477
   * - ff_cold
     - 13.6
     - 6.1
     - 15.7
     - 0.093
     - 72.8
     - 0.68
     - 481
   * - ff_hot
     - 15.3
     - 4.4
     - 16.0
     - 0.539
     - 87.5
     - 1.02
     - 410
   * - sf_cold
     - 1.7
     - 4.8
     - 4.7
     - 0.099
     - 77.7
     - 0.641
     - 407
   * - sf_hot
     - 1.7
     - 4.6
     - 3.5
     - 0.163
     - 97.2
     - 1.24
     - 447
   * - fs_cold
     - 6.9
     - 4.9
     - 10.0
     - 0.096
     - 81.2
     - 0.821
     - 493
   * - fs_hot
     - 6.3
     - 4.3
     - 5.0
     - 0.158
     - 98.0
     - 1.26
     - 453

Every binding row is met at every corner on both kits: the memory spread is at most 29.3 nA on SKY130 (ff_hot) and 15.3 nA on SG13G2 (ff_hot) against 100 nA, and the compliance figure at most 0.172 V and 0.539 V against 0.6 V (the latter explained below).
Over 40 fixed-seed samples at tt the memory spread stays at or below 10.5 nA on SKY130 and 4.6 nA on SG13G2.
At the stretch supplies (1.4 V on SKY130, 1.0 V on SG13G2) it is at most 24.9 nA and 16.5 nA.
With ``g1`` floating the held output resistance is 25.7 to 42.0 Mohm on SKY130, which misses the 50 Mohm stretch row at every corner, and 72.8 to 108.0 Mohm on SG13G2.
With ``g1`` held by a source it is 181 Gohm or more on SKY130 and 0.64 Gohm or more on SG13G2, so nearly all of the conductance is the coupling of ``x`` into ``g1``, through which the held current follows ``x``.
On the schematic, without the wiring, the SKY130 copier reads at the bench's 10 Gohm floor and the SG13G2 copier gives 0.64 to 1.67 Gohm (``signoff sim ... copier_compliance --schematic`` on the same commit).
The copier settles within 317 ns and 493 ns.

The compliance figure on SG13G2 at ff_hot (0.539 V, and 0.499 V in the same run at 1.0 V) is set on the way up, and it is the trace of the way down.
The sweep starts at vdd/2, goes down to vss and then up to vdd, so the top half is measured after ``x`` has spent several microseconds near vss.
There the open sample switch has ``g1`` (about 0.37 V) on one side and ``x`` near 0 V on the other, and at the hot fast corners its subthreshold current discharges ``g1`` by about 1 mV.
When ``x`` is back above vdd/2 the held current is about 100 nA lower than before, flat from there to vdd, and just outside the window.
A run of the schematic at ff_hot (``x`` against the held current, printed from the bench) shows the current within 5 nA down to ``x`` = 0.2 V, the collapse below, and the 101 to 102 nA offset on the whole way up.
On the way down the figure is at most 0.179 V in every run of both kits.
The copier in the channel never takes ``x`` to vss, but a deep excursion of the output costs the stored current on SG13G2 at hot corners, which the memory bench (``x`` at vdd/2) does not see.

The hold drift at 1 and 10 uA compares with the leakage characterisation of ``g1`` (doc/leakage.rst) at tt on SG13G2: +0.78 nA and -5.50 nA in the memory bench against +0.75 nA and -7.15 nA from the leakage terms.
The characterisation holds V_M at 0.08 V, where the copier's generator gives 0.107 V at tt, which puts ``g1`` lower at 10 uA and reduces the gate current of T1.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - result
   * - gain_stage_short_copier_compliance
     - ``tests/faults/gain_stage_short_lvs.patch``: ``vr`` wired to ``n`` in the grgc generator
     - caught on both kits: T2 then has no gate drive, the copier holds nothing, and the compliance figure is vdd
   * - cascode_quarter_w_copier
     - ``tests/faults/cascode_quarter_w.patch``: T2 cut to 5/0.5 um in the kit data
     - not caught on either kit; listed in ``signoff/pending``

These entries judge the copier's own row ``copier_compliance``; the entries of the specification's names, ``gain_stage_short_compliance`` and ``cascode_quarter_w``, plant the same patches in the channel against ``compliance`` (doc/channel.rst).

The quarter-width cascode was analysed with headroom.py before it was run.
At tt with the fitted laws, (D.25) moves the lowest ``x`` from 0.215 to 0.230 V on SKY130 and from 0.175 to 0.200 V on SG13G2, and the square-law circuit with the 1 % definition moves it from 0.077 to 0.079 V and from 0.107 to 0.110 V, because the gain stage drives the narrower T2 harder and keeps it conducting in triode.
The faulted copier gives 0.132 to 0.184 V on SKY130 and 0.107 to 0.539 V on SG13G2 over the corners, against the 0.6 V limit, and the SG13G2 worst case is the same trace of the excursion to vss as without the fault.
T2 is not made smaller, and no bench is changed, to catch it.

Not met
-------

The cascode_quarter_w_copier fault is not caught (pending rows ``sky130:faults:cascode_quarter_w_copier`` and ``sg13g2:faults:cascode_quarter_w_copier``).
The held output resistance with ``g1`` floating misses its stretch row on SKY130 (pending row ``cells:copier:output_resistance:sky130``).
Nothing else of the copier is open.
