SHELL := /bin/bash
PDK := ihp-sg13g2
export PDK
# One BLAS thread a process, as micawave sets it for itself
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
KIT_KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := rfdc_rect

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all run search test netlist layout picture tables tables-check extract replica match time-step rf psrr unbiased slow-nodes study bias-study steady-benchmark held-start settle-grid settle-cases firstcut-study predict-study predict-drive instance-ac accepted-vs-bench predict-benchmark ci-times cycle-cost device-forms-match device-forms device-forms-first-cut symmetry pytest signoff-report table-vi steady signoff venv clean

all: netlist layout

# The main job: the search at the default point, with a trial count that ends in minutes
RUN_TRIALS := 60
SEARCH_TRIALS := 300

run: venv netlist tables
	@mkdir -p build/search
	set -o pipefail; $(VENV)/bin/micawave size --trials $(RUN_TRIALS) --study build/search/run.db \
		--output build/search/run.toml | tee build/search/run.txt

# The search whose accepted design is kept in benches/search.toml
search: venv netlist tables
	@mkdir -p build/search
	set -o pipefail; $(VENV)/bin/micawave size --trials $(SEARCH_TRIALS) --study build/search/rfdc_rect.db \
		--output benches/search.toml | tee build/search/search.txt

test: netlist layout symmetry pytest signoff signoff-report

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	rm -f $@
	cd $(dir $@) && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/$(dir $@) -N $(notdir $@) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# LAYOUTS
layout: $(LAYOUTS)

# The kit's PCell library writes its preprocessed modules under TMPDIR by fixed names, so
# two generators started together race on them. Each run gets a temporary folder of its own.
build/gds/%.gds: layout/%.py layout/%_sizes.py layout/netlist_reader.py layout/drawing.py build/netlist/%.spice
	@mkdir -p $(dir $@)
	rm -f $@
	scratch=$$(mktemp -d); TMPDIR=$$scratch $(KIT_KLAYOUT) klayout -zz -rd netlist=build/netlist/$*.spice -rd gds=$@ \
		-r layout/$*.py; status=$$?; rm -rf $$scratch; exit $$status

picture: build/gds/rfdc_rect.gds
	klayout -zz -rd gds=$< -rd png=doc/rfdc_rect.png -r layout/render.py

# DEVICE TABLES
# Only the tables whose kit model files or grid changed are run again.
tables: venv
	$(PYTHON) -m micawave.tables build

tables-check: tables
	@mkdir -p build/tables
	set -o pipefail; $(PYTHON) -m micawave.tables check | tee build/tables/check.txt

# EXTRACTION
extract: build/extracted/rfdc_rect.spice

build/extracted/rfdc_rect.spice: build/gds/rfdc_rect.gds build/netlist/rfdc_rect.spice
	signoff extract signoff/rfdc.toml rfdc_rect

# BENCHES
replica: venv
	$(PYTHON) benches/replica_fit.py

match: venv extract
	$(VENV)/bin/micawave match --netlist build/extracted/rfdc_rect.spice

time-step: venv extract
	$(PYTHON) benches/time_step.py

rf: venv extract
	$(PYTHON) -m micawave.bench rf --netlist build/extracted/rfdc_rect.spice

psrr: venv extract
	$(PYTHON) -m micawave.bench psrr --netlist build/extracted/rfdc_rect.spice

# FORMS_EXTRACTED is the extracted netlist of the design of FORMS_SIZES, drawn and extracted as
# make layout and make extract do for the schematic typed out from it. device-forms-match sizes the
# matches of both binding points on it, and device-forms runs behind the committed ones.
FORMS_SIZES := benches/search.toml
FORMS_EXTRACTED := build/study/device_forms/accepted_extracted.spice
FORMS_MATCH := benches/study/device_forms_match.toml
device-forms-match: venv netlist tables
	@mkdir -p build/study/device_forms
	$(PYTHON) benches/study/device_forms.py match --sizes $(FORMS_SIZES) --extracted $(FORMS_EXTRACTED) \
		$(FORMS_START:%=--start %)

device-forms: venv netlist tables
	@mkdir -p build/study/device_forms
	set -o pipefail; $(PYTHON) benches/study/device_forms.py run --sizes $(FORMS_SIZES) --extracted $(FORMS_EXTRACTED) \
		--match $(FORMS_MATCH) | tee build/study/device_forms/forms.txt

device-forms-first-cut: venv netlist extract
	@mkdir -p build/study/device_forms_first_cut
	set -o pipefail; $(PYTHON) benches/study/device_forms.py run --sizes benches/first_cut.toml \
		--extracted build/extracted/rfdc_rect.spice --match benches/match.toml --bias bench \
		--folder build/study/device_forms_first_cut | tee build/study/device_forms_first_cut/forms.txt

unbiased: venv extract
	@mkdir -p build/study
	set -o pipefail; $(PYTHON) benches/study/unbiased_rf.py | tee build/study/unbiased_rf.txt

bias-study: venv extract
	@mkdir -p build/study
	set -o pipefail; $(PYTHON) benches/study/bias_levels.py | tee build/study/bias_levels.txt

# CYCLE_MS adds projections at the measured cost of a cycle of another cell, as NAME=MS
CYCLE_MS :=
cycle-cost: venv extract
	$(PYTHON) benches/cycle_cost.py first_cut=build/extracted/rfdc_rect.spice=benches/match.toml \
		schematic=build/netlist/rfdc_rect.spice=benches/match.toml

ci-times: venv
	$(PYTHON) benches/ci_times.py build/signoff/rfdc rf_rect psrr_rect $(CYCLE_MS:%=--cycle-ms %)

slow-nodes: venv
	$(PYTHON) benches/slow_nodes.py

firstcut-study: venv netlist tables
	@mkdir -p build/study
	set -o pipefail; $(PYTHON) benches/study/firstcut_vs_bench.py | tee build/study/firstcut_vs_bench.txt

predict-study: venv netlist tables
	@mkdir -p build/study
	$(PYTHON) benches/study/predict_vs_bench.py bench
	set -o pipefail; $(PYTHON) benches/study/predict_vs_bench.py compare | tee build/study/predict_vs_bench.txt

predict-drive: venv netlist tables
	@mkdir -p build/study
	set -o pipefail; for point in "-20 100e3" "0 10e3"; do $(PYTHON) benches/study/predict_drive.py $$point || exit 1; \
		done | tee build/study/predict_drive.txt

instance-ac: venv tables
	@mkdir -p build/study
	set -o pipefail; $(PYTHON) benches/study/instance_ac.py | tee build/study/instance_ac.txt

accepted-vs-bench: venv netlist tables
	@mkdir -p build/study
	set -o pipefail; $(PYTHON) benches/study/accepted_vs_bench.py run | tee build/study/accepted_vs_bench.txt

predict-benchmark: venv netlist tables
	$(PYTHON) benches/predict_benchmark.py

steady-benchmark: venv extract
	$(PYTHON) benches/steady_benchmark.py

held-start: venv netlist tables
	@mkdir -p build/study
	set -o pipefail; $(PYTHON) benches/study/held_start.py | tee build/study/held_start.txt

settle-grid: venv netlist tables
	@mkdir -p build/settle_grid
	set -o pipefail; $(PYTHON) benches/settle_grid.py | tee build/settle_grid/settle_grid.txt

settle-cases: venv netlist
	@mkdir -p build/study
	set -o pipefail; $(PYTHON) benches/study/settle_cases.py | tee build/study/settle_cases.txt

study: venv netlist
	@mkdir -p build/study
	set -o pipefail; $(PYTHON) benches/study/unbiased_m10dbm.py | tee build/study/driver.log

# CHECKS
symmetry: $(LAYOUTS)
	klayout -zz -rd gds=build/gds/rfdc_rect.gds -r layout/symmetry.py

pytest: venv netlist tables
	$(PYTHON) -m pytest -q tests --ignore=tests/signoff_report

# Reads the last signoff run rather than starting one
signoff-report: venv
	$(PYTHON) -m pytest -q tests/signoff_report

table-vi: venv
	$(PYTHON) -m pytest -q -s --tb=short tests/test_table_vi.py

steady: venv
	$(PYTHON) -m pytest -q -s --tb=short tests/test_steady.py

signoff: netlist layout
	@mkdir -p build
	set -o pipefail; signoff run signoff/rfdc.toml | tee build/signoff.txt; status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	case "$$(tail -n 1 build/signoff.txt)" in *"SIGNOFF FAIL"*|*"SIGNOFF ERROR"*) exit 1;; esac; \
	exit $$status

clean:
	rm -rf build
