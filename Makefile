VENV := .venv
PY := $(VENV)/bin/python
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/swgm_mixer.toml

.PHONY: all venv schematic netlist devices layout extract ringcheck balance tables tables-check kf-fit mismatch-fit signoff test tran tran-post-layout tran-extracted tran-step core-ac iip3 iip3-extracted crossings mcmrr mismatch-compare size size-check sizing-proof cg-model wiring-allowance tail-sweep review clean

all: tables signoff

# PYTHON
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -e '.[test]'
	touch $@

# DEVICE TABLES
TABLES := build/tables/index.json
TABLE_SOURCES := ilmos/spice.py ilmos/diffusion.py ilmos/tables/sweep.py ilmos/templates/mos_sweep.sp.j2
tables: $(TABLES) build/tables/sg13_lv_pmos_gm_id.png
$(TABLES): $(TABLE_SOURCES) | $(VENV)/.installed
	$(VENV)/bin/ilmos tables --out build/tables
build/tables/sg13_lv_pmos_gm_id.png: $(TABLES) ilmos/tables/plot.py ilmos/tables/lookup.py
	$(VENV)/bin/ilmos tables-plot --tables build/tables --out $@
tables-check: tables
	$(VENV)/bin/ilmos tables-check --tables build/tables --out build/tables/interpolation.txt

# FLICKER NOISE FIT
KF_FIT := build/kf/kf_fit.json
KF_SOURCES := ilmos/spice.py ilmos/kf.py ilmos/tables/sweep.py ilmos/templates/mos_noise.sp.j2
kf-fit: $(KF_FIT)
$(KF_FIT): $(KF_SOURCES) | $(VENV)/.installed
	$(VENV)/bin/ilmos kf-fit --out build/kf

# MISMATCH FIT
MISMATCH_FIT := build/mismatch/mismatch_fit.json
MISMATCH_SOURCES := ilmos/spice.py ilmos/mismatch.py ilmos/templates/mos_mismatch.sp.j2
mismatch-fit: $(MISMATCH_FIT)
$(MISMATCH_FIT): $(MISMATCH_SOURCES) | $(VENV)/.installed
	$(VENV)/bin/ilmos mismatch-fit --out build/mismatch

# SIZING
# make size rewrites the committed sizing file, window report and schematic. The check
# builds the same sizing under build/ for signoff to compare with the committed one.
SIZE_SOURCES := ilmos/sizing.py ilmos/rppd.py ilmos/equations.py ilmos/diffusion.py ilmos/mismatch.py \
    ilmos/templates/rppd.sp.j2 signoff/swgm_mixer.limits.toml design/wiring_allowance_first_cut.toml \
    design/crossings.toml
size: venv tables mismatch-fit
	$(VENV)/bin/ilmos size

size-check: build/size/swgm_core.toml
build/size/swgm_core.toml: $(TABLES) $(MISMATCH_FIT) $(SIZE_SOURCES) | $(VENV)/.installed
	$(VENV)/bin/ilmos size --out $@ --report build/size/swgm_core_window.rst --schematic none

sizing-proof: venv tables mismatch-fit
	$(PY) benches/sizing_proof.py

# SCHEMATIC
schematic: venv
	$(VENV)/bin/ilmos schematic

netlist: build/xschem/swgm_core.spice
build/xschem/%.spice: xschem/%.sch
	mkdir -p $(HOME)/.xschem build/xschem
	rm -f $@
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -n -s -q -x -o build/xschem $< > build/xschem/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

# LAYOUT
devices: venv
	$(PY) -m ilmos.layout.devices --out build/devices

layout: devices netlist
	$(PY) -m ilmos.layout.swgm_core --devices build/devices --out build/gds/swgm_core.gds \
	    --schematic build/xschem/swgm_core.spice --report build/layout/swgm_core_layout.md

extract: layout
	signoff extract $(CONFIG) swgm_core

ringcheck: venv
	$(PY) -m ilmos.rules.guard_ring build/gds/swgm_core.gds

balance: venv extract
	$(PY) -m ilmos.layout.balance build/extracted/swgm_core.spice

# SIGN-OFF
signoff: netlist layout size-check
	signoff run $(CONFIG)

# TESTS
test: venv netlist layout extract tables kf-fit mismatch-fit
	$(PY) -m pytest -q

# BENCHES
# corner of the IIP3 benches
CORNER ?= ss_hot
# the MCMRR bench runs at tt and compares the netlist as drawn with the narrow transconductor,
# unless CORNER or VARIANT is given
MCMRR_CORNER := $(if $(filter file,$(origin CORNER)),tt,$(CORNER))
VARIANT ?= none
MCMRR_VARIANT := $(if $(filter file,$(origin VARIANT)),none narrow_transconductor,$(VARIANT))
# ngspice runs at a time; when empty each runner takes its own default
JOBS ?=
JOBS_OPTION := $(if $(JOBS),--jobs $(JOBS))

tran: venv netlist
	$(PY) benches/run_core_tran.py $(foreach variant,$(VARIANT),--variant $(variant)) $(JOBS_OPTION)

tran-step: venv netlist
	$(PY) benches/tran_step.py

core-ac: venv netlist extract tables
	$(PY) benches/core_ac.py --form schematic
	$(PY) benches/core_ac.py --form extracted --netlist build/extracted/swgm_core.spice

cg-model: venv tables
	$(PY) benches/cg_model.py --corner tt --tran build/tran --extracted build/tran_extracted

wiring-allowance: venv extract
	$(PY) -m ilmos.wiring --netlist build/extracted/swgm_core.spice --out design/wiring_allowance.toml

clean:
	rm -rf build

tail-sweep: netlist
	mkdir -p build/tail_sweep
	ln -sf $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/tail_sweep/.spiceinit
	cd build/tail_sweep && ngspice -b ../../benches/tail_op_sweep.sp > tail_op_sweep.log 2>&1
	grep '^vb ' build/tail_sweep/tail_op_sweep.log

review: venv netlist tables
	bash benches/review/run.sh all

# the schematic with every finger in the kit's post-layout form, as Magic writes it
tran-post-layout: venv netlist
	sed -E 's/ (sg13_lv_[np]mos) / \1 pre_layout=0 /' build/xschem/swgm_core.spice > build/xschem/swgm_core_post_layout.spice
	grep -q ' sg13_lv_pmos pre_layout=0 ' build/xschem/swgm_core_post_layout.spice
	grep -q ' sg13_lv_nmos pre_layout=0 ' build/xschem/swgm_core_post_layout.spice
	NETLIST=build/xschem/swgm_core_post_layout.spice RUN_DIR=build/tran_post_layout $(PY) benches/run_core_tran.py

tran-extracted: venv netlist extract
	NETLIST=build/extracted/swgm_core.spice RUN_DIR=build/tran_extracted $(PY) benches/run_core_tran.py

iip3: venv netlist
	$(PY) benches/run_core_iip3.py --corner $(CORNER)

# both schematic benches at every crossing of the corners, four ngspice runs at a time unless JOBS is given.
# The predictions read the device tables and the mismatch fit as they stand, so that they match the sizing.
crossings: venv netlist
	$(PY) benches/crossing_study.py $(JOBS_OPTION)

mcmrr: venv netlist
	$(PY) benches/run_core_mcmrr.py --corner $(MCMRR_CORNER) $(foreach variant,$(MCMRR_VARIANT),--variant $(variant)) $(JOBS_OPTION)

iip3-extracted: venv netlist extract
	NETLIST=build/extracted/swgm_core.spice RUN_DIR=build/iip3_extracted $(PY) benches/run_core_iip3.py --corner $(CORNER)

# 200 mismatch seeds of the schematic and of the extracted core, four ngspice runs at a time unless JOBS is given
mismatch-compare: venv netlist extract
	$(PY) benches/run_mismatch_compare.py $(JOBS_OPTION)
