Design review
=============

The table below lists the findings of the review of the channel plan, each with the fix that was adopted and the test or run that covers it.
The plan was reviewed before design work began by working concrete cases through it, and the SG13G2 copier change (T1 in triode, two-stage gain stage) was reviewed once more.

Findings of the plan review
---------------------------

Rows R1 to R10 come from the review of the plan, rows R11 to R16 from the further review of the SG13G2 copier change, rows R17 to R21 from the review of the short T1, and rows R22 to R25 from the review of the plan against the measured cells before the channel.
Of the tests and runs below, those of R2, R4, R6, R12, R14, R16 and R18 to R21 exist, R1 at the copier's level, those of R3, R8, R10, R13, R17 and R22 to R25 built on the channel's schematic and run again by signoff on the extracted channel, the crossing runs of R5, R7 and R15 on the channel's schematic, and that of R11 in part.
The others wait for the cells and benches that they name.

.. list-table::
   :header-rows: 1
   :widths: 5 38 30 27 10

   * - id
     - case
     - fix
     - covered by
     - status
   * - R1
     - A short across the gain stage turns T2 off, and in hold the output then carries all 10 uA of Mg, flat against out.
       A window of 100 nA around the value at vdd/2 reports 0.37 V on SKY130 and 0.30 V on SG13G2 and passes, so the fault could never fail compliance.
     - The compliance figure is vdd when the output current at vdd/2 is more than 100 nA from zero, because the copier then holds no current.
     - The gain_stage_short_compliance fault, which must fail spec:compliance on both kits, and a bench case with the short drawn in the schematic.
     - built: ``gain_stage_short_compliance`` fails ``compliance`` of the extracted channel on both kits at vdd at every corner, and ``gain_stage_short_copier_compliance`` fails ``copier_compliance``, because the copier then holds nothing (doc/channel.rst, doc/copier.rst)
   * - R2
     - Cutting T2 to a quarter of its width at most doubles its VDSsat (0.15 to 0.30 V on SKY130, 0.13 to 0.14 V in weak inversion on SG13G2).
       The lowest out stays at or below 0.55 V and the gain stage still regulates T2 in triode, which can leave compliance under 0.6 V.
     - The faulted figure is first computed with headroom.py and one bench run.
       The entry is kept as specified and, if it is not caught, is listed in a pending row with its figure and analysis.
       T2 is never made smaller to catch the fault.
     - The cascode_quarter_w fault on both kits, with the predicted and the simulated faulted figure added to this row.
     - built for the copier: headroom.py moves the lowest x by 0.015 to 0.025 V by (D.25) and by 0.002 to 0.003 V by the 1 % square law, and the faulted copier gives 0.132 to 0.184 V on SKY130 and 0.107 to 0.539 V on SG13G2 against 0.6 V, so the copier-level entry is not caught (pending rows ``KIT:faults:cascode_quarter_w_copier``, doc/copier.rst); the channel-level entry gives 0.468 to 0.545 V on SKY130 and 0.371 to 0.428 V on SG13G2 on the extracted channel, the same as without the fault, and is not caught either (pending rows ``KIT:faults:cascode_quarter_w``, doc/channel.rst)
   * - R3
     - Mg is a PMOS, so the output current divided by the change of pd is negative.
       A negative figure defeats a row that has only a maximum, and sigma over mean turns negative.
     - gain_us is the output current over the drop of pd, which is positive.
     - The gain bench, compared once with a hand calculation from gm of Mg in an ``.op`` run, for sign and magnitude.
     - built on the schematic: ``tests/test_channel.py`` holds gain_us within 20 % of the sum of gm of Mg's units from ``.op`` on both kits, and the stand-in test keeps both senses; the gain mismatch is 0.57 % (SKY130) and 0.80 % (SG13G2) over 40 samples (doc/channel.rst)
   * - R4
     - The current of a single transistor keeps rising through channel-length modulation, and the point within 1 % of the current at the top of the sweep lands near the top itself.
       On SKY130 that is 1.3 to 1.5 V for V_A of 10 to 30 V, ten times the limit of the equation.
     - The 1 % point is taken against a line I_sat (1 + V/V_A) fitted to the upper part of the sweep.
     - A unit test on a synthetic curve with known V_P and V_A, and DC sweeps of all five configurations on both kits.
     - built: ``tests/test_compare.py`` (synthetic curve, limit at 0.9 V_P within one step) and ``make headroom`` (doc/headroom.rst).
       The line removes channel-length modulation, but the kits' devices still leave saturation over a soft knee, so the square law misses the simulated 1 % point by 15 to 70 % (pending rows ``headroom:*``).
   * - R5
     - On SG13G2 at 1 uA and sf_hot the reset level is 0.8 V, and an NMOS reset switch with its gate at 1.08 V is in subthreshold and passes only tens of nA.
       It cannot restore 250 fC within 1 us, and the next read starts at two to three times iset.
     - Srst is a transmission gate driven by rst and rstb.
     - A bench case in the crossings with two reads in a row under photocurrent and 1 uA stored, on SG13G2 at sf_hot.
     - built on the schematic (``make crossings``, doc/channel.rst): the two reads give 1475.1 and 1487.3 nA, 12.2 nA apart against 100 nA, and the transmission gate restores ``pd`` to within 0.013 mV
   * - R6
     - A signoff run of 20 minutes a kit on eight cores takes 160 minutes on a two-core machine.
       That is beyond both the 60-minute limit and the 120-minute cut-off of CI.
     - Each kit gets 45 core-minutes, timed under ``taskset -c 0,1``, which is about 220 runs of about 12 core-seconds each.
       ``.ci/run`` prints the time of every stage.
     - The stage times printed by CI on every landing, and a two-core timing run before the channel benches are enabled.
     - built: ``.ci/run`` prints the stage times; with every channel bench on the extracted channel, the signoff runs of the change that added the layout took 1619 core-seconds on SKY130 and 1881 on SG13G2 (doc/channel.rst, Time)
   * - R7
     - On SKY130 at ss_cold a PMOS pair with V_M = 0.25 V puts the tail node at 1.41 V.
       This leaves 0.21 V at 1.62 V and nothing at 1.4 V, where the gate of Mgc would have to sit below vss.
     - V_M tracks the VDSsat of T1 near 0.16 V, and T1 is widened until its VDSsat at 10 uA stays below V_M.
       The pair sits in a well tied to its tail.
       The 1.4 V case at ss_cold is expected to stay unmet and is run early.
     - The compliance and memory benches at ss_cold, the stretch rows at 1.4 V and a crossing run at 1.4 V.
     - built on the schematic: compliance at 1.62 V holds at ss_cold (0.464 V on SKY130), and at the 1.4 V stretch supply it is vdd at ss_cold and sf_cold, as expected, in the pending row ``cells:channel:compliance_low_supply:sky130``; the crossing run at 1.4 V and ss_cold gives vdd as well (``make crossings``, pending row ``crossings:compliance_ss_cold_1p4v:sky130``)
   * - R8
     - A trnoise current into the floating storage net integrates on Cs in hold and reaches 0.9 mV after 1 us and 2.9 mV after 10 us.
       Against 64 uV of kT/C, the bench alone would fail the noise row.
     - The kT/C source is multiplied by v(cp)/vdd, so it acts only while the copy loop is closed.
     - The held variance of g1 at a read against gamma (1 + gm(Mg)/gm1) kT/Cs within 20 %, and the static case against ``.noise`` within 10 %.
     - built on the schematic: the g1 source is a B source of v(cp)/vdd times a trnoise voltage, sized from the copy-phase ``.noise`` of every device and at least kT/Cs; the g1 self-check compares the held g1 of 500 reads with that spectrum, 1.2 to 13.5 % on SG13G2 and 3.3 to 26 % on SKY130 over its runs, a stretch row with the pending row ``tests:noise_g1_check:sky130``; a source left on in hold random-walks and fails it in ``tests/test_noise.py``
   * - R9
     - The flicker noise of T1 is double-sampled like that of Mg and is referred to pd by about 1.1.
       At 4 um2 it adds 85 to 115 uV that the budget left out, and the total is about 145 uV rather than 100 uV.
     - T1 has an area floor of 36 um2 (about 30 uV), Cs is raised to 2 pF and a read integrates for a fixed 100 us.
       The growth of 1/f noise up to 10 ms is characterised outside CI.
     - The noise bench at 1 and 10 uA stored at every corner, and a ``.noise`` breakdown by device in the characterisation.
     - not built yet
   * - R10
     - Reading the settling figure as the drain current of T1 needs a device probe, which fails on the extracted netlist because the devices are renumbered.
       A measure that cannot run voids the whole run.
     - Settling is read on net g1, with the band set by how far g1 moves for a 10 nA change of iset.
     - The settle bench on the extracted channel at every corner.
     - built on the schematic: 465 to 628 ns on SKY130 and 419 to 998 ns on SG13G2 (doc/channel.rst); on the extracted channel 1010 to 1018 ns and 1010 to 1262 ns, because the release of the reset 1 us into the copy steps pd through the wiring from rst (pending rows ``cells:channel:settling:KIT``)
   * - R11
     - On SG13G2 at 1.08 V with V_M = 0.2 V and T1 of W/L 1, x falls to 0.18 V at 1 uA and ff_hot, below V_M plus the VDSsat of T2.
       A W/L of 0.25 lifts it to 0.29 V but puts x at 1.05 V at 10 uA, beyond the headroom of the transconductor, and no width of T1 serves both ends.
     - V_M is lowered to about 0.08 V and T1 (6/6 um) runs in triode.
       x then spans 0.19 to 0.68 V and the gate of T2 stays at or below 0.41 V.
     - A copy-voltage sweep of the copier at 1 and 10 uA over the eleven corners, and the memory and compliance benches on the extracted channel.
     - in part: ``make headroom`` runs a DC sweep of T1 (2/0.5 um) with its drain at V_M = 0.08 V at tt 27 C, ss -40 C and ff 85 C and gives x from 0.19 to 0.50 V at 1 and 10 uA (doc/headroom.rst).
       The sweep over eleven corners and the copier benches are not built yet.
   * - R12
     - With T1 in triode gds1 is about 100 uS at 10 uA, and 0.9 mV of V_N between copy and hold is then 100 nA.
       A one-stage PMOS-pair gain stage has a gain of only 15 to 23 and tops out at 0.272 V at sf_hot, which is just what the gate of T2 needs.
       V_N then moves 1.1 mV, the spread is 162 nA and compliance reads vdd.
     - The gain stage has two stages (a PMOS pair followed by an NMOS common source, Miller compensated) and a gain of several hundred.
       It holds V_N within 0.3 mV between copy and hold and is sized against sf_hot.
     - The memory bench at sf_hot and every corner, a bench that prints the change of V_N between copy and hold, and the phase margin of the nested loops at the worst corner.
     - built for the grgc and the copier: the grgc bench holds ``n`` within 26 uV on SG13G2 and 0.12 uV on SKY130 between copy and hold, with phase margins of 56 degrees or more (doc/grgc.rst), and the copier's memory spread is at most 14.8 nA on SG13G2 and 27.6 nA on SKY130 at every corner, sf_hot included (doc/copier.rst)
   * - R13
     - The noise of the gain stage reaches pd multiplied by gds1/gm(Mg), about 1.1, and 17.3 pA/rtHz of stage noise gives 362 uV at ss_hot against the 300 uV limit.
       A check of g1 based on kT/C would still pass while the simulated g1 noise is 1249 uV.
     - The budget gains a line for stage and V_M noise, with a stage white noise of about 45 nV/rtHz and V_M filtered by a MIM capacitor.
       The g1 noise source is sized from a copy-phase ``.noise`` run and checked against it.
     - The noise bench at every corner and a copy-phase ``.noise`` breakdown by device.
     - built on the schematic: the grgc bench prints the spot noise at ``n`` at every corner, 71 to 111 nV/rtHz on SG13G2 against the stage's 45 nV/rtHz (pending row ``cells:grgc:noise``); the copy-phase breakdown puts the gain stage at 60 uV referred to pd on SG13G2 at 10 uA, and the noise row is met at every corner on the schematic (doc/channel.rst)
   * - R14
     - With V_M below VT1, squaring the ratio of D.48 gives a false lower bound of 2.1 uA at tt and 11.7 uA at ss_cold, while D.26 allows only 1.2 to 2.4 uA.
       The equations would then call the range of the copier empty, and the 10 % comparison cannot hold at this design point.
     - There is no lower bound where V_M is at or below VT1.
       The Appendix D comparison of item 1 runs at a V_M where T1 saturates, and T1 on SG13G2 is sized with the triode law against a DC sweep.
     - A unit test with V_M below VT, in which the bound is zero and not the squared ratio, and DC sweeps of item 1 at the stated V_M.
     - built: ``tests/test_headroom.py`` (D.48 with V_M below VT1 gives no lower bound, an empty range is reported as empty), and ``make headroom`` compares the GRGC at V_M = 0.34 V with T1 saturated and reports the SG13G2 design point against the triode law (2.5 to 13.2 % low).
   * - R15
     - V_M has no generator.
       A V_M that falls by 35 % at the hot corners lifts x at 10 uA to 0.90 V, above 0.78 V, and the spread to 110 to 150 nA.
     - An NMOS in triode (about 0.5/16 um, gate at vdd) carrying the 1 uA of ibias gives 0.069 to 0.154 V, rising with temperature, and the spread then stays at or below 24 nA.
       V_M moved by 35 % in either direction is added to the crossings.
     - Crossing runs with V_M at 0.65 and 1.35 times its value.
     - built on the schematic (``make crossings``, doc/channel.rst): every binding row holds with V_M moved either way on both kits, and on SG13G2 at ff_hot x in the copy at 10 uA rises only from 0.339 to 0.360 V; the settling stretch row misses at ss_cold on SG13G2 (pending rows ``crossings:settle_ss_cold_vm*:sg13g2``)
   * - R16
     - At 1 uA and ff_hot, x minus V_N is 0.11 V against a VDSsat of T2 of 0.13 V.
       T2 is then in triode during that copy, and its gate moves 0.5 to 1.2 mV (input-referred) between copy and hold.
     - The gain of the two-stage gain stage adopted for R12 keeps V_N in place, and T2 may be lengthened slightly.
     - The memory bench at 1 uA and ff_hot.
     - built for the copier: the memory bench at 1 uA and ff_hot is part of the 14.8 nA spread on SG13G2 (doc/copier.rst)

The equations D.26 and D.48 are those of Large-Area Photosensing in CMOS, Appendix D.

Short, wide T1 on SG13G2
------------------------

The switch review found that T1 of 6/6 um on SG13G2 draws enough gate current to spread the held current by 256 to 1333 nA over a hold (D7).
T1 became 2/0.5 um, and one reviewer worked that change through with transient runs of real T1, T2, switch, dummies and V_M generator and a behavioural gain stage.
Those runs were made outside the repository, and their figures stand as the review's record until the benches below repeat them.

.. list-table::
   :header-rows: 1
   :widths: 5 38 30 27 10

   * - id
     - case
     - fix
     - covered by
     - status
   * - R17
     - The double-sampled noise of T1 through the 1 MHz read filter is mostly flicker, 5.7 to 6.9 nA rms at 10 uA, because the 1/f corner of a 2/0.5 um device is near 1 MHz.
       At 100 uS of gm(Mg) that is about 70 uV at pd, over the 30 uV line of the 36 um2 device.
     - The noise line of T1 on SG13G2 is 70 uV, and the area floor of T1 is dropped, because its gate current sets its size.
     - The noise bench at 1 and 10 uA at every corner, and the copy-phase ``.noise`` breakdown by device.
     - built on the schematic: the noise bench runs at 1 and 10 uA at every corner, and the breakdown puts T1 at 40 uV in hold and 56 uV in copy referred to pd on SG13G2 at 10 uA (doc/channel.rst); T1 is 2/0.5 um in the grgc (doc/grgc.rst)
   * - R18
     - At 1 uA T1 is in weak inversion and saturated, not in triode, because V_M of 0.069 V or more is above 4 UT, so the triode law mispredicts x at the low end.
     - x is taken from a DC sweep of T1 with its drain at V_M, not from the triode law.
     - The copy-voltage sweep of T1 at 1 and 10 uA over the eleven corners, written into the kit data as the switch's copy range.
     - built: ``python -m centroidcells.copyrange`` writes ``centroidcells/kits/KIT_copy_range.toml`` (0.193 to 0.502 V on SG13G2, 0.429 to 0.686 V on SKY130), which the kit loader reads; the triode law is 2.5 to 13.2 % low against the sweep (doc/headroom.rst)
   * - R19
     - The hold-leakage line left out the gate tunnelling of the g1-side dummy, 9.5 pA at 1 uA and ff_hot against 5.7 pA from the off switch.
       The net is about +15 pA into g1 at 1 uA and -0.4 pA at 10 uA.
     - The leakage line names T1's gate current, the off switch and the dummy at each stored current and stays within 40 nA.
     - The copier memory bench at 100 us hold at every corner, and a leakage characterisation of g1 by term at 1 and 10 uA.
     - built: ``python -m centroidcells.leakage`` gives +13.4 pA into g1 at 1 uA and -3.7 pA at 10 uA at ff_hot, a spread of 27.4 nA, checked against a 100 us transient within 1 % (doc/leakage.rst); the copier's memory bench gives a hold drift of +0.78 and -5.50 nA at tt against +0.75 and -7.15 nA from the terms, and a memory spread of at most 14.8 nA at every corner (doc/copier.rst)
   * - R20
     - With the real V_M, x minus V_M at 1 uA and ff_hot is 52 mV, so T2 is deeper in triode during that copy than the plan said, at a cost under 1 nA because T1 is saturated there.
     - The plan's figure is corrected and the case of R16 stays.
     - The memory bench at 1 uA and ff_hot.
     - built for the copier: the memory spread at ff_hot on SG13G2 is 14.8 nA, 1 uA included (doc/copier.rst)
   * - R21
     - The copy loop is underdamped at ss_cold, with gm1 Ron of 8.1, and a 1 to 10 uA step overshoots by 0.74 to 1.4 uA before it settles to 10 nA in 204 ns.
     - The phase margin of the nested loops is checked at ss_cold with the real stage and the extracted switch, and the switch may be widened only if the leakage line of R19 still holds.
     - The settle bench and an AC loop run of the copier at ss_cold.
     - built: the grgc bench finds 82 degrees of copy-loop margin at ss_cold on SG13G2 and 89 degrees on SKY130 (doc/grgc.rst), and the copier's settle bench settles to the band of 10 nA within 205 to 319 ns on SKY130 and 383 to 493 ns on SG13G2 at every corner, ss_cold included; the NMOS switch is kept (doc/copier.rst)
   * - R22
     - On SG13G2, Mg of four lv PMOS units of 6/3 um (72 um2) pushes gate current into pd, which floats on 5 pF through the hold: 14 pA at 1 uA and 80 pA at 10 uA at tt, 35 and 207 pA at ff_hot.
       Over a 100 us read gm of Mg turns that into 160 and 410 nA of output at 10 uA, against the 100 nA memory row.
     - A leakage line for pd in the error budget, a characterisation of pd by term at 1 and 10 uA over the corners on both kits, and Mrep and Mg sized by that line and the mismatch share together, with the read kept 100 us after the copy.
     - The pd leakage characterisation on both kits, the memory and compliance benches of the channel at every corner, and the gain bench over 40 samples.
     - built on the schematic: ``python -m centroidcells.pdleak`` gives the terms (Mg's gate, the reset gate and its junctions) and a transient cross-check within 0.7 %; the sizing study first chose four 2/0.8 um units on SG13G2 (spread 63.4 nA at ff_hot, 0.84 % mismatch) and kept 6/3 um on SKY130, and row G1 then set 3/1.2 um (spread 104.7 nA, over the line) and 8.5/4.25 um (doc/channel.rst); the reset gate's PMOS dummy and diffusions on pd carry as much as Mg's gate; ``tests/test_channel.py`` checks the memory bench's move of pd and its drift against the study at tt
   * - R23
     - A compliance sweep from vss up measures the state left by the visit to vss: at ff_hot on SG13G2 the open sample switch discharges g1 while x is near vss, and the held current returns about 101 nA low, so the value at vdd/2 is no longer the stored one.
       Started at vdd/2 instead, the figure sticks near vdd/2, which is the copier's 0.539 V.
     - Each side is measured in its own hold, from vdd/2 after a fresh copy, and the loss of held current after a return from vss is printed on its own (compliance.recovery_na) for the datasheet.
       Because the window always holds vdd/2, the SG13G2 figure is at most 0.54 V unless the current at vdd/2 is itself off.
     - The channel's compliance bench with the two sides in separate holds, and its stand-in test with a cell that loses held current near vss.
     - built on the schematic: ``benches/compliance.sp.j2`` sweeps four channels, each side in its own hold, with and without a full-scale signal; ``tests/test_channel_benches.py`` plants a loss of g1 near vss and finds it in recovery_na while the up side keeps its own knee; the schematic gives 0.366 to 0.425 V on SG13G2 and 0.444 to 0.516 V on SKY130 (doc/channel.rst)

   * - R24
     - "rms of the read output current over the reads" includes their mean: the copier's own 15 to 28 nA of memory error reads as 150 to 280 uV at 100 uS of gm(Mg), so the noise figure would measure memory error.
     - The noise figure is the standard deviation over the reads of one transient, their mean removed, divided by the gain; the mean is printed beside it and compared with the memory bench.
     - The noise bench's stand-in test with a known offset and a known spread, and the static check against ``.noise``.
     - built on the schematic: ``centroidcells.noise`` prints ``input_uv`` (the 95 % bound of the standard deviation over the reads, their mean removed, over the gain at each stored level), ``mean_na`` and ``reads``; ``tests/test_noise.py`` gives back 3 nA of spread and not 50 nA of offset; the means at 10 uA are 9 to 28 nA on SKY130, the memory error of that level; the static check is a stretch row, 0.2 to 7.4 % on SKY130 and 1.0 to 4.0 % on SG13G2 against 10 % (doc/channel.rst)
   * - R25
     - (own run at the review) Forty reads of the SG13G2 copier alone with one trnoise source at a 50 ns step take 236 s on one core; at eleven corners and two stored levels the channel's noise bench would take about 90 core-minutes a kit, against the 45 the kit has.
     - The noise row at each corner is judged from about ten reads, on the 95 % upper bound of their standard deviation (the printed figure); the long records and the static case run at tt for the two self-checks.
     - The noise bench's core-seconds under ``taskset -c 0,1``, printed by CI, and a test of the bound on a stand-in of known spread.
     - built on the schematic: the reads stop at the first of 5, 8, 12, 18 and 27 where the bound decides the row, inside one transient; the trnoise step is a power of two (2^-22 s on SG13G2, 2^-23 s on SKY130), since steps that are not put the breakpoints of the sources attoseconds apart and multiply the run by 6.7; ``tests/test_noise.py`` checks the bound over ten reads against its table value and the chance of a pass at the limit; the SG13G2 configuration took 2547 core-seconds with the bench (doc/channel.rst)
   * - G1
     - At 1 uA stored Mrep and Mg run in weak inversion, and the gain mismatch was 1.86 % on SKY130 and 2.16 % on SG13G2 at ff_cold.
     - Units of 8.5/4.25 and 3/1.2 um.
     - Own row ``gain_mismatch_low``.
     - built: 0.99 and 1.25 %
   * - G2
     - (review of the floating bench) A 2 ns step rang under the trapezoidal rule, the added copiers shared one bias, and 0.1 V reached the SG13G2 knee.
     - Ramps, 7 us reads, own bias, 0.05 V.
     - Stand-in tests.
     - built

The copier's rows are covered by the copier benches (doc/copier.rst); R2 stays open as a fault that is not caught, and D8's copy-phase ``.noise`` run is the noise bench's, with the NMOS switch kept.

Second review of the plan
-------------------------

A later review read the plan and the specification without simulating and found one case that no row above catches.
Compliance and memory are both measured at zero output current.
With no photocurrent, Mg and the copier cancel and the output switch Srd carries almost nothing, so an Srd that never closes still gives 0 nA of memory error and 0 V of headroom.

On SKY130 at ss_cold and 1.62 V, with out at 1.02 V and 10 uA of signal, the NMOS of Srd has 0.60 V of VGS where about 0.66 V is needed for 1 uA before body effect.
Its PMOS (8/1) needs x near 1.32 V to pass 10 uA, which is above the 1.25 V at which Mg and Mgc leave saturation.
The output current collapses while compliance passes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 30 27 10

   * - id
     - case
     - fix
     - covered by
     - status
   * - S1
     - An output path that cannot deliver the signal passes compliance and memory, because both are measured at zero output current.
     - The compliance sweep of the channel is repeated after pd has been integrated to a 10 uA output and the photocurrent has been stopped.
       The larger of the two headrooms is reported, and the figure is vdd when the current at vdd/2 is not within 100 nA of 10 uA.
     - The compliance bench of the channel, pending row cells:channel:compliance_under_signal.
     - built: the channel's compliance bench sweeps both sides after a full-scale integration too, and the stand-in test of a channel without gain gives vdd

Sample switch on SG13G2
-----------------------

The switch bench of the first cell (doc/sample_switch.rst) found the NMOS sample switch unable to close at the top of the copy range on SG13G2.
At 1.08 V its gate drive at ``x`` = 0.68 V is below threshold, and ``signoff run signoff/sg13g2.toml`` on commit b578d46 reports 78 kohm to 87 Mohm over the corners against the own stretch bound of 72 kohm.
A transmission gate was proposed and reviewed once, by one reviewer working concrete cases with small ngspice runs (real T1, T2, Mg and switches with an ideal gain stage of gain 3000, Cs, Srd and 30 fF on ``x``).
The rows below are that review's findings in the project's words, and their figures come from the review's runs unless marked as estimates.
Those runs were made outside the repository and their decks were not kept, so these figures stand as the review's record until the switch bench on the transmission gate and the copier benches repeat them.
Its verdict was to build the transmission gate on SG13G2 only, keep SKY130 NMOS-only at 1.5 um (which is now built), and not sign off the SG13G2 copier before D7 is solved.

.. list-table::
   :header-rows: 1
   :widths: 5 38 30 27 10

   * - id
     - case
     - fix
     - covered by
     - status
   * - D1
     - The copy range at each corner is narrower than the span over all corners, so 87 Mohm at ss_cold does not occur, because ``x`` stays at or below 0.56 V there.
       The real worst for the 1/0.13 um NMOS is 3.7 Mohm at ss_hot (``x`` = 0.71 V), where a step from 1 to 10 uA takes 3.3 us to settle and is still 697 nA short after the 1 us copy phase.
     - A transmission gate on SG13G2: NMOS 2/0.13 um and PMOS 4/0.13 um, each with half-size dummies of its own type, the PMOS in an n-well tied to ``vdd`` with an n-tap ring.
     - The switch bench and the copier's memory bench, every corner.
     - built: the channel's compliance bench sweeps both sides after a full-scale integration too, and the stand-in test of a channel without gain gives vdd
   * - D2
     - At ss_cold on SG13G2 the two halves leave a valley, not a dead zone: at ``x`` = 0.55 V the 1 um NMOS and the 1 um PMOS are about 367 kohm each.
       The 2/4 um gate gives 48.6 kohm there (172 kohm at 1.0 V) and settles like an ideal switch (295 against 301 ns at ss_cold, 668 against 662 ns at ss_hot).
     - none, the case confirms the sizes
     - The switch bench on the transmission gate.
     - not built yet
   * - D3
     - On SKY130 at 1.62 V the PMOS adds nothing, because the NMOS and PMOS curves cross at 0.8 V (477 kohm each), above the 0.69 V top of the copy range.
       At 1.4 V the crossing falls inside the range and a 2/4 um gate still reaches 1.5 Mohm at ss_cold.
     - SKY130 keeps the NMOS switch, widened to 1.5 um (14.7 kohm worst at fs_cold in the review, 12.1 kohm in the switch bench).
     - The switch bench, ``signoff run signoff/sky130.toml``.
     - built (commit b578d46)
   * - D4
     - A skew between ``cp`` and ``cpb`` breaks the charge cancellation of a transmission gate, because once one half is off the other half joins ``g1`` to ``x`` again.
       The 2/4 um gate spreads the stored current by 3.5 nA at 50 ps of skew and by 40 nA at 1 ns, while the NMOS switch stays under 6 nA even at 1 ns.
     - At most 50 ps of skew between ``cp`` and ``cpb`` at the cell, and benches that drive both edges at the same instant, with no gap between them.
     - The copier and channel benches.
     - closed: the 1.0/0.13 um NMOS switch meets its bound with the generated copy range, so no transmission gate is built and the skew rule does not apply; the benches drive ``cp`` and ``cpb`` from the same instant (doc/copier.rst)
   * - D5
     - No budget line covers leakage into ``g1`` during hold.
       On SG13G2 at ff_hot with ``g1`` at 0.19 V it is 14 pA with the 1 um NMOS and 85 pA with the 2/4 um gate, mostly gate tunnelling from the clock lines and PMOS junction leakage, which is a spread of about 10 and 45 nA over 100 us (estimate from DC runs).
     - A droop line in the error budget.
     - The copier's memory bench at 100 us hold, every corner.
     - built: the leakage line is in doc/leakage.rst (27.4 nA at ff_hot against a 40 nA line), and the copier's memory bench holds 100 us at every corner (largest drift 16.0 nA on SG13G2, doc/copier.rst)
   * - D6
     - Charge injection above that of an ideal switch, with no skew, is at most 1.3 nA for the SG13G2 gate over five corners, and 4.0 nA (1.5 um) or 7.4 nA (2 um) for the SKY130 NMOS at ff_hot.
     - none, the case confirms the sizes
     - The copier's memory bench.
     - built: the memory bench prints the spread of the error averaged over 2 to 3 us, at most 6.9 nA on SG13G2 and 16.3 nA on SKY130 (doc/copier.rst)
   * - D7
     - T1 of 6/6 um on SG13G2 (2.24 nm oxide) draws 190 pA of gate current at tt and 1.7 nA at ff_hot.
       In a 100 us hold the memory spread is then 256 nA at tt and 1333 nA at ff_hot with any switch, against the 100 nA limit.
     - An architecture change to T1, which must be reviewed before the copier is built.
     - The copier's memory bench at every corner.
     - changed: T1 is 2/0.5 um (rows R17 to R21), and the leakage characterisation gives a spread of 27.4 nA at ff_hot (doc/leakage.rst); the copier's memory bench remains
   * - D8
     - The kT/Cs noise is about 50 uV at 85 C whatever the on-resistance, and the PMOS junctions add about 2 fF to the 2 pF (estimate).
     - The copy-phase ``.noise`` run that sizes the ``g1`` noise source is run again with the transmission gate.
     - The noise bench.
     - built on the schematic: the noise bench's copy-phase ``.noise`` run sizes the g1 source at every corner; with the NMOS switch kept, no PMOS junctions are added to g1
   * - D9
     - None of the four dummies has drain, gate and source on one net, so LVS compares each one and a deleted dummy fails LVS on either kit.
       The PMOS body must extract to ``vdd`` through the n-tap ring.
     - The deleted_dummy_switch patch removes a dummy that exists on both kits, and the port list is derived per kit.
     - The deleted_dummy_switch fault on both kits.
     - built for the NMOS switch
   * - D10
     - An 8/0.13 um NMOS alone settles at 1.08 V but not at 1.0 V (1332 ns, 84 nA short), a lower copy voltage is ruled out by R11 and R16, and a bootstrapped gate would put about 1.77 V across 2.24 nm of oxide (estimate).
     - The transmission gate is kept as the better choice.
     - none
     - closed

The review also proposed bounding the on-resistance by Ron times the largest gm of T1 at 3.5 at every corner, over that corner's own copy range plus 20 mV, which gives 64 kohm on SG13G2 and 15.5 kohm on SKY130.
The own stretch row keeps the simpler 72 kohm bound until the copier bench can compare both.

The deleted_dummy_switch fault is not a finding of any review.
It is a ``[[fault]]`` entry of ``signoff/sky130.toml`` and ``signoff/sg13g2.toml``.
