xschem
======

Every cell that a signoff configuration lists (``[library] cells`` of ``signoff/KIT.toml``) has an xschem symbol, and each kit has one testbench of the channel that xschem netlists in batch into a deck for ngspice.
The symbols and the testbench are generated from the library by ``python -m centroidcells.symbols`` (``make symbols``), which rewrites ``xschem/sky130/`` and ``xschem/sg13g2/`` and removes any symbol of a cell that is no longer listed.
Each file says in its first lines that it is generated and by what, and none is edited by hand.
``xschem/xschemrc`` is the rc file of the batch runs and is written by hand.

Symbols
-------

A symbol is ``xschem/KIT/CELL.sym`` of type ``subcircuit``.
Its format string writes one X line with the nets of the cell's ports in the order of ``Cell.ports``, which is the order of the cell's ``.subckt`` line, and the cell's name as the subcircuit (``@name @@vdd @@vss ... channel``).
Its ``spice_sym_def`` is a comment that names the netlist the subcircuit comes from (``build/KIT/netlist/CELL.spice``), so xschem writes no empty ``.subckt`` of its own and the netlist must be included by the schematic.

Pins are placed by port name.
Each side keeps the order of the SPICE port list, top to bottom or left to right, on a pitch of 20 with stubs of 20.
A port name that the rule does not list stops the generator.

.. list-table:: Pin placement
   :header-rows: 1

   * - side
     - ports
     - xschem direction
   * - top
     - vdd
     - inout
   * - bottom
     - vss
     - inout
   * - right
     - out, outp, outn
     - out
   * - right
     - b (the far side of a switch), x (the current port of the grgc, the copier and the sample switch)
     - inout
   * - left
     - a, g1, pd, tail
     - inout
   * - left
     - in, inp, inn, vcas, ibias, iset, on, off, cp, cpb, rst, rstb, rd, rdb
     - in

The body is wide enough for the longest left label beside the longest right one, and tall enough for the longer of the two sides.

Testbench
---------

``xschem/KIT/channel_tb.sch`` places the channel's symbol with one read of the channel's phases (doc/channel.rst) at the tt corner of ``signoff/KIT.limits.toml`` (1.62 V on SKY130, 1.08 V on SG13G2, 27 C).
Its values are taken from the ``[benches.channel]`` table of the kit data, and its photocurrent and measurement are those of the gain bench.

.. list-table:: Sources of the testbench
   :header-rows: 1

   * - source
     - net
     - value
   * - Vdd
     - vdd
     - the tt supply
   * - Vrst, Vrstb
     - rst, rstb
     - pulse, rst falls (rstb rises) at 1 us in 2 ns
   * - Vcp, Vcpb
     - cp, cpb
     - pulse, cp falls (cpb rises) at 2 us in 2 ns
   * - Vrd, Vrdb
     - rd, rdb
     - pulse, rd rises (rdb falls) at 2.005 us in 2 ns
   * - Iiset, Iibias
     - iset, ibias
     - 10 uA and 1 uA, sunk
   * - Cpd
     - pd
     - 5 pF, the photodiode
   * - Iph
     - pd
     - 25 nA drawn from pd from 2.1 to 12.1 us (2 ns edges), a drop of 50 mV on 5 pF alone
   * - Vread
     - out to mid
     - 0 V, whose current is the read current
   * - Vmid
     - mid
     - vdd/2

Three code blocks complete the deck.
``models`` holds the kit's tt model line as the kit data gives it (``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`` on SKY130, ``.lib cornerMOSlv.lib mos_tt`` and ``.lib cornerCAP.lib cap_typ`` on SG13G2), and ngspice expands ``$PDK_ROOT`` when it reads the deck.
``cells`` includes the netlist of every cell of the channel's tree from ``$::centroidcells_build/KIT/netlist``, which xschem fills in when it netlists.
The rc file sets ``centroidcells_build`` to the repository's ``build`` folder, or to ``CENTROIDCELLS_BUILD`` where that is set.
``bench`` sets the temperature and runs the gain bench's transient of 14 us, and prints ``read_ua`` (the current in Vread at 14 us, positive out of the channel), ``drop_mv`` (the drop of pd from 2.05 to 14 us) and ``gain_us`` (the change of the read current over that time divided by the drop).
It integrates by Gear's method.
With ``out`` held by an ideal source and the gain bench's largest step of 0.1 us, the trapezoidal rule makes the current in Vread swing by about 1 uA from step to step after ``rd`` closes (a run with 1 ns steps shows a smooth settle from -89 nA), and Gear's method does not.

The testbench is netlisted and run as follows, after ``make build-defaults-KIT`` has written the netlists:

.. code-block:: sh

   xschem -n -s -q -x --rcfile xschem/xschemrc -o OUT xschem/sky130/channel_tb.sch
   cd OUT && ngspice -b channel_tb.spice

On SG13G2 the kit's ``.spiceinit`` (``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit``) must be copied into OUT and ``PDK=ihp-sg13g2`` set, because it loads the OSDI models and finds the model libraries.
``-x`` keeps xschem off the display.
The rc file sets the symbol path from its own folder (``xschem/`` and xschem's own ``devices`` library), so no ``~/.xschem/xschemrc`` is read.
xschem still writes its recent files under ``$HOME/.xschem``, and it crashes when ``HOME`` is unset.

xschem exits with 0 when a symbol is missing, empty or unreadable.
It marks a missing symbol in the deck with ``IS MISSING`` and leaves out an instance of an empty one without a message, so ``centroidcells.symbols.netlist_testbench`` fails on either and on any instance of the schematic that has no line in the deck.

Check
-----

``tests/test_xschem.py`` regenerates both kits' folders into a temporary folder and fails on any file that differs from the committed one, or that is missing or left over.
It writes the netlists of the channel's tree into a temporary build, since ``make test`` runs pytest before any build, netlists the testbench in batch with a HOME of its own and runs the deck in ngspice.
The test fails when xschem is not on the path, and when the channel's symbol is missing, empty or garbled.

The figures are compared with a second simulation, the gain bench (``build/KIT/benches/gain.sp``) at tt, run in ngspice 45 for this page on the schematic netlists of the build of this change, with the models and supply that ``crossings.header`` gives the tt corner.
The reference is its ``gain_us``, its ``drop_mv`` and its ``after`` measure (the output current at 14 us through the read filter).
The test holds the gain within 2 % and the read current and the drop within 1 %.

.. list-table:: Testbench against the gain bench at tt, schematic netlists
   :header-rows: 1

   * - figure
     - SKY130, testbench
     - SKY130, gain bench
     - SG13G2, testbench
     - SG13G2, gain bench
   * - gain_us
     - 104.66
     - 105.14
     - 126.76
     - 125.79
   * - read_ua
     - 4.5207
     - 4.5167
     - 6.0619
     - 6.0512
   * - drop_mv
     - 43.217
     - 43.214
     - 48.619
     - 48.617

The read currents differ by 0.09 % and 0.2 %, because the gain bench holds ``out`` through the 10 kohm of its read filter, 45 mV (SKY130) and 61 mV (SG13G2) below vdd/2.
The gains differ by -0.5 % and +0.8 %, because the gain bench subtracts the current at 2.05 us after its 1 MHz filter, 45 ns after ``rd`` closes (-0.027 and -0.064 uA), where the testbench takes it unfiltered (-0.002 and -0.101 uA).
Both drops are under the 50 mV of 25 nA for 10 us on 5 pF, by the share of the other capacitance on ``pd``.
The test takes about 11 s for both kits, 5 s of it the SKY130 transient.
