sample_switch
=============

The sample switch joins the gate of the copier's storage transistor T1 (net ``g1``, with the 2 pF storage capacitor) to the copier input ``x`` while ``cp`` is high.
It is an NMOS switch at the kit's minimum length with a dummy on each side.
Each dummy has exactly half the switch's width, its drain and source tied together (one dummy on ``g1``, one on ``x``) and its gate on ``cpb``.
When ``cp`` falls and ``cpb`` rises, each dummy takes up the half of the channel charge and the overlap charge that the switch releases on its side.

The three devices are drawn by the kit's own generator in one row (dummy on ``g1``, switch, dummy on ``x``), each in its own diffusion, with their diffusions centred on one line.
First metal joins each dummy to its side of the switch, ``cp`` leaves the switch's top gate contact, and ``cpb`` joins the dummies' bottom gate contacts under the row.
A closed p+ tap ring tied to ``vss`` surrounds the cell.
Every port is labelled on first metal in the top cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - g1
     - inout
     - storage side (gate of T1 and the storage capacitor)
   * - x
     - inout
     - copier input
   * - cp
     - input
     - switch gate, closed when high
   * - cpb
     - input
     - complement of ``cp``, gate of both dummies
   * - vss
     - supply
     - substrate ring and device bodies

Sizes
-----

Sizes are read from ``centroidcells/kits/KIT.toml`` by both the netlist template and the layout generator.

.. list-table::
   :header-rows: 1

   * - kit
     - device
     - switch W/L (um)
     - each dummy W/L (um)
   * - sky130
     - sky130_fd_pr__nfet_01v8
     - 1.5 / 0.15
     - 0.75 / 0.15
   * - sg13g2
     - sg13_lv_nmos
     - 1.0 / 0.13
     - 0.5 / 0.13

Figures
-------

The figures below come from ``signoff run signoff/sg13g2.toml`` and ``signoff sim signoff/sky130.toml switch`` on the commit that adds the copier, on the extracted cell at the eleven locked corners at minimum supply (1.62 V and 1.08 V).
The switch bench (``benches/switch.sp.j2``) measures the on-resistance with ``g1`` held 1 mV above ``x`` at five points of the copy range of ``x`` and reports the largest.
It also lets ``cp`` fall and ``cpb`` rise in 2 ns with 2 pF on ``g1`` and ``x`` held at either end of the copy range, and reports the larger step of ``g1`` (the pedestal).
The copy range is the span of the gate voltage of T1 with its drain at V_M over all corners and over 1 and 10 uA, from the DC sweep that ``python -m centroidcells.copyrange`` writes into ``centroidcells/kits/KIT_copy_range.toml``: 0.429 to 0.686 V on SKY130 and 0.193 to 0.502 V on SG13G2.
The bench applies the whole span at every corner, which is pessimistic at a corner whose own range is narrower.

.. list-table::
   :header-rows: 1

   * - figure
     - sky130
     - sg13g2
   * - DRC, LVS, PEX
     - pass
     - pass
   * - area (um2)
     - 30.46
     - 27.14
   * - wiring capacitance (fF)
     - 1.89 (commit b578d46)
     - 1.29
   * - on-resistance, worst corner (kohm)
     - 11.2 (fs_cold)
     - 66.7 (ss_cold)
   * - on-resistance, best corner (kohm)
     - 2.70 (sf_hot)
     - 5.63 (ff_hot)
   * - pedestal on 2 pF, over the corners (uV)
     - 70 to 89
     - 55 to 58

The own stretch row ``switch_on_resistance`` bounds the on-resistance at 72 kohm, the value at which the switch and 2 pF alone settle to 0.1 % within the 1000 ns of the specification's settling row.
Both kits meet it at every corner.
An earlier copy range of SG13G2 (0.19 to 0.68 V, from the operating-point table of T1 at 6/6 um) put ``x`` where the NMOS has almost no gate drive at 1.08 V, and the switch missed the bound by far (87 Mohm at ss_cold, signoff run on commit b578d46).
With T1 at 2/0.5 um the top of the range is 0.50 V, the NMOS switch is kept, and the transmission gate proposed in doc/design_review.rst (D1) is not built (doc/copier.rst).

The on-resistance is cross-checked by ``tests/test_switch_bench.py``, which takes the pole of the closed switch with 2 pF from an AC run of the schematic at the typical corner and compares the resistance it implies with the bench's figure (within 10 %).

On the schematic (``signoff sim signoff/KIT.toml switch --corner tt --schematic``) the pedestal is 5.7 uV on SKY130 and 4.2 uV on SG13G2, so the extracted pedestal is set by wiring capacitance.
In the extracted netlists of the same signoff runs, the largest coupling to ``g1`` is from ``cpb`` (0.13 fF on SKY130 and 0.11 fF on SG13G2 against 0.030 fF and 0.008 fF from ``cp``), and ``cpb`` rises by the full supply.
Most of it comes from the gate pad and riser of the dummy on ``g1``, which sit beside its two ``g1`` contacts. Moving the ``cpb`` bar 1 um further down, in a trial extraction of the 1 um SKY130 switch that was not kept, lowered it only from 0.119 fF to 0.087 fF.
The copier's charge injection budget (10 nA on SKY130, 15 nA on SG13G2 over 1 to 10 uA stored) must therefore be checked with the extracted switch.

In the last complete signoff run of each kit (build/signoff/KIT/spec/switch), the step with ``x`` at the low end of the copy range is the larger one at all eleven corners of both kits (78.8 against 74.7 uV on SKY130 and 56.5 against 55.2 uV on SG13G2 at tt), so the bench always takes its ``low > high`` branch.
The NMOS switch has its largest gate drive and channel charge at the lowest ``x``, and that part of the pedestal adds to the coupling from ``cpb``, which does not depend on ``x``.
The default branch (``let pedestal = high``) is run only by the stand-in decks of ``tests/test_switch_bench.py``, whose rising case puts the larger step at the high end.
