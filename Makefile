# driver28 build, tests and sign-off
PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The kit's PCell library writes each preprocessed PCell module to the temporary folder under a
# fixed name and deletes it after loading, so two KLayout runs at once (the planted faults' layout
# builds run side by side) can delete each other's file. Each copy of the project gives KLayout a
# temporary folder of its own under build/.
KLAYOUT_TMP := $(CURDIR)/build/klayout-tmp
KLAYOUT := TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz


.PHONY: all setup rtl test layout merged figures datasheet datasheet-temperature signoff calibrate blocks crossing-sweep mim-split gain-mismatch comparator-offset comparator-block crossings passband core-noise reset-test logic-test flow model-temperature model-mismatch model-cases clean

all: rtl layout test

setup:
	bash tools/setup.sh

include rtl/rtl.mk

test: rtl
	$(PYTHON) -m pytest -q tests

# the drawn core; the GDS stays in build/
layout:
	@mkdir -p build/layout $(KLAYOUT_TMP)
	$(KLAYOUT) -r layout/driver28_core.py
	$(KLAYOUT) -r layout/bias_dac.py
	$(KLAYOUT) -r layout/strongarm.py

# Magic's extraction of the drawn DAC and comparator with parallel MOS fingers merged, the netlist
# that the whole-circuit benches simulate
MERGED := bias_dac strongarm
merged: layout
	@mkdir -p build/merged
	@for cell in $(MERGED); do \
		signoff extract -D merged= signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) tools/merge_parallel.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# layout pictures for the documentation
figures: layout
	@mkdir -p doc/figures $(KLAYOUT_TMP)
	$(KLAYOUT) -r layout/pictures.py

# datasheet plots from the run folder of a whole signoff run of driver28
RUNS ?= build/signoff/driver28
datasheet:
	$(PYTHON) tools/datasheet.py rf $(RUNS)
	$(PYTHON) tools/datasheet.py compression $(RUNS)

# The temperature plot reads the model's table, so it is a step of its own that stops when the
# table has not been written yet.
MODEL_TEMPERATURE ?= build/model/temperature.csv
datasheet-temperature:
	$(PYTHON) tools/datasheet.py temperature $(MODEL_TEMPERATURE)

signoff: rtl merged
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# the drawn core, when its GDS is missing or older than its script or circuits
build/layout/driver28_core.gds: layout/driver28_core.py circuits/input_stage.spice circuits/output_stage.spice circuits/driver28_core.spice
	$(MAKE) layout

# the drawn bias DAC and comparator, when a GDS is missing or older than its script or circuit
build/layout/bias_dac.gds: layout/bias_dac.py circuits/bias_dac.spice
	$(MAKE) layout

build/layout/strongarm.gds: layout/strongarm.py circuits/strongarm.spice
	$(MAKE) layout

# The main job: calibrate and amplify at the nominal typical corner, without mismatch samples.
calibrate: rtl layout merged
	signoff sim signoff/driver28.toml function --corner tt --samples 0 --out build/calibrate
	$(PYTHON) tools/calibrate_report.py build/calibrate/spec/function/tt/command.log

# block benches that carry the design; recorded in doc/block_benches.rst, not run in CI
blocks: rtl
	sh benches/blocks/stage_corners.sh stage_gain.sp
	sh benches/blocks/stage_corners.sh core_sparams.sp
	sh benches/blocks/stage_corners.sh rppd_noise.sp tt
	sh benches/blocks/run_bias_blocks.sh all
	$(MAKE) rtl-cosim

# stage gains with gm held over the 16 crossings of the ranges, the npn and passive split, and the
# npn, rppd and MIM corners parted
crossing-sweep:
	@mkdir -p build/blocks
	cd benches/blocks && $(PYTHON) crossing_sweep.py sweep --csv ../../build/blocks/crossing_sweep.csv
	cd benches/blocks && $(PYTHON) crossing_sweep.py split --csv ../../build/blocks/crossing_split.csv
	cd benches/blocks && $(PYTHON) crossing_sweep.py parted --csv ../../build/blocks/crossing_parted.csv

# stage gains at tt and the worst parted points with one group of MIM caps, or of rppd units at
# tt, moved by its corner
mim-split:
	@mkdir -p build/blocks
	cd benches/blocks && $(PYTHON) mim_split.py --csv ../../build/blocks/mim_split.csv
	cd benches/blocks && $(PYTHON) mim_split.py --rppd 0.9 --name rppd_split

# gain at the closest code over 8 seeds, one group of devices mismatched at a time
gain-mismatch:
	sh benches/blocks/gain_mismatch.sh tt
	sh benches/blocks/gain_mismatch.sh slow_hot all
	sh benches/blocks/gain_mismatch.sh fast_cold all

# comparator offset at tt over 32 fixed seeds, mean and sample sigma; not run in CI
comparator-offset:
	sh benches/blocks/run_bias_blocks.sh offset 32

# The drawn strongarm alone on its schematic and on its extraction: the decision row without
# mismatch and with its four seeds at every corner, the offset without mismatch at every
# corner, over 16 seeds at tt and over the row's four seeds at the other corners. A missed row
# must not stop the other steps. Not run in CI.
BLOCK_JOBS ?= 2
BLOCK_CORNERS := slow_cold,slow_hot,fast_cold,fast_hot
comparator-block: build/layout/strongarm.gds
	@for netlist in schematic extracted; do \
	  flag=$$([ $$netlist = schematic ] && echo --schematic); \
	  out=build/comparator_block/$$netlist; \
	  signoff sim signoff/strongarm.toml decisions -j $(BLOCK_JOBS) $$flag --samples 0 --out $$out/decisions_nominal; \
	  signoff sim signoff/strongarm.toml decisions -j $(BLOCK_JOBS) $$flag --out $$out/decisions_seeds; \
	  signoff sim benches/comparator_block.toml offset -j $(BLOCK_JOBS) $$flag --samples 0 --out $$out/offset_nominal; \
	  signoff sim benches/comparator_block.toml offset -j $(BLOCK_JOBS) $$flag --corner tt --samples 16 --out $$out/offset_tt; \
	  signoff sim benches/comparator_block.toml offset -j $(BLOCK_JOBS) $$flag --corner $(BLOCK_CORNERS) --samples 4 --out $$out/offset_corners; \
	done

# Each block's shortest bench and the whole-circuit benches at the crossings of the ranges that
# CI leaves out. A failing step must not stop the others, so every step runs and keeps its log.
CROSSINGS_JOBS ?= 2
CROSSINGS := fast_hot_low_supply slow_devices_fast_passives fast_devices_slow_passives \
	npn_fast_rc_slow_cold_1v14 npn_slow_rc_fast_hot_1v14

crossings: rtl merged
	@mkdir -p build/crossings
	-sh benches/blocks/stage_corners.sh stage_gain.sp $(CROSSINGS) 2>&1 | tee build/crossings/stage_gain.log
	-sh benches/blocks/run_bias_blocks.sh dac_code $(CROSSINGS) 2>&1 | tee build/crossings/dac_code.log
	-signoff run benches/crossings.toml --only spec -j $(CROSSINGS_JOBS) 2>&1 | tee build/crossings/signoff.log

# passband on the extracted wiring, with 5 and 10 pH in each bypass plate lead
passband:
	$(PYTHON) benches/blocks/tune.py --corners "tt slow_cold slow_hot fast_cold fast_hot"
	$(PYTHON) benches/blocks/tune.py benches/blocks/bypass_loop.json --corners "tt slow_cold slow_hot fast_cold fast_hot"

core-noise:
	$(PYTHON) benches/blocks/tune.py --deck core_noise.sp --corners tt

# calibration logic in Icarus, alone and inside the model, and through the OpenROAD flow
reset-test:
	bash benches/logic/icarus.sh reset_test

logic-test:
	bash benches/logic/icarus.sh logic_test +params=tests/cases/model_params_tt.txt

flow:
	bash flow/run.sh

# Records that use the model, from the model bench's block runs at tt and at the corners; not
# run in CI. Results are recorded in doc/model.rst.
MODEL_JOBS ?= 3

model-temperature: rtl merged
	$(PYTHON) benches/model_records.py temperature -j $(MODEL_JOBS)

model-mismatch: rtl merged
	$(PYTHON) benches/model_records.py mismatch -j $(MODEL_JOBS)

model-cases: rtl merged
	$(PYTHON) benches/model_records.py cases -j $(MODEL_JOBS)

clean:
	rm -rf build
