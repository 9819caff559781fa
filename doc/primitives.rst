primitives
==========

Every primitive of the library is a Python function of its sizes.
A call checks the sizes against the kit, names the cell from them and returns a ``Cell``, which knows its name, ports, sizes and rings.
``Cell.netlist()`` renders its SPICE subcircuit from the primitive's one template under ``centroidcells/templates/``, and ``Cell.layout(gds, folder)`` writes its GDS through the primitive's one generator under ``centroidcells/layout/``, which drives Magic in batch.
Both read the same sizes and the same unit patterns, so the schematic and the layout come from one source.

A size left out takes the kit's default, which is the size the channel uses (the ``[cells.*]`` tables of ``centroidcells/kits/KIT.toml``).
A call at the kit's defaults keeps the name the library always had (``sample_switch``, ``mirror_simple_cc_p``, ``matched_pair``, ``grgc``, ``copier``), and its Magic Tcl is byte-identical to that of the fixed cells it replaced (``tests/test_primitives.py`` compares the digests of every Tcl file with ``tests/cases/tcl_before.toml``).
Any other size gets a name built from its parameters, so two sizes never share a name.
Sizes are in um, on the kit's 0.005 um grid, and device sizes on SG13G2 on the 0.01 um grid to which its device generators round them.

.. code-block:: python

   >>> from centroidcells import mirror
   >>> cell = mirror("sky130", "cascode", "cc", "n", w=6, l=4, ratio=2)
   >>> cell.name
   'mirror_cascode_cc_n_w6_l4_c1p5x1_u4_r1x2'
   >>> cell.ports
   ('in', 'out', 'vcas', 'vss')
   >>> cell.netlist().splitlines()[1]
   '.subckt mirror_cascode_cc_n_w6_l4_c1p5x1_u4_r1x2 in out vcas vss'
   >>> cell.layout("build/example/mirror.gds", "build/example/magic").name
   'mirror.gds'

The first argument is the kit, by name (``"sky130"`` or ``"sg13g2"``) or as a loaded ``Kit``.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - function
     - parameters
     - ports
     - rings
   * - ``switch``
     - kind (``nmos``, ``pmos``, ``tgate``), w, l, and pw, pl for the PMOS of a ``tgate``
     - a b on off, then vss (nmos), vdd (pmos) or vdd vss (tgate)
     - p+ on vss around the NMOS, n-tap in an n-well on vdd around the PMOS
   * - ``mirror``
     - family (``simple``, ``cascode``), style (``ic``, ``cc``), polarity (``n``, ``p``), w, l, cascode_w, cascode_l, units, ratio
     - in out, vcas (cascode only), then vss (n) or vdd (p)
     - p+ on vss (n) or n-tap on vdd (p)
   * - ``matched_pair``
     - polarity (``p``, ``n``), w, l, units, well (``tail``, ``rail``)
     - inp inn outp outn tail, and vdd or vss where the body is on the rail
     - n-tap on the tail or vdd (p), p+ on vss (n)
   * - ``guard_ring``
     - kind (``psub``, ``nwell``), width, height of the opening
     - vss (psub) or vdd (nwell)
     - the ring itself
   * - ``grgc``
     - any of the kit's grgc sizes as a keyword: t1, t2, bias_unit, gain_unit, the V_M devices, miller, vm_filter (each [w, l]), bias_pattern, gain_pattern, vm_generator
     - g1 x ibias vdd vss
     - p+ on vss
   * - ``copier``
     - storage_unit ([w, l]), storage_units, core (a ``grgc`` cell), sampler (an nmos ``switch`` cell)
     - x cp cpb ibias vdd vss
     - p+ on vss

A switch closes when ``on`` is high, and ``off`` is its complement.
The NMOS main device takes its gate from ``on`` and the PMOS main device from ``off``, and every half-size dummy takes the other clock.
The default NMOS switch is the copier's sample switch and keeps the copier's names for its ports (g1 x cp cpb vss, in the order a b on off vss).

.. code-block:: python

   >>> from centroidcells import switch
   >>> switch("sg13g2", "tgate").name
   'transmission_gate'
   >>> switch("sg13g2", "tgate").ports
   ('a', 'b', 'on', 'off', 'vdd', 'vss')
   >>> switch("sky130").ports
   ('g1', 'x', 'cp', 'cpb', 'vss')
   >>> switch("sky130", "pmos", w=2, l=0.5).name
   'switch_p_w2_l0p5'

.. code-block:: python

   >>> from centroidcells import matched_pair
   >>> cell = matched_pair("sg13g2", w=2, l=1, units=2)
   >>> cell.name, cell.rings
   ('matched_pair_p_w2_l1_u2_tail', (('nwell', 'tail'),))
   >>> matched_pair("sky130", "n", well="rail").ports
   ('inp', 'inn', 'outp', 'outn', 'tail', 'vss')

.. code-block:: python

   >>> from centroidcells import guard_ring
   >>> guard_ring("sky130", "psub", 10, 5).name
   'ring_psub_w10_h5'

.. code-block:: python

   >>> from centroidcells import copier, grgc
   >>> core = grgc("sg13g2", t2=[10, 0.5])
   >>> core.name
   'grgc_t2_10x0p5'
   >>> copier("sg13g2", storage_units=3, core=core).name
   'copier_storage_units_3_grgc_t2_10x0p5'

A composed cell instantiates its subcells by name, so ``Cell.tree()`` lists them with it, subcells first, and the build writes every one.

.. code-block:: python

   >>> [cell.name for cell in copier("sky130").tree()]
   ['matched_pair', 'grgc', 'sample_switch', 'copier']

Transmission gate
-----------------

The transmission gate places an NMOS switch in its p+ ring and a PMOS switch in its n-well ring, each drawn by the one-device switch generator with its two half-size dummies and read back from its own GDS.
Second-metal tracks leave both rings and meet on first-metal lines outside them, ``a`` and ``on`` on the west side and ``b`` and ``off`` on the east.
The default (``transmission_gate``) is the channel's reset switch, NMOS 1.5/0.15 um and PMOS 3/0.15 um on SKY130, NMOS 2/0.13 um and PMOS 4/0.13 um on SG13G2, which the reset of pd needs on SG13G2 (review row R5).

Its bench (``benches/tgate.sp.j2``) holds ``a`` 1 mV above ``b`` and steps ``b`` from 0 to vdd in 401 points with the gate closed, and prints the worst on-resistance (``tgate.ron_kohm``) and where it falls (``tgate.worst_v``).
The stretch row ``tgate_on_resistance`` bounds it at 30 kohm: the reset must restore pd (5 pF) to about 1 mV of a 0.5 V step within the 1 us reset phase, which is ln 500, or 6.2, time constants, so R is at most 32 kohm.
At 1.62 V the gate misses it at every cold corner of SKY130, where the PMOS needs 0.87 to 1.18 V of gate drive for 1 uA and the NMOS source sits about 0.8 V above its body, so both conduct weakly near mid-rail.
The channel's reset level on SKY130 (0.30 to 0.75 V) lies below that stretch, and the miss stands in ``signoff/pending``.

.. list-table:: Worst on-resistance over 0 to vdd in kohm, extracted, from ``signoff run signoff/KIT.toml`` (spec/values.csv)
   :header-rows: 1

   * - corner
     - SKY130
     - SG13G2
   * - tt
     - 24.9
     - 4.62
   * - tt_cold
     - 216
     - 8.99
   * - tt_hot
     - 9.07
     - 3.08
   * - ss_cold
     - 659
     - 49.3
   * - ss_hot
     - 16.8
     - 7.35
   * - ff_cold
     - 69.2
     - 3.15
   * - ff_hot
     - 5.24
     - 1.68
   * - sf_cold
     - 320
     - 8.48
   * - sf_hot
     - 10.6
     - 2.99
   * - fs_cold
     - 147
     - 9.57
   * - fs_hot
     - 7.91
     - 3.21

Names
-----

The switch, mirror and pair names list every size: ``switch_t_w2_l0p13_pw4_pl0p13``, ``mirror_simple_ic_n_w1p5_l4_u4_r1x4``, ``matched_pair_p_w10_l4_u8_rail``.
A decimal point is written ``p``.
A mirror's ratio is written input x output (``r1x2`` is 1:2, ``r2x3`` is 2:3), and a cascode mirror adds its cascode size after ``c``.
The names of grgc and copier list only the sizes that differ from the kit's, because they have many (``grgc_t2_10x0p5``), and a copier adds the name of a core or sampler that is not the default.
The transmission gate at the kit's default size is ``transmission_gate``.

Bounds
------

A size off its bound stops the call with one error that names the parameter and the bound.

.. list-table::
   :header-rows: 1

   * - parameter
     - SKY130
     - SG13G2
     - reason
   * - any w, l
     - W at least 0.42, L at least 0.15, on 0.005
     - W at least 0.15, L at least 0.13, on 0.01
     - the kit's lv devices and their generators' grid
   * - switch w, pw
     - at least 0.84
     - at least 0.76
     - the half-size dummy keeps to the device minimum, and on SG13G2 to 0.38 um, below which its gate pad comes within the 0.18 um first-metal spacing of the a and b bars; the width must also have a half on the grid
   * - mirror units
     - 1 to 16 a side
     - 1 to 16 a side
     - the placer's row
   * - mirror ratio
     - 1:8 to 8:1
     - 1:8 to 8:1
     - units times the ratio must be whole
   * - pair units
     - 2 to 16 a side
     - 2 to 16 a side
     - even, for the two rows
   * - guard_ring width, height
     - 2.2 to 500
     - 2.2 to 500
     - 1 um inside the ring's 0.6 um clearance on each side
   * - copier storage_unit, storage_units
     - MIM at least 2 by 2, 1 to 8 units
     - MIM at least 2 by 2, 1 to 8 units
     - the MIM device

.. code-block:: python

   >>> from centroidcells import mirror
   >>> mirror("sky130", w=0.3)
   Traceback (most recent call last):
   ...
   centroidcells.kits.SizeError: mirror: w 0.3 um is under the minimum 0.42 um of sky130_fd_pr__nfet_01v8
   >>> mirror("sky130", l=4.001)
   Traceback (most recent call last):
   ...
   centroidcells.kits.SizeError: mirror: l 4.001 um is off the 0.005 um grid of sky130
   >>> mirror("sky130", style="cc", units=3)
   Traceback (most recent call last):
   ...
   centroidcells.kits.ParameterError: mirror: units 3 at ratio 1:1 cannot be placed: 3 input units cannot be split evenly over the two rows of the common-centroid pattern
   >>> mirror("sky130", style="cc", units=2, ratio="2:3")
   Traceback (most recent call last):
   ...
   centroidcells.kits.ParameterError: mirror: units 2 at ratio 2:3 cannot be placed: 3 output units cannot be split evenly over the two rows of the common-centroid pattern
   >>> mirror("sky130", polarity="x")
   Traceback (most recent call last):
   ...
   centroidcells.kits.ParameterError: mirror: unknown polarity 'x', not one of n, p
   >>> mirror("nokit")
   Traceback (most recent call last):
   ...
   centroidcells.kits.KitError: unknown kit 'nokit': the kits are sky130, sg13g2

Patterns
--------

Units marked A are the input side (the mirror's diode, the pair's ``inp``), units marked B the output side, and D a dummy with drain, gate and source on the body net, which LVS drops.
Every row has a dummy at both ends.
An interdigitated mirror (``ic``) is one row.
At 1:1 it alternates ABAB, so the centroids of the two sides lie one unit pitch apart.
At any other ratio the row is a palindrome with the A units spread evenly, so both centroids lie at the centre of the row.
A common-centroid mirror (``cc``) and every pair are two rows, each holding half of each side, and each row is a palindrome with the A units at a different phase, so both centroids lie at the centre in both directions.
Where both halves are odd, no palindrome exists, and the upper row is the lower one reversed, which keeps the centroids at the centre.
The placer measures the centroids of every centred pattern and refuses one that is off the centre.

Rows are given from the top.
The offset is the distance from the centroid of A to that of B in unit pitches (columns, rows).

.. list-table::
   :header-rows: 1

   * - style
     - units, ratio
     - rows
     - offset
   * - ic
     - 4, 1:1 (default)
     - DABABABABD
     - (1, 0)
   * - ic
     - 1, 1:1
     - DABD
     - (1, 0)
   * - ic
     - 4, 1:2
     - DBABBABBABBABD
     - (0, 0)
   * - ic
     - 4, 1:4
     - DBBABBBBABBBBABBBBABBD
     - (0, 0)
   * - ic
     - 4, 2:3
     - DBABABBABABD
     - (0, 0)
   * - cc
     - 4, 1:1 (default, and the pair)
     - DABBAD over DBAABD
     - (0, 0)
   * - cc
     - 2, 1:1
     - DABD over DBAD
     - (0, 0)
   * - cc
     - 4, 1:2
     - DABBBBAD over DBBAABBD
     - (0, 0)
   * - cc
     - 4, 1:4
     - DBABBBBBBABD over DBBBABBABBBD
     - (0, 0)
   * - cc
     - 8, 1:1
     - DABABBABAD over DBABAABABD
     - (0, 0)

A cascode mirror repeats the mirror rows as its cascode rows above them, with a tap strip between.
The Monte Carlo models of both kits place no gradient, so the offsets show in no simulated figure (doc/mirrors.rst).

.. code-block:: python

   >>> from centroidcells import mirror
   >>> mirror("sky130", "simple", "cc", "n", ratio=2).params["rows"]
   ('DBBAABBD', 'DABBBBAD')

Building
--------

``centroidcells build --kit KIT`` builds the default cells and the benches.
``--cell PRIMITIVE --param KEY=VALUE ...`` builds one cell of any size instead, with each value read as TOML (``--param ratio=2``, ``--param style='"ic"'`` or ``--param style=ic``), and ``--list FILE`` builds every ``[[cell]]`` table of a TOML file as well.
A table names its primitive and its parameters, and a copier's core and sampler are tables of their own::

   [[cell]]
   primitive = "mirror"
   family = "simple"
   style = "cc"
   ratio = "1:2"

   [[cell]]
   primitive = "copier"
   storage_units = 1
   core = { t2 = [10.0, 0.5] }

Each cell is written to ``build/KIT/netlist/CELL.spice`` and ``build/KIT/gds/CELL.gds``, with every subcell.
Two cells of one name and different sizes stop the build.

The size grid
-------------

``grid/sky130.toml`` and ``grid/sg13g2.toml`` list the sizes that both signoff configurations hold beside the default cells: every switch kind at its minimum width and at a large size, every mirror family and polarity at the kit's minimum unit (with the fewest units its pattern takes) and at 10/8 um with eight units a side, the 1:2 and 1:4 mirrors in both patterns, the smallest pair, a large pair on vdd and an NMOS pair, and grgc and copier at one more size each.
That is 23 cells a kit, and with the transmission gate 24 more than before.
``make build-KIT`` builds them, and ``signoff run`` holds each to drc, lvs and pex.
All 36 cells of each kit pass drc, lvs and pex (``signoff run signoff/sky130.toml`` and ``signoff/sg13g2.toml`` on the change that added the grid), and ``make rings`` finds all 39 rings of each kit closed.
Under two cores each, those runs took 797 core-seconds (user plus sys) on SKY130 and 970 on SG13G2, against the 45 core-minutes a kit of the time budget.

A lone guard ring is not in the grid.
It holds no device, and signoff's lvs refuses a schematic without one ("the schematic holds no device", seen on a signoff run of a configuration that listed two lone rings).
Every other cell of the library carries one or two rings, which are signed off with it and checked for closure by ``make rings``.

LEF views
---------

The build writes the LEF abstract of every cell it draws to ``build/KIT/lef/CELL.lef``, right after its GDS (``centroidcells/lef.py``).
Magic reads the GDS back and writes it with ``lef write -pinonly`` as a macro of class BLOCK.
Each port becomes a PIN of exactly its labelled rectangle on its labelled metal, which is first metal for the primitives and second metal at the west edge for the channel, whose supplies are also labelled on its rings in first metal.
All other paint of the kit's LEF layers is OBS, including the rest of each port's net, local interconnect and the wells on SKY130, and gate poly and the MIM plates on SG13G2.
Labels that are not ports, such as the channel's ``xcopier_g1``, give no PIN.
The SIZE is Magic's box of the paint, which on SG13G2 is 0.1 um a side wider than the GDS where the p-well reaches past the ring.
The build stops on a cell whose LEF has no PIN, misses a port or has a PIN that is not one.

``make lef`` builds both kits and copies the LEF of every cell in the ``[library]`` list of ``signoff/KIT.toml`` to ``lef/KIT/``, where it is committed (``python -m centroidcells.lef --kit KIT`` copies one kit from an existing build).
Both configurations name these files as ``lef``, so signoff's lef check holds each to its layout, and as a ``[[rebuilt]]`` view, so a committed LEF that differs from the one just built fails.
``signoff run --only lef,rebuilt`` on copies of both configurations passed all 120 lef items and 40 rebuilt files on SKY130 and all 117 and 39 on SG13G2, and two builds in a row gave byte-equal files.

Pictures
--------

The pictures are drawn by ``make pictures`` from each cell flattened by Magic (``centroidcells/pictures.py``).

.. image:: pictures/sky130/sample_switch.svg
.. image:: pictures/sg13g2/transmission_gate.svg
.. image:: pictures/sky130/mirror_simple_cc_p.svg
.. image:: pictures/sky130/mirror_cascode_ic_n.svg
.. image:: pictures/sky130/mirror_simple_cc_n_w1p5_l4_u4_r1x2.svg
.. image:: pictures/sky130/mirror_simple_ic_n_w1p5_l4_u4_r1x4.svg
.. image:: pictures/sg13g2/matched_pair.svg
.. image:: pictures/sg13g2/grgc.svg
.. image:: pictures/sg13g2/copier.svg
