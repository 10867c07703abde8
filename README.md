# anaprint-sizer

anaprint-sizer sizes, draws and characterises a die-identification tile on SKY130. The tile turns the random threshold mismatch of 64 minimum-size nfet_01v8 cells into a repeatable 64-bit ID, so that a microcontroller can carry a traceability ID without fuses or extra process steps. The Python package `anaprint` writes the sized netlists, the benches and the Magic layout scripts, and the machine's `signoff` command judges the result after extraction.

## Set-up

On a fresh machine of the project's kind, these two commands do all the set-up. The first runs the default sizing run on the shipped design file, which writes the optimiser's choice into `designs/idtile/sizes.yaml` (about 20 minutes with 8 workers in the sizing run of the search repair, which started with no cache, see `doc/report.md`), builds every view from those sizes and signs them off. The second runs the unit tests.

```
make signoff
make test
```

Both create a Python environment in `.venv` on first use and install the package into it, with its command `anaprint` as `.venv/bin/anaprint`. The machine must provide these tools, which the project does not install.

| Tool | What the project uses it for |
|---|---|
| `signoff` | sign-off of the tile: DRC, LVS, extraction, the specification's benches at every corner, and the planted faults |
| ngspice | every bench and every sizing run |
| Magic | layout from the generated Tcl scripts, GDS output and extraction |
| Netgen | LVS, through `signoff` |
| KLayout | DRC, through `signoff`. The guard-ring check uses the `klayout` Python package, which `make setup` installs into `.venv` |
| the sky130A kit under `$PDK_ROOT` | models, device generators and rules |

Only a `signoff run` whose last line is `SIGNOFF PASS` counts as signed off. `SIGNOFF OPEN` means that every failing item is on the open-items list `signoff/pending`, which CI prints.

## Normal use

| Command | What it does |
|---|---|
| `make size` | runs the sizing: a quasi-random sample, SLSQP and NSGA-II on the equation models, warm from the start points and cold without them, with a random search beside them, then ngspice benches on the schematic, and writes `designs/idtile/sizes.yaml`, `designs/idtile/pareto.csv`, `doc/report.md` and `doc/pareto.png` |
| `make netlist` | writes `cells/CELL.spice` from `designs/idtile/sizes.yaml` |
| `make bench` | writes the generated decks under `benches/` (settle, sweep, level, levels, reference, offset, threshold, headroom, vdsat, scan, diode and devices) from the same sizes and design file |
| `make layout` | writes `build/layout/CELL.tcl` and has Magic build the GDS of idfront, idbias, idcomp and the front's subcells under `build/gds/` |
| `make guardring` | runs the guard-ring check on `build/gds/idcomp.gds`, which confirms the comparator's p-tap ring on VSS and n-tap ring in n-well on VDD, each closed, contacted up to metal 1 and round every device, and ends with `guardring: pass` or a line that names the failure (see `doc/idcore.rst`) |
| `make signoff` | runs `signoff run signoff/idtile.toml` on the freshly built views |
| `make test` | runs the unit tests |
| `.venv/bin/anaprint benchmark` | times the scalar equation models and their array twins, which the sizing run's first stage uses, on one core over the same points, and prints the points a second of each and their ratio (see `doc/models.rst`) |
| `.venv/bin/anaprint fit` | fits the equation models to the device sweep at every corner and writes `designs/idtile/fit.yaml` (see `doc/models.rst`) |
| `.venv/bin/anaprint run BENCH --seeds 1-5` | runs a bench deck over the design file's corners and mismatch seeds in batch ngspice, and writes `build/report.csv` (see `doc/runner.rst`) |
| `.venv/bin/anaprint vdsat` | runs the vdsat deck nominally at every corner and crossing of the design file and writes `designs/idtile/vdsat.yaml`, the VDSAT that the headroom bench's post model subtracts. Run it again after any change of the sizes |
| `.venv/bin/anaprint headroom --crossings --seeds 2001-2200` | runs the headroom bench over mismatch samples at the corners, and with `--crossings` at the design file's crossings too, and prints each corner's least margin, the samples under the project's 50 mV and the spread of VREF (see `doc/idcore.rst`) |
| `.venv/bin/anaprint tolerance scan --seeds 1-5` | runs a deck that runs many times (scan, settle, reference or threshold) with its settings from the design file and with the tight ones, over the corners and seeds, and fails where a figure moves more than the runner guide allows; `--try KEY=VALUE` tries another setting (see `doc/runner.rst`) |
| `.venv/bin/anaprint profile` | counts the time points, the Newton iterations and the analysis time of one readout of the scan deck at tt, phase by phase of a bit (see `doc/runner.rst`) |
| `.venv/bin/anaprint idscan` | reads the ID of idcore's schematic for the design file's 20 seeds at every corner with the scan bench, and prints the misreads, the flips against tt, the flips that ideal comparisons of the same levels give, the least and mean Hamming distance and the range of the preamplifier input (see `doc/idcore.rst`) |
| `make idscan-second` | runs the scan deck alone through `signoff sim` for seeds 1 and 2 at tt, and checks that it gives the same IDs, bit for bit, as the ID scan of the last `signoff run`. CI runs it after the sign-off |

The sizes file, which the sizing run writes, holds every design variable. `designs/idtile/idtile.yaml` holds the specification table, the bounds that the sizes are checked against, the corners, the crossings of the specification's ranges where the preamplifier's input window is narrowest, the time steps and simulator options of every transient deck, and the optimiser's seed, counts and margins, and `doc/report.md` says how the sizes were chosen. A missing, misspelt or out-of-range entry stops the build with a message that names it. The files under `cells/` and the decks under `benches/` are generated, so change the sizes and run `make netlist bench` rather than editing them. CI rebuilds them and fails where the committed copies differ.

## Layout of the repository

| Folder | Contents |
|---|---|
| `anaprint/` | the package: design file reader, kit data, netlist writer, layout generators, ngspice runner, equation models and their fit, optimiser and report |
| `designs/idtile/` | the design file, the chosen sizes, the hand sizes of the first landing, the Pareto front and the device fit |
| `cells/` | generated cell netlists |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | the ID core guide, the runner guide, the equation models, the sizing report and the design review |
