# ILMOS

ILMOS designs analog and RF blocks on IHP SG13G2 and contains the Python sizing
tool that designs them. It turns a specification table into device sizes, xschem
schematics and klayout.db layouts, and hands the result to `signoff`. The first
block is a current-source-switched, switched-gm down-conversion mixer with pMOS
transconductors at 1.2 V (`swgm_mixer`). Its core (`swgm_core`) is sized by the
tool and drawn at that sizing. The first two steps of the sizing tool are built:
the gm/ID and capacitance tables of sg13_lv_nmos and sg13_lv_pmos, and the equation
library of the mixer in its pMOS form (`ilmos/equations.py`), with Kf fitted from
the kit's own .noise results. The tables keep the junctions in parts, so that each
node takes the junction of the diffusion that the layout draws (`ilmos/diffusion.py`),
and the schematic is written in the layout's finger form. The third step, the
optimiser (`ilmos size`), is built. It sizes the core with an nMOS bleed at each IF
node against the locked limits at every corner, holds the MCMRR row from mismatch
sampled out of a Pelgrom fit of the kit's own Monte Carlo models, and predicts the
two sizing faults of the specification (`doc/sizing.rst`). The bias, the LO driver and the common-mode loop are not built
yet, and `signoff/pending` lists everything that is still open.

## Use

On a fresh machine, from the repository root:

    make          # netlist, device cells, layout and sign-off of the default design
    make test     # the tests

`make test` first builds the netlist, the layout and its extraction, the device
tables, the Kf fit and the mismatch fit, which the tests read.

`make` builds the device tables, the core from `design/swgm_core.toml` and the
same sizing again under `build/size/`, and runs
`signoff run signoff/swgm_mixer.toml`. Only a last line of `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, so the design is not signed off yet.

Other targets are `make tables` (the gm/ID and capacitance tables under
`build/tables/`, with their index and a plot of the pMOS), `make tables-check`
(direct operating points at the interpolation points of `tests/cases/`),
`make size` (the optimiser, which rewrites the sizing file
`design/swgm_core.toml`, the window report `doc/swgm_core_window.rst` and the
sizes in `xschem/swgm_core.sch`), `make size-check` (the same sizing under
`build/size/`, which signoff compares with the committed files),
`make schematic` (the sizes of `design/swgm_core.toml` written into
`xschem/swgm_core.sch`), `make netlist`, `make devices`, `make layout` (the GDS and
the layout report measured from it), `make extract` (Magic's netlist of the core,
through `signoff extract`), `make ringcheck` (the guard-ring rule check on the built
layout), `make balance` (the wiring capacitance of the IF pair on the extracted
core), `make tran` (the transient of the core schematic at every corner of the
limits file, with the bias of the sizing file), `make tran-extracted` (the same on
the extracted core), `make tran-post-layout` (the same with every finger in the
kit's post-layout form), `make tran-step` (the 1 ps step comparison),
`make iip3` (the two-tone run of the core schematic at one corner, set by
`CORNER=tt`, `ss_hot` or `ff_cold` and `ss_hot` by default), `make iip3-extracted`
(the same on the extracted core), `make sizing-proof` (the transient and two-tone
runs against the sizing's predictions, written to `doc/swgm_core_proof.rst`),
`make core-ac` (the tail-node capacitance by .ac on the schematic and the extracted
core, against the library's C_P), `make kf-fit` (the flicker-noise fit under
`build/kf/`), `make mismatch-fit` (the Pelgrom fit of both devices under
`build/mismatch/`), `make mcmrr` (the MCMRR bench of the core schematic at tt unless `CORNER` is
given, with the narrow-transconductor fault beside it),
`make mismatch-compare` (200 Monte Carlo seeds of the schematic and of Magic's
netlist, in quasi-static gains of both pairs), `make tran VARIANT=long_switch` (the
transient with the switch length doubled), `make wiring-allowance` (the tail-node wiring of the current
extraction, written to `design/wiring_allowance.toml`), `make cg-model` (the gain
model of the equation library against `make tran` and `make tran-extracted` at tt),
`make tail-sweep` (an operating-point sweep of the tail) and `make review` (the
studies of the design-review cases). Everything else is written under `build/`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, specification rows, faults); it must be on PATH |
| xschem | netlisting the schematics in batch, with the PDK's xschemrc |
| ngspice | every bench |
| Magic | the device cells, from the PDK's generators; extraction inside `signoff` |
| KLayout | placement and wiring (klayout.db), the guard-ring rule check, DRC inside `signoff` |
| netgen | LVS inside `signoff` |

The PDK is ihp-sg13g2 under `$PDK_ROOT`, which must be set. The Python
packages are numpy, scipy, pandas, jinja2, spicelib, matplotlib, klayout and
pytest. All of them are served by PyPI as named, and `make` installs them into
`.venv` inside the clone.

The table sweeps run through spicelib: its `NGspiceSimulator` starts each
ngspice run, with spicelib's compatibility mode switched off so that the kit's
model files are read as plain ngspice reads them, and its `RawRead` reads the
binary raw files. spicelib's own `SimRunner` is not used, because it runs every
deck in one output folder, and each run here needs a folder of its own with the
kit's `.spiceinit` beside the deck. A thread pool of our own starts one
single-threaded ngspice run per device, corner and temperature, as many at a time
as the process has cores. The benches and the review studies start ngspice through
the same runner (`ilmos.spice.run`), one thread and one folder a run, with seed 1.

## Layout of the repository

| folder | contents |
|---|---|
| `ilmos/` | the package: device tables, equation library, diffusion geometry, Kf fit, optimiser, schematic writer, device generation, placement, layout report, rule checks |
| `design/` | the sizing file that `ilmos size` generates, and two wiring allowances of the tail nodes, the first cut's that the sizing reads and the current extraction's that `make wiring-allowance` writes |
| `xschem/` | schematics |
| `benches/` | ngspice benches and their post scripts |
| `signoff/` | sign-off configuration, the specification's limits, the pending list |
| `tests/` | pytest, with `cases/` for inputs written here and `faults/` for planted faults |
| `doc/` | design notes, the review table and the generated layout, window and proof reports |
