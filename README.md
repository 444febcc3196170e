# Midrib

Midrib is a Magic Tcl library of SKY130 layout primitives for matched analog devices: common-centroid mirrors, interdigitated pairs with dummies, a 3 x 3 PNP array at 1:8, resistor and MiM unit arrays, and closed p-tap, n-well and deep n-well guard rings. The primitives tile hand-drawn unit leaf cells. All six primitives are built, in the Tcl package `midrib/` (`package require midrib` in Magic). The library is to be proved on `ztcref`, a ZTC voltage reference at 1.8 V whose outputs come from standard-VT, low-VT and native diode-connected NMOS biased by a PTAT current. The reference exists as a schematic, `cells/ztcref.spice`, held by `signoff run signoff/ztcref.toml` to its DC, AC and start-up rows at every corner, under the resistor's flat law that ngspice simulates and under the model card's law, and to its start-up rows at -40 °C in 40 mismatch samples, also with Magic's extracted leaf cells under the card law at ss and at 2.0 V, and with an offset on the start-up's sense (The ZTC voltage reference, schematic). Our own rows also judge its 10 MHz supply rejection with Magic's extracted leaf cells in place of the leaf subcircuits, where it still misses at ff and, under the card law, at tt at 125 °C. Its layout is not built yet, and `signoff/pending` lists what it still needs.

The only process is `$PDK_ROOT/sky130A`.

## Set-up

The machine must have Magic, Netgen, KLayout, ngspice and `signoff` on the path, Python 3 with its venv module, GNU make, patch and tclsh, and `PDK_ROOT` set to the folder that holds `sky130A`. The first `make test` (or `make venv`) makes a Python environment in `build/venv` and installs the packages that `requirements.txt` pins into it: pytest, KLayout's Python module, numpy and sympy. `.ci/run` installs make, patch, Python 3 with venv and tclsh from Debian's packages when they are missing, and stops with a message when Magic, Netgen, KLayout, ngspice, `signoff` or `PDK_ROOT` is missing.

## Use

| Command | What it does |
|---|---|
| `make` | builds every layout and view that exists so far into `build/`: now the GDS of each leaf cell, the test tile of each MOS leaf, and the test instances of every primitive |
| `make analysis` | runs the hand analysis of the ZTC outputs, checks its solution against an ngspice zero crossing, and writes their sizes to `analysis/sizing.json` (about 90 s) |
| `make test` | runs the unit tests, builds everything, runs the ring closure, centroid and thick-oxide checks and the overhang measurement, runs the hand analysis again and compares its sizes with `analysis/sizing.json` (decisive fields exactly, other numbers within a relative tolerance), runs `signoff run` on `signoff/primitives.toml` and `signoff/ztcref.toml`, and prints `signoff/pending` |

Other targets are `leaves`, `extracted-leaves` (the leaf cells' netlists as Magic extracts them, for the reference's `psr_extracted` benches), `tiles`, `instances`, `rings` (the ring closure check), `centroid` (the centroid check of matched groups), `thick-oxide` (the kit's rules for diffusion and tap at the edge of the hvi, which Magic's DRC does not check on tap), `overhang` (how far each leaf's layers reach past its box), `signoff-primitives`, `signoff-ztcref`, `crossings` (the reference at the pairings of process and resistor corner that the locked corners leave out, outside CI, writing its table into the reference's document), `pending` and `clean`. `make -j` is safe, because every job works in its own folder under `build/`. CI runs `.ci/run`, which installs what the tests use and calls `make test`.

Our Python scripts import the `.mag` and GDS reader `layout_files.py` by name. The Makefile puts `layout/lib` on `PYTHONPATH` for every recipe, and `pytest.ini` puts `analysis`, `checks` and `layout/lib` on pytest's path. A script run by hand needs the same, as in `PYTHONPATH=layout/lib build/venv/bin/python analysis/res_unit.py`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification, configured in `signoff/*.toml` |
| Magic | layout, GDS, extraction, DRC |
| Netgen | LVS, called by `signoff` |
| KLayout with its Python module | our own layout checks, and the kit's DRC deck through `signoff` |
| ngspice | simulation |
| xschem, OpenVAF | the symbol and the Verilog-A model, in later work |
| Python 3, GNU make, tclsh | the build, the hand analysis and the unit tests; `requirements.txt` pins the Python packages, KLayout's module among them |

Magic, Netgen, KLayout, ngspice, xschem, OpenVAF and `signoff` come with the machine image.

## Sign-off

`signoff run signoff/NAME.toml` judges what the project has built, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the one list of what is not yet met or built. The specification is locked. Its copies under `signoff/` and `tests/cases/` equal the locked files, and `signoff run` compares them.

## Layout of the repository

| Path | Contents |
|---|---|
| `leaf/` | hand-drawn unit leaf cells, one `.mag` each, with a SPICE subcircuit beside it, and `leaf/README.md` with pins and pitch |
| `midrib/` | the Tcl package of primitives, and `midrib/README.md` with each primitive's geometry and ports |
| `layout/` | one Magic Tcl script per test instance; `layout/lib/` holds the drivers that build them, the leaf tile writer and `layout_files.py`, the reader of `.mag` and GDS files. A new instance needs its script, its schematic in `cells/`, a `[[cell]]` in `signoff/primitives.toml` and its rows in `tests/cases/`, and the Makefile finds it |
| `analysis/` | the hand analysis: the resistor unit's length, the mismatch of the pair and mirror, and the sizes of the ZTC outputs (`doc/hand_analysis.rst`), and studies, with `spice.py`, which reads SPICE and the kit's library, and `ngspice.py`, which runs the decks with one thread, a run folder and a fixed seed |
| `benches/` | the ngspice decks of the sign-off benches, the sweep command of the reference's temp, line and psr benches with the operating-point check that every reference bench sources, and `benches/README.md` with their conditions and the hand figures |
| `cells/` | schematics of the test instances |
| `checks/` | our own layout checks: the leaf pin check, the ring closure check, the centroid check and the thick-oxide check |
| `signoff/` | sign-off configurations, locked limits and `pending` |
| `doc/` | design notes, the hand analysis of the ZTC outputs and the design review |
| `tests/` | unit tests, the locked `spec.tsv` and our own cases, such as the ring declarations in `rings.tsv` and the matched groups in `matched.tsv` |
