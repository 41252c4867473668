# VTT

VTT is a dense standard-cell library for the IHP SG13G2 kit, on a 3.36 um template at 1.2 V. Its central cells are failsafe tri-state drivers for buses that cross switchable power domains: with their own VDD off and held at 0 V, and another domain holding the bus at 1.2 V, they must draw nanoamperes from the bus, where the kit's `sg13g2_ebufn_2` draws about 29 mA into its dead rail (tt, 25 C, as measured for "VTT cell library architecture"). The driver follows the floating N-well buffer of "A Low Noise and Reliable CMOS I/O Buffer for Mixed Low Voltage Applications" (section 3), re-sized for `sg13_lv_nmos` and `sg13_lv_pmos`.

Every cell is drawn by our own generators. Magic draws single transistors with the kit's device generators, `klayout.db` places them on the template in `tech/template.yaml` and wires them, and the LEF abstract is written from the resulting GDS. Cells with series stacks and shared diffusion, such as our conventional tri-state driver `vtt_ebufn_2`, are drawn as diffusion strips by `vtt.layout` itself, as the "Row template" document explains under "Shared diffusion". The failsafe driver `vtt_ebufnft_2` is a double-height cell whose PMOS stand on a floating NWell island, drawn on the island frame of `vtt.frame` and described in the "vtt_ebufnft_2" document, and sized in the "Sizing of the failsafe drivers" document, which also sizes `vtt_ebufnft_4`, the same circuit at four times drive, whose layout the "vtt_ebufnft_4" document describes. A small block of failsafe drivers and a mux tree is placed and routed with OpenROAD, as the document "The routed block" describes. `signoff/pending` lists every part that is not built yet.

## Setting up and running

On a fresh machine of the project's kind, with the kit under `$PDK_ROOT`, two commands build and check everything:

```
make cells     # every cell's GDS, LEF and extracted netlist, in parallel
make test      # installs what is missing, unit tests, cells, the tie cells' power-up, driver arrays, Liberty, the three-state checks, Verilog, the kit comparison, the datasheets, the block, then signoff run
```

`make cells CELLS='inv_1 tap_1'` builds only the named cells, each in its own run folder under `build/cells/`. Generators write only under `build/`. Before extraction, `python -m vtt.bands` fails any cell that draws Via1 or Metal2 inside the band over a rail, where a block's power grid lands its via stacks ("Row template", Rail bands).

Liberty comes from our own ngspice runs on the extracted netlists, and the Verilog models take their delays from the typical Liberty, as the "Characterisation" document explains:

```
make liberty CORNER=slow   # build/liberty/vtt_slow.lib; with no CORNER, typ and slow
make verilog               # build/verilog/vtt_NAME.v
make views                 # copies LEF, Liberty, Verilog and the datasheets into lef/, liberty/, verilog/ and doc/datasheets/
```

`python -m vtt.compare` puts a cell beside the kit's nearest cell, with area, delay and output slew at three table points, the internal energy of a rise and a fall at the same points, and leakage, each as a ratio ours over kit. The "Comparison with the kit" document explains how it reads both libraries and holds the tables for every drawn cell that has a kit match:

```
python -m vtt.compare ebufn_2 --ref sg13g2_ebufn_2 --corner typ,slow
make compare               # every drawn cell with a kit match, typ and slow
```

Every cell has a one-page datasheet in `doc/datasheets/`, and [the index of the datasheets](doc/datasheets/README.md) puts each cell's area, delay and leakage beside the kit's. A page gives the function and truth table, the pins, the size, and at typ and slow the delay and slew of each arc, the leakage and the internal energy, each beside the kit's nearest cell as `vtt.compare` reads it. The three-state drivers add their failsafe and tolerant bench figures, and the failsafe drivers their operating conditions. The figure beside each page shows the layout at one scale for every cell, delay against load and, for the drivers, the current into an unpowered VDD against the bus level beside the kit's `sg13g2_ebufn_2`. The pages read the committed `lef/` and `liberty/`, so after a change to either we run `make views` before `make datasheets` and again after it:

```
make datasheets                      # build/datasheets/vtt_NAME.md and .png for every cell, and the index
make datasheets CELLS='inv_1 ebufn_2'  # the named pages and the index
```

Sign-off fails when a committed view differs from a fresh build. The three-state drivers `vtt_ebufn_2`, `vtt_ebufnft_2` and `vtt_ebufnft_4` have their enable and disable arcs in the Liberty and a `bufif0` in their Verilog models, and the "Characterisation" document says what a disable delay means for them. As in the kit, the tables of Z are indexed by the whole load, the load outside the cell plus Z's own capacitance, which a timer counts in the net. Sign-off's `arcs` check loads Z with that index on top of the extracted Z, so its items for the three drivers stand in `signoff/pending` as `tool:` rows, and `make tristate` checks the tables in their place:

```
python -m vtt.tristate     # one point of every Z delay and slew table against a direct ngspice run
python -m vtt.timer        # each driver in OpenSTA from port to port with no load, 50 and 64.8 fF, against ngspice
```

A bench runs on a cell's extracted netlist and prints a table of its figures and of each device's gate voltages, then each figure as `name = value`:

```
python -m vtt.sim tap_1 --bench rails --corner slow
python -m vtt.sim ebufn_2 --bench failsafe --vdd 0 --bus 1.2
python -m vtt.sim ebufnft_2 --bench failsafe --vdd 0 --bus 1.2
python -m vtt.sim ebufnft_2 --bench failsafe --vdd 0 --bus 1.32 --schematic
python -m vtt.sim ebufnft_2 --bench failsafe --vdd 0 --bus 1.40
python -m vtt.sim ebufnft_2 --bench tolerant --vdd 1.2 --bus 1.44
python -m vtt.sim ebufnft_4 --bench failsafe --vdd 0 --bus 1.2
```

| Bench | Conditions | Figures |
|---|---|---|
| rails | rails at the corner's VDD, for cells with no signal pins | leak_pa |
| failsafe | VDD at 0 V (or `--vdd`), A and TE_B low, the bus on Z at 1.2 V (or `--bus`), then toggled with 100 ps edges. A last phase holds the bus, raises TE_B to 1.2 V from its own source and ramps VDD from 0 V to the corner's value in 100 ns and in 10 us, each ramp its own transient with 2 us after it | ivdd_na, ibus_na, powerup_ibus_ua (the largest bus current through the ramps), vstress_dc_v and vstress_peak_v over every run, and well_margin_mv for a cell with a WELL net |
| tolerant | VDD at the corner's value, TE_B high, the bus at 1.44 V, toggled, then released onto 600 fF before the driver is enabled and A toggles. The release, enable and toggles run once more from the settled state, and a power-up with TE_B low and A following VDD runs with ramps of 100 ns and 10 us | the same figures, and well_dip_mv for a cell with a WELL net |

The failsafe bench with `--bus 1.32` is the unpowered case, the highest DC bus level allowed with VDD off, and with `--bus 1.40` the overshoot case, the highest transient level. Its table also shows the bus current and, for a cell with a WELL net, the well dip over each power-up, as information. Magic's extraction leaves out the junction between a floating NWell island and the substrate, so for a cell with a WELL net every bench adds it as the kit's `ddnwpsub` diode. On the extracted netlist, and so under sign-off, the diode takes the area and perimeter of the island as drawn, which is the one NWell polygon in the cell's GDS that touches neither side edge of its prBoundary. A missing GDS, a missing prBoundary, or no such polygon or more than one stops the bench. With `--schematic` the diode is sized from the `*.ISLAND WELL w=... l=...` line of the schematic, and the bench's table names the island it used, stated or drawn, with its area and perimeter. The well dip is the largest max(VDD, Z) minus V(WELL) over the driven run from the enable on and over each power-up.

The failsafe drivers hold these operating conditions, which their benches judge.

| Condition | Bus, DC | Bus, transient |
|---|---|---|
| VDD at 1.2 V | 0 to 1.44 V | 0 to 1.44 V |
| VDD off, held at 0 V | 0 to 1.32 V | 0 to 1.40 V |

A VDD that is switched off must be held at 0 V. Bus edges charge a floating rail through the driver, and once it has risen, a driver whose TE_B is low pulls on the bus.

TE_B must be held high through every ramp of our VDD while another domain can drive the bus. With TE_B at 0 V the driver is enabled as soon as VDD rises and pulls the held bus down, which the sizing study shows.

`--corner` picks a corner from the locked limits, and `--schematic` simulates the CDL in place of the extracted netlist. For studies, `--temp` and `--process` change the corner's temperature or process, as in `--corner typ --process ff --temp 125`. Sign-off sets its own corner and refuses them. `--kit` runs a bench on one of the kit's standard cells, read from the kit's CDL where it lies under `$PDK_ROOT`, so that `python -m vtt.sim sg13g2_ebufn_2 --kit --bench failsafe` puts the kit's leak beside ours. A netlist older than its GDS or schematic is extracted again, and a GDS older than its layout source is refused.

The tie cells have a power-up bench of their own, which ramps VDD with the inner node held at each rail and judges the output's level, as the "vtt_tiehi and vtt_tielo" document explains. `make ties` runs it on both extracted netlists at typ and slow:

```
python -m vtt.tie tiehi --corner typ,slow --schematic
```

## The routed block

`make block` synthesises `block/bus.v`, two `vtt_ebufnft_2` and two `vtt_ebufnft_4` on one bus behind trees of `vtt_mux2i_1` and a `vtt_ebufn_2` on a local bus behind a `vtt_mux2_1`, with our own Yosys script, and places and routes it with OpenROAD-flow-scripts on a platform that it assembles under `build/block/platform` from the kit's platform in `$FLOW_HOME` and our views in `build/`. It needs `make cells` and `make liberty` first and stops with a list of the missing views otherwise. The result is `build/block/6_final.odb` and `.gds`, which sign-off's `routed` check runs through the kit's DRC deck and LVS.

```
make block                 # prints each flow step's time, the cells used and the driver arrangements
python -m vtt.synth        # the netlist alone, checked to hold only library cells
python -m vtt.placement    # the arrangements of drivers and row cells, and each driver's grid stacks, in build/block/6_final.def
```

The drivers are placed by a script so that each drive is stacked on the other in adjacent double-height rows and a row cell stands between two islands. The power grid joins the rails to TopMetal1 stripes as the kit's platform does, with a VDD and a VSS stripe over every driver. The flow buffers the inputs with `vtt_buf_2` and gives every constant load its own `vtt_tiehi` or `vtt_tielo`. It has no clock to build, and the document says which of its steps are replaced or skipped and why.

## Sign-off

The library is judged by `signoff`, a tool installed on the machine and not part of this repository. `make test` ends with `signoff run signoff/vtt.toml`, whose last line is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints before the run.

Sign-off lays a double-height cell beside the others only upright or flipped in x, so `make abutment` runs `tools/abutment_arrays.py`, which puts both failsafe drivers into the arrays that sign-off does not build and runs them through the kit's DRC deck. The "Row template" document lists the arrays, and the `tool:` row in `signoff/pending` says why the check is ours.

The specification's limits and corners are in `signoff/vtt.limits.toml`, a locked copy that the project does not edit.

## Layout of the repository

| Path | Contents |
|---|---|
| `tech/template.yaml` | the row template that every generator reads |
| `cells/` | the cell list `library.yaml`, and per cell a CDL schematic and a layout source |
| `vtt/` | generators (`magic`, `layout`, `frame`, `lef`, `build`), the shared layout steps of the failsafe drivers `wiring` and of both muxes `mux`, the benches `sim` with their stimuli `stimulus` and the tie cells' power-up bench `tie`, the SPICE and CDL reader `spice`, the ngspice runner `ngspice`, the drawn island reader `island`, the characteriser `char` with its function arcs `arcs`, ngspice decks `decks` and readings `measure`, the checks of the three-state tables `tristate` and `timer`, the rail bands `bands`, the model writer `verilog`, the kit comparison `compare` with its pairing of outputs `pairing`, the datasheets `datasheet` with what they read `datasheet_reading`, the drivers' bench runs `datasheet_benches`, their numbers and tables `datasheet_text` and their figures `datasheet_figures`, and the block's flow `block` with its synthesis check `synth` and placement check `placement` |
| `lef/`, `liberty/`, `verilog/` | committed LEF, Liberty and Verilog views, made by `make views` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `block/` | the block's RTL, Yosys script and techmap, flow configuration, hooks and platform sources |
| `tests/` | unit tests, with our own inputs in `tests/cases/` and the fault patches in `tests/faults/` |
| `doc/` | the template, the design review table, notes on the cells, the layouts of `vtt_ebufnft_2` and `vtt_ebufnft_4`, their sizing study, the comparison with the kit, the routed block, and the datasheets in `datasheets/` |
| `tools/` | the install and stage scripts of `make test`, `abutment_arrays.py` for the driver's arrays (`make abutment`), and `ebufnft_study.py` with `study_runs.py`, `study_tables.py` and `study_plots.py`, which run the failsafe drivers' sizing study and write its tables and plots (`make study`) |
