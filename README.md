# kindred-cells

kindred-cells is a library of matched layout primitives for the SKY130 1.8 V devices, written in Magic Tcl, and the analog blocks built from them. Each cell is a Tcl dict under `cells/` beside a hand-written SPICE schematic. The package `kindred` (in `lib/kindred/`) validates the dict and draws the cell in Magic: transistor rows on one shared diffusion with end dummies, contact cuts in proportion to the fingers a region feeds, and closed guard rings. The first block planned is the Gilbert-cell phase detector of a transmission-line-referenced oscillator, whose zero-output phase sets the oscillator's frequency.

The block `gilbert_pd` is sized and benched on its schematic (`blocks/gilbert_pd/`); its layout comes next. `doc/gilbert_pd.rst` describes the design, its sizing and its schematic results.

The cells drawn so far are the two guard-ring test cells, five differential pairs (interdigitated, one finger a unit, a pfet pair in two rows, and two at the size edges: the smallest nfet_01v8_lvt finger and a long 10 um by 4 um one), a 1:2 current mirror, a cascoded pfet mirror, the cross-quad that the Gilbert cell's upper pairs will use, and an array of two matched res_xhigh_po resistors. `doc/library.rst` explains how a dict becomes a layout and lists every test cell with its sign-off figures, and `doc/design_review.rst` tracks the findings of the plan's review.

## Tools

| Tool | Use |
|---|---|
| Magic 8.3 with the sky130A kit under `$PDK_ROOT` | drawing, GDS |
| ngspice | the benches and their method tests |
| netgen, KLayout | run by `signoff` for LVS and DRC |
| `signoff` | the project's sign-off: DRC on the kit's Magic and KLayout decks, LVS, extraction, the specification rows on the extracted netlists, and the lock on the specification |
| tclsh 8.6 with tcltest, GNU make | the build and the own tests |

`signoff run signoff/primitives.toml` judges every primitive test cell, and `signoff run signoff/gilbert_pd.toml` the detector block. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `SIGNOFF FAIL` that something else failed. What is not met or not built yet is listed in `signoff/pending`, one row an item with its reason. `make` and CI accept `SIGNOFF OPEN` as well as `SIGNOFF PASS`, and CI prints the pending list. Every primitive test cell now passes, and `signoff run signoff/primitives.toml` ends with `SIGNOFF PASS`. The block has no layout yet, so `signoff run signoff/gilbert_pd.toml` ends with `SIGNOFF OPEN`: its rows run on the schematic, and those that need the layout or a bench not yet written are pending. The pending list also holds the block's faults, the studies and the views.

`make check-layout` runs the matched-group layout check (`check/matched.tcl`, in Magic) on every cell that declares matched groups: whether each group's own guard ring is closed, whether every shape inside it, and every shape of the group's own nets outside it, lands on a shape of its own net under the group's mirror or rotation, whether each device's gate-area centroid sits on the group's centre, and whether every row ends in its dummies. It is not part of the build, and `make test` runs it after the sign-off. The faults `dropped_dummy` and `removed_ring` in `signoff/primitives.toml` run it on a patched copy.

## Commands

On a fresh machine with the tools above:

```
make          # draw every cell into build/ and sign off
make test     # the own tests, the same build and sign-off, then the layout check
```

`make devices` regenerates the two inputs of the block's sizing: `blocks/gilbert_pd/devices.tcl`, the device table from single kit devices (`make device-table` alone takes under a minute), and `blocks/gilbert_pd/quad_wiring.tcl`, the cross-quad wiring fit (gate and source wiring, gate delay at 500 MHz). `make sizing` runs `blocks/gilbert_pd/sizing.tcl` on them and regenerates `blocks/gilbert_pd/sizes.tcl` and `blocks/gilbert_pd/operating_point.spice`.

The own tests run from `tests/all.tcl`, which ends with `tcltest: N passed, M failed`. A test that fails or is skipped (by a constraint or a `-match` filter) fails the run, unless `signoff/pending` lists it as `kindred:miss:NAME`, and a listed test that passes fails the run until its row is removed. `make test` prints the sign-off's verdict line and ends with the layout check's last line. `.ci/run` installs what is missing, runs `make test` with an empty HOME and prints the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `lib/kindred/` | the Tcl package: parameters, rules, row drawer, rings, primitives |
| `cells/` | one dict and one schematic a cell |
| `tools/build.tcl` | batch entry that turns a dict into `build/mag/NAME.mag` and `build/gds/NAME.gds` |
| `tools/devices.tcl` | `make device-table`: runs the device table's decks at tt, ss and ff and fits the table |
| `tools/quad_fit.tcl`, `tools/wiring.tcl` | `make devices`: draws and extracts cross-quads over the lengths, finger widths and finger counts the sizing may choose, and fits their wiring capacitance and gate delay |
| `blocks/gilbert_pd/` | the detector: device table and its deck, wiring fit, sizing script, generated sizes and operating point, schematic |
| `check/` | the matched-group layout check, run by `make check-layout` |
| `benches/primitives/` | ngspice decks that `signoff` runs on the extracted cells |
| `benches/gilbert_pd/` | the detector's benches (`phase`, `cin`) and the zero search they share |
| `benches/lib/` | bench methods that several decks include, so far the input capacitance and the gate delay at 500 MHz |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest files run by `tests/all.tcl`, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | library guide, the detector's guide and the design review table |
