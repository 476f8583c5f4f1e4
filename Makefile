# driver28 build, tests and sign-off
PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl test signoff calibrate blocks gain-mismatch passband core-noise clean

all: rtl test

setup:
	bash tools/setup.sh

include rtl/rtl.mk

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# the main job: calibrate and amplify at the typical corner
calibrate: rtl
	signoff sim signoff/driver28.toml function --corner tt

# block benches that carry the design; recorded in doc/block_benches.rst, not run in CI
blocks: rtl
	sh benches/blocks/stage_corners.sh stage_gain.sp
	sh benches/blocks/stage_corners.sh core_sparams.sp
	sh benches/blocks/stage_corners.sh rppd_noise.sp tt
	sh benches/blocks/run_bias_blocks.sh all
	$(MAKE) rtl-cosim

# gain at the closest code over 8 seeds, one group of devices mismatched at a time
gain-mismatch:
	sh benches/blocks/gain_mismatch.sh tt
	sh benches/blocks/gain_mismatch.sh slow_hot all
	sh benches/blocks/gain_mismatch.sh fast_cold all

# passband on the extracted wiring, with 5 and 10 pH in each bypass plate lead
passband:
	$(PYTHON) benches/blocks/tune.py --corners "tt slow_cold slow_hot fast_cold fast_hot"
	$(PYTHON) benches/blocks/tune.py benches/blocks/bypass_loop.json --corners "tt slow_cold slow_hot fast_cold fast_hot"

core-noise:
	$(PYTHON) benches/blocks/tune.py --deck core_noise.sp --corners tt

clean:
	rm -rf build
