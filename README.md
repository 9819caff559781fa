# centroidcells

centroidcells is a Python library of analog layout primitives for the SKY130 and IHP SG13G2 process kits. Every primitive is a Python function of its sizes that returns a cell, which renders its netlist from its one Jinja2 template and writes its layout through its one generator of Magic Tcl, so the schematic and the layout come from one source (doc/primitives.rst). The library is proved by one photodiode readout channel with a current-mode transintegrator and current-mode double sampling, laid out whole on both kits.

The primitives are `switch`, an NMOS, PMOS or transmission-gate switch with a half-size dummy on each side of each device (doc/sample_switch.rst for the copier's), `mirror`, simple and cascode current mirrors of ratios 1:8 to 8:1, interdigitated and common-centroid, in NMOS and PMOS (doc/mirrors.rst), `matched_pair` (doc/matched_pair.rst), `guard_ring`, the generalized regulated cascode `grgc` with its two-stage gain stage and V_M generator (doc/grgc.rst), and the switched-current `copier` with its 2 pF storage capacitor and its memory, compliance and settling benches (doc/copier.rst). Called without sizes they give the kit's default cells, at the channel's sizes and under their fixed names. Both signoff configurations also hold a size grid of 23 more cells a kit (`grid/KIT.toml`). The channel (doc/channel.rst) is built from these calls, with its memory, compliance, supply, gain, settle and noise benches on the locked rows. Its layout places the parts' own layouts by reference and draws only the floorplan, the rings and the wires between their pins, and signoff judges every row on the extracted channel. `python -m centroidcells.coupling NETLIST` prints the wiring capacitance from each clock to `g1` and `pd` of an extracted channel. The noise bench is `python -m centroidcells.noise --kit KIT`, which signoff runs at each corner: `.noise` spectra by device size three trnoise sources of a transient of double-sampled reads, and `--check` runs its two self-checks at tt (`--breakdown FOLDER` and `--growth FOLDER` print the tables of doc/channel.rst outside signoff). The copier's own benches are named `copier_memory`, `copier_compliance` and `copier_settle`. Cells, faults and figures that are not built or not met yet are listed in `signoff/pending`.

## Commands

```
make        # build every layout and netlist of both kits from source and run signoff on both
make test   # the tests, the headroom comparison, the ring check and signoff on both kits, as CI runs them
```

`make` writes `build/KIT/gds/CELL.gds` and `build/KIT/netlist/CELL.spice` of the default cells and the size grid for `sky130` and `sg13g2`, then runs `signoff run signoff/sky130.toml` and `signoff run signoff/sg13g2.toml`. Both commands first make `.venv` with the package and its test extra (`pip install -e ".[test]"`) unless the Python on the path already has them, so a fresh clone needs no other step. `make headroom` fits the square-law parameters of both kits, compares the equations of Appendix D with ngspice sweeps and rewrites `doc/headroom.rst`; every configuration that misses must have its row in `signoff/pending`. `python -m centroidcells.leakage` characterises the hold leakage into the storage net on SG13G2 (doc/leakage.rst), and `python -m centroidcells.copyrange --kit KIT` rewrites the generated copy range of `x` in `centroidcells/kits/KIT_copy_range.toml`, which the kit loader reads. `python -m centroidcells.pdleak --kit KIT` characterises the leakage into `pd` by term, and with `--sizing` the candidate sizes of Mrep and Mg (doc/channel.rst). `make build-defaults-KIT` builds the default cells, the channel and the benches without the grid, which is what the planted faults rebuild over a copy of the whole build. `make crossings` runs, outside CI, each channel bench's shortest case at slow and cold and at fast and hot at the low stretch supply, with V_M moved by 35 % either way, with the passives of the other corner, two reads in a row under photocurrent and a stored current stepped from 10 to 1 uA (`python -m centroidcells.crossings --kit KIT`, doc/channel.rst). `make crossings-extracted` runs the same cases on the channel that the last signoff run extracted (`build/signoff/KIT/netlists/channel.spice`, or the netlist that `EXTRACTED` names). `make rings` checks on the built GDS that every guard ring of a cell is one closed loop, a substrate ring around the devices outside the n-wells and an n-tap ring around the devices in its well. `centroidcells build --kit KIT --cell PRIMITIVE --param KEY=VALUE ...` builds one cell of any size, and `--list FILE` every `[[cell]]` of a TOML file.
`python -m centroidcells.model --kit KIT` fits the cards of the channel's Verilog-A model (`veriloga/channel.va`, compiled by `make build-KIT` into `build/veriloga/channel.osdi`) from the last signoff run and rewrites `veriloga/channel_KIT.params.spice`, and the bench `model` compares the model with the extracted channel (doc/channel.rst, Behavioural model).

`make pictures` builds both kits and draws every default cell and a few of the grid as `doc/pictures/KIT/CELL.svg` for the reference pages (`python -m centroidcells.pictures --kit KIT --cell CELL` draws one). Magic reads the cell's GDS, flattens it and saves it as a .mag, and its rectangles are drawn by layer in the colours of the kit's KLayout layer properties. The layers, their Magic types, colours and stacking order are the `[picture]` table of the kit data. Rectangles that touch or overlap on one layer are merged, and the size in the title is that of the drawn layers, so implants and the p-well are not counted. The pictures are generated files and are not edited by hand. A missing GDS, a failed Magic run or a layout without paint on the drawn layers gives no picture and a non-zero exit.

The datasheets of the channel (doc/datasheet/channel_sky130.rst and doc/datasheet/channel_sg13g2.rst) and of each family of primitives (doc/datasheet/KIT/) are generated from the last signoff run of each kit by `make datasheet` (`centroidcells datasheet --kit KIT`), outside CI. `make mc-full`, also outside CI, runs 500 mismatch samples of the memory, compliance and gain benches at tt on both kits (`signoff sim signoff/KIT.toml BENCH --corner tt --samples 500`) and writes the two yields and the gain sigma to doc/datasheet/mc_full_KIT.csv (`python -m centroidcells.mcfull --kit KIT`), which the datasheets show. `make attempts`, outside CI as well, builds the candidate sizes of `attempts/mirror.toml` beside the eight default mirrors under `build/attempts`, renders them into one mirror bench with a configuration of their rows (`python -m centroidcells.attempts --kit KIT`) and runs it with `signoff sim` on both kits, which repeats the attempts on the open mirror rows of doc/mirrors.rst.

`make symbols` rewrites the xschem symbols of every cell that `signoff/KIT.toml` lists and the channel's testbench `xschem/KIT/channel_tb.sch` of each kit (`python -m centroidcells.symbols`), which `xschem -n -s -q -x --rcfile xschem/xschemrc` netlists in batch into a deck for ngspice (doc/xschem.rst).

The build also writes the LEF abstract of every cell it draws, `build/KIT/lef/CELL.lef`, with Magic's `lef write -pinonly` from the cell's GDS: each port is a PIN on the metal where it is labelled, and all other metal is OBS (doc/primitives.rst). `make lef` rebuilds both kits and rewrites the committed copies under `lef/KIT/` of every cell that `signoff/KIT.toml` lists. Their first lines say that they are generated, and they are never edited by hand. Signoff's lef check holds each to its layout, and its rebuilt check fails when a committed LEF differs from the one just built, so `make lef` must be run and its files committed after every change of a layout.

## Tools

The project needs Magic 8.3, netgen, KLayout, ngspice 45 and both kits under `PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`. The last line that `signoff run` prints is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is a row of `signoff/pending`, each with its reason, and no release is cut while that list holds a row. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI.

The locked specification (`signoff/sky130.limits.toml`, `signoff/sg13g2.limits.toml`) is copied from the shared lock by `make lock` and is never edited here.

## Layout

| path | content |
|---|---|
| centroidcells/kits/ | kit data: device names, Magic rcfile, model files, layers, rules, picture colours and the default sizes of every primitive |
| centroidcells/templates/ | one Jinja2 netlist template a primitive, and the SVG template of the layout pictures |
| centroidcells/cells/ | the primitives' functions and the channel's, with their bounds, names, patterns and nets, read by both the netlist templates and the generators |
| centroidcells/library.py | the default cells, cell lists in TOML and the command line's parameters |
| grid/ | the size grid of each kit |
| centroidcells/layout/ | one generator a primitive, the shared array placer, the Magic Tcl writer and the guard rings |
| centroidcells/checks/ | the guard ring closure check |
| centroidcells/headroom.py, devices.py, compare.py | the equations of Appendix D, square-law fits of the kits' devices, and their comparison with simulation |
| centroidcells/leakage.py, copyrange.py | the hold leakage of the storage net and the copy range of x |
| centroidcells/pdleak.py | the leakage into the channel's integration node pd and the sizing of Mrep and Mg |
| centroidcells/noise.py | the channel's noise bench: `.noise` spectra by device, trnoise sources, the reads and their bound, and the self-checks |
| centroidcells/crossings.py | the crossing runs of the channel |
| attempts/, centroidcells/attempts.py | the candidate sizes tried on the open mirror rows, and their build, bench and configuration |
| centroidcells/coupling.py | the wiring capacitance from the clocks to g1 and pd in an extracted channel |
| centroidcells/model.py, veriloga/ | the channel's Verilog-A model, the fit of its cards from a signoff run and its comparison bench |
| centroidcells/pictures.py | the SVG layout pictures of the reference pages, drawn from Magic's flattened cells |
| centroidcells/symbols.py | the xschem symbols of the signoff cells and the channel's testbench, and the batch netlisting of the testbench |
| centroidcells/lef.py | the LEF abstract of a built cell, written by Magic and checked against its ports, and the copy of the listed ones |
| characterisation/ | the decks of the fits, the five cascode configurations, the leakage of g1 and pd, the copy range and the sizing of Mrep and Mg |
| signoff/ | signoff configurations, locked limits and the pending list |
| xschem/ | the generated xschem symbols of every signoff cell and the channel's testbench of each kit (xschem/KIT/), and the rc file of the batch netlisting |
| lef/ | the generated LEF of every listed cell of each kit (lef/KIT/CELL.lef) |
| doc/ | reference pages, the design review table and the generated layout pictures (doc/pictures/KIT/) |
| tests/ | pytest, with tests/cases/ (own inputs), tests/fixtures/ (taken from elsewhere) and tests/faults/ (planted faults) |
