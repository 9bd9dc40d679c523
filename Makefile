# Osalume build and checks

CONFIG := signoff/osalume.toml
CORE_CONFIG := signoff/osalume_core.toml
MAIN_BENCHES := loop settle wake pd inrange noise oppoint buffer
PYTHON ?= python3
GDS := build/gds/osalume_core.gds

.PHONY: main test setup gds unit signoff signoff-core offset-record offset-breakdown noise-breakdown sizing load-sweep trim-sweep datasheet clean

# main benches at the typical corner, on the extracted core, one table
main: setup gds
	@$(PYTHON) scripts/main_table.py $(CONFIG) $(MAIN_BENCHES)

# unit tests, then both sign-off configurations
test: setup gds unit signoff-core signoff

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

gds: $(GDS)

$(GDS): layout/osalume_core.py analog/*.spice
	$(PYTHON) layout/osalume_core.py $(GDS)

unit:
	$(PYTHON) -m pytest -q tests

signoff-core: gds
	signoff run $(CORE_CONFIG)

signoff: gds
	signoff run $(CONFIG)

# offset under 100 mismatch samples at three corners, too long for CI
offset-record: setup gds
	for corner in tt ss_hot ff_hot_lowv; do \
		signoff sim $(CONFIG) offset --corner $$corner --samples 100 | grep -v '^row'; \
	done

# offset sigma at tt device by device, each threshold moved by its own sigma, on the
# extracted core and on the schematic
offset-breakdown: setup gds
	signoff sim $(CONFIG) offset --corner tt --samples 0 --out build/offset_breakdown/extracted | grep -v '^row'
	$(PYTHON) scripts/offset_breakdown.py build/offset_breakdown/extracted/spec/offset/tt build/offset_breakdown/extracted/moved
	signoff sim $(CONFIG) offset --corner tt --samples 0 --schematic --out build/offset_breakdown/schematic | grep -v '^row'
	$(PYTHON) scripts/offset_breakdown.py build/offset_breakdown/schematic/spec/offset/tt build/offset_breakdown/schematic/moved

# noise at 10 kHz device by device, on the schematic at ss_hot
noise-breakdown: setup
	signoff sim $(CONFIG) noise --corner ss_hot --schematic | grep -v '^row'
	$(PYTHON) scripts/noise_breakdown.py build/signoff/osalume.sim.noise/spec/noise/ss_hot build/noise_breakdown

# model over the line at every corner and range, with transistor spot checks
load-sweep: RUNS_DIR := build/signoff/osalume.sim.model/spec/model
load-sweep: WORK_DIR := build/load_sweep
load-sweep: RECORD := doc/load-sweep.md
load-sweep: PLOT := doc/plots/load_sweep.png
load-sweep: setup gds
	signoff sim $(CONFIG) model | grep -v '^row'
	$(PYTHON) model/load_sweep.py $(RUNS_DIR) $(WORK_DIR) $(RECORD) $(PLOT)

# trim DAC at every code at three corners, on the extracted core, with DNL and INL;
# signoff exits non-zero while trim_lsb is missed, so its status is left to the
# record script, which fails on any sweep that did not run in full
trim-sweep: setup gds
	-signoff sim -D trim_deck=trimsweep $(CONFIG) trim --corner tt,ff_cold,ss_hot --samples 0 > build/trim_sweep.log
	$(PYTHON) scripts/trim_sweep.py build/signoff/osalume.sim.trim/spec/trim doc/trim-sweep.md doc/plots/trim_sweep.png \
		--corners tt ff_cold ss_hot --run 'extracted core with the bias as schematic (`make trim-sweep`)'

# datasheet tables and curves from the sign-off run left in build/; RUN names that run
RUN ?= the last sign-off run of signoff/osalume.toml left in build/signoff/osalume
datasheet:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/osalume/spec doc/plots
	$(PYTHON) scripts/datasheet_table.py build/signoff/osalume/spec doc/datasheet.md --run '$(RUN)'

# macromodel sweep used to size stages 2 and 3
sizing:
	$(PYTHON) model/sizing.py

clean:
	rm -rf build
