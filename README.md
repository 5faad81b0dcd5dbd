# ILMOS

ILMOS is a Python sizing tool that turns a specification table into device sizes, xschem
schematics and klayout.db layouts of analog and RF blocks on IHP SG13G2. Its first block is
`swgm_mixer`, a current-source-switched, switched-gm down-conversion mixer with pMOS
transconductors at 1.2 V, whose core (`swgm_core`) is sized by the tool and drawn at that
sizing. `signoff` judges the result against the locked specification: DRC, LVS,
extraction, the specification's rows at every corner and the planted faults.

## Use

On a fresh machine, with `PDK_ROOT` set, from the repository root:

    make          # the main job on the default design
    make test     # the tests

`make` builds the device tables, the netlist and layout of the core from the committed
sizing file `design/swgm_core.toml`, rebuilds the same sizing under `build/size/`, and runs
`signoff run signoff/swgm_mixer.toml`. `make test` builds the netlist, the layout and its
extraction, the device tables, the Kf fit and the mismatch fit, and then runs pytest.

The last line of signoff is the verdict. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`), so the design is not signed off yet.

## Targets

`CORNER` picks the corner of `make iip3` (`ss_hot` unless given) and of `make mcmrr` (`tt`
unless given). `VARIANT` runs a faulted copy of the netlist (`narrow_transconductor` or
`long_switch`), and `JOBS` limits the ngspice runs at a time.

| target | builds or runs | output |
|---|---|---|
| `make` | the tables and signoff of the default design | `build/`, verdict on the console |
| `make venv` | the Python environment with the project installed | `.venv/` |
| `make tables` | gm/ID and capacitance tables of sg13_lv_nmos and sg13_lv_pmos, and a plot of the pMOS | `build/tables/` |
| `make tables-check` | direct operating points at the interpolation points of `tests/cases/` | `build/tables/interpolation.txt` |
| `make kf-fit` | the flicker-noise fit from the kit's .noise results | `build/kf/` |
| `make mismatch-fit` | the Pelgrom fit of both devices from the kit's mismatch section | `build/mismatch/` |
| `make size` | the optimiser, which rewrites the committed sizing | `design/swgm_core.toml`, `doc/swgm_core_window.rst`, `xschem/swgm_core.sch` |
| `make size-check` | the same sizing, which signoff compares with the committed files | `build/size/` |
| `make schematic` | the sizes of the sizing file written into the schematic | `xschem/swgm_core.sch` |
| `make netlist` | the xschem netlist of the core | `build/xschem/` |
| `make devices` | the device cells from Magic's generators | `build/devices/` |
| `make layout` | the GDS and the layout report measured from it | `build/gds/`, `build/layout/` |
| `make extract` | Magic's netlist of the core, through `signoff extract` | `build/extracted/` |
| `make ringcheck` | the guard-ring rule check on the built layout | console |
| `make balance` | the wiring capacitance of the IF pair on the extracted core | console |
| `make wiring-allowance` | the tail-node wiring of the extracted core | `design/wiring_allowance.toml` |
| `make signoff` | `signoff run signoff/swgm_mixer.toml` | `build/signoff/`, verdict on the console |
| `make test` | pytest, after the builds that it reads | console |
| `make tran` | transient of the core schematic at every corner, with the bias of the sizing file | `build/tran/` |
| `make tran-extracted` | the same on the extracted core | `build/tran_extracted/` |
| `make tran-post-layout` | the same with every finger in the kit's post-layout form | `build/tran_post_layout/` |
| `make tran-step` | the 1 GHz transient at 2 ps and 1 ps maximum step | `build/tran_step/` |
| `make iip3` | two-tone run of the core schematic at one corner | `build/iip3/` |
| `make iip3-extracted` | the same on the extracted core | `build/iip3_extracted/` |
| `make crossings` | transient and two-tone runs of the core schematic at the six crossings of the corners, beside the sizing's predictions | `build/crossings/` |
| `make mcmrr` | MCMRR bench of the core schematic, with the narrow-transconductor fault beside it | `build/mcmrr/` |
| `make mismatch-compare` | 200 mismatch seeds of the schematic and of Magic's netlist | `build/mismatch_compare/` |
| `make core-ac` | tail-node capacitance by .ac on the schematic and the extracted core, against the library's C_P | `build/core_ac/` |
| `make sizing-proof` | the transient and two-tone runs set beside the sizing's predictions | `doc/swgm_core_proof.rst` |
| `make cg-model` | the gain model of the equation library against the tt transients | console |
| `make tail-sweep` | an operating-point sweep of the tail | `build/tail_sweep/` |
| `make review` | the studies of the design-review cases | `build/review/` |
| `make clean` | removes `build/` | |

## Tools

| tool | used for |
|---|---|
| `signoff` | sign-off of the project (DRC, LVS, extraction, specification rows, faults), which must be on PATH |
| xschem | netlisting the schematics in batch, with the PDK's xschemrc |
| ngspice | every bench |
| Magic | the device cells from the PDK's generators, and extraction inside `signoff` |
| KLayout | placement and wiring (klayout.db), the guard-ring rule check, and DRC inside `signoff` |
| netgen | LVS inside `signoff` |

The PDK is ihp-sg13g2 under `$PDK_ROOT`. The Python packages are numpy, scipy, pandas,
jinja2, spicelib, matplotlib, klayout and pytest, all served by PyPI under these names, and
`make` installs them into `.venv` inside the clone.

Every ngspice run goes through `ilmos.spice.run`, with one thread, seed 1 and a folder of
its own that holds the kit's `.spiceinit` beside the deck. spicelib's `NGspiceSimulator`
starts each run with its compatibility mode off, so the kit's model files are read as plain
ngspice reads them, and its `RawRead` reads the binary raw files. spicelib's `SimRunner` is
not used, because it runs every deck in one output folder. The table sweeps start one run
per device, corner and temperature from a thread pool as wide as the process has cores.

## Folders

| folder | contents |
|---|---|
| `ilmos/` | the package: device tables, equation library, diffusion geometry, Kf and mismatch fits, optimiser, schematic writer, device cells, placement, layout report, rule checks |
| `design/` | the sizing file that `ilmos size` writes, the wiring allowances of the tail nodes (the first cut's, which the sizing reads, and the present extraction's) and the crossings of the corners |
| `xschem/` | schematics |
| `benches/` | ngspice benches, their runners and post scripts, and the review studies |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `tests/` | pytest, with `cases/` for inputs written here and `faults/` for planted faults |
| `doc/` | design notes, the design review, and the generated window, proof and layout reports |

Tables, netlists, GDS, extraction output and bench runs go under `build/`, which is never
committed.
