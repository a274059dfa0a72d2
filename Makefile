PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CORNERS = tt ss_cold ss_hot ff_hot

.PHONY: all setup check test pytest pending signoff signoff-kenola signoff-mdac run-kenola run-mdac layout extracted wiring layout-png adc gmid clkgen-gaps sampler-ron comparator-cm crossings loop-check adc-150 ramp-inl logic datasheet datasheet-table plots budget clean

all: check

# python packages the project imports; ngspice, Icarus, the kit and signoff come with the machine
setup:
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check numpy pytest matplotlib gdstk
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH" >&2; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is not on PATH" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH" >&2; exit 1; }

# the README's test command: unit tests, then sign-off of every configuration
check: setup
	$(MAKE) pytest
	$(MAKE) pending
	$(MAKE) signoff

test: check

pytest:
	$(PYTHON) -m pytest -q tests

# what is not met or not built yet; signoff prints only the rows keyed to its own checks
pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

# both configurations at once, on the drawn core's own extracted netlist; signoff/kenola.toml
# queues the whole-converter corners first
signoff: extracted
	$(MAKE) -j2 -Otarget run-kenola run-mdac

signoff-kenola: extracted
	$(MAKE) run-kenola

signoff-mdac: extracted
	$(MAKE) run-mdac

run-kenola:
	$(SIGNOFF) run signoff/kenola.toml -j $(JOBS)

run-mdac:
	$(SIGNOFF) run signoff/mdac.toml -j 2

# the drawn MDAC core; the GDS stays in build/
layout:
	$(PYTHON) layout/kenola_mdac.py --out build/layout/kenola_mdac.gds

# own extracted netlist of the drawn core: one device a finger group, small couplings lumped;
# signoff/mdac.toml names this netlist, so Magic's own comes through layout/magic.toml
extracted: layout
	$(SIGNOFF) extract layout/magic.toml kenola_mdac
	cp build/extracted/kenola_mdac.spice build/layout/kenola_mdac.magic.spice
	$(PYTHON) layout/extracted.py build/layout/kenola_mdac.magic.spice --out build/layout/kenola_mdac.extracted.spice \
		--smallest-ff 1 --keep bp bn

# extracted capacitance of each critical node against its wiring budget
wiring: extracted
	$(PYTHON) layout/budget.py build/layout/kenola_mdac.magic.spice

layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/kenola_mdac.gds -rd png=doc/mdac_layout.png \
		-rd width=700 -rd height=900

# whole converter at typical, and its spectrum plot
adc: setup extracted
	$(SIGNOFF) sim signoff/kenola.toml adc_fft --corner tt
	$(PYTHON) -m kenola.plots spectrum build/signoff/kenola.sim.adc_fft/spec/adc_fft/tt doc/adc_spectrum_tt.png

gmid:
	$(PYTHON) -m kenola.gmid build --out build/gmid

# design runs that no row holds; results go to doc/
clkgen-gaps:
	$(PYTHON) -m kenola.design_runs clkgen_gaps $(CORNERS) > doc/clkgen_gaps.rst

sampler-ron:
	$(PYTHON) -m kenola.design_runs sampler_ron tt ss_cold > doc/sampler_ron.rst

# sub-ADC comparator threshold against the residue line's common mode, the bound of the cm_shift row
comparator-cm:
	$(PYTHON) -m kenola.design_runs comparator_cm $(CORNERS) > build/comparator_cm.rst
	mv build/comparator_cm.rst doc/comparator_cm.rst

# shortest bench of each block at the crossings of the supply, temperature and process ranges
crossings: extracted
	$(PYTHON) -m kenola.crossings doc/crossings.rst

# local loop of the residue amplifier broken at M5's gate, beside amp_loop on the extracted core, at tt
# and ss_cold
loop-check: extracted
	mkdir -p build
	$(PYTHON) -m kenola.loop_check tt ss_cold > build/loop_check.rst
	mv build/loop_check.rst doc/loop_check.rst

# whole converter on transistors beside the model, outside CI; results in doc/
ADC150_RECORDS ?= 128
ADC150_BIN ?= 61
RAMP_SAMPLES ?= 4096
RAMP_CHUNKS ?= 8
DESIGN_JOBS ?= 2

adc-150: extracted
	$(PYTHON) -m kenola.converter_runs settings adc_150 records=$(ADC150_RECORDS) bin=$(ADC150_BIN)
	$(SIGNOFF) sim benches/converter_runs.toml adc_150 --corner tt --out build/signoff/converter_runs.adc_150
	$(PYTHON) -m kenola.converter_runs report adc_150 build/signoff/converter_runs.adc_150 > build/converter_runs/adc_150.rst
	mv build/converter_runs/adc_150.rst doc/model_adc_150.rst

# chunks of the ramp run side by side, DESIGN_JOBS at a time
ramp-inl: extracted
	$(PYTHON) -m kenola.converter_runs settings ramp_inl samples=$(RAMP_SAMPLES) chunks=$(RAMP_CHUNKS) jobs=$(DESIGN_JOBS)
	$(SIGNOFF) sim benches/converter_runs.toml ramp_inl --corner tt --out build/signoff/converter_runs.ramp_inl
	$(PYTHON) -m kenola.converter_runs report ramp_inl build/signoff/converter_runs.ramp_inl > build/converter_runs/ramp_inl.rst
	mv build/converter_runs/ramp_inl.rst doc/model_ramp_inl.rst

# datasheet table and plots, from the last make signoff
RUN = build/signoff/kenola/spec
datasheet: datasheet-table plots budget layout-png

datasheet-table:
	$(PYTHON) -m kenola.datasheet $(RUN)/values.csv "the sign-off run of signoff/kenola.toml (make signoff)" doc/values.rst

plots:
	$(PYTHON) -m kenola.plots spectrum $(RUN)/adc_fft/tt doc/adc_spectrum_tt.png
	$(PYTHON) -m kenola.plots settling $(RUN)/mdac_settle/tt doc/mdac_settle_tt.png
	$(PYTHON) -m kenola.plots linearity $(RUN)/model doc/model_linearity.png
	$(PYTHON) -m kenola.plots residue $(RUN)/model/tt doc/model_residue_tt.png

# each error source alone at tt, from the model's parameters of the same run
budget:
	$(PYTHON) -m kenola.budget $(RUN)/model/tt doc/error_budget.rst "the model bench at tt in the sign-off run of signoff/kenola.toml (make signoff)"

# alignment logic: Icarus bench, then the OpenROAD flow, outside sign-off
logic:
	$(PYTHON) -m kenola.logic_sim build/logic/sim
	$(PYTHON) -m kenola.logic_flow build/logic/flow

clean:
	rm -rf build
