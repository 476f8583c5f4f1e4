# driver28 build, tests and sign-off
PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl test signoff calibrate blocks clean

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

clean:
	rm -rf build
