# Icarus image of the calibration logic for ngspice d_cosim

RTL_DIR ?= rtl
RTL_BUILD ?= build/rtl
IVERILOG ?= iverilog
VERILATOR ?= verilator
NGSPICE ?= ngspice

RTL_COSIM_SOURCES := $(RTL_DIR)/calibration_sar_cosim.sv $(RTL_DIR)/calibration_sar.sv
RTL_COSIM_IMAGE := $(RTL_BUILD)/calibration_sar_cosim.vvp
RTL_COSIM_RUN := $(RTL_BUILD)/sar_cosim

.PHONY: rtl rtl-lint rtl-cosim rtl-clean

rtl: $(RTL_COSIM_IMAGE)

$(RTL_COSIM_IMAGE): $(RTL_COSIM_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s calibration_sar_cosim -o $@ $(RTL_COSIM_SOURCES)

rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module calibration_sar_cosim $(RTL_COSIM_SOURCES)

# wiring check, run beside a link to the image
rtl-cosim: $(RTL_COSIM_IMAGE)
	@mkdir -p $(RTL_COSIM_RUN)
	cp benches/blocks/sar_cosim.sp $(RTL_COSIM_RUN)/
	ln -sf $(abspath $(RTL_COSIM_IMAGE)) $(RTL_COSIM_RUN)/calibration_sar_cosim.vvp
	test -r $(RTL_COSIM_RUN)/calibration_sar_cosim.vvp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RTL_COSIM_RUN)/
	echo "set num_threads=1" >> $(RTL_COSIM_RUN)/.spiceinit
	cd $(RTL_COSIM_RUN) && PDK=ihp-sg13g2 $(NGSPICE) -b sar_cosim.sp > sar_cosim.log 2>&1
	grep -E "^(code_[0-9]|done_ns|failures) =" $(RTL_COSIM_RUN)/sar_cosim.log
	grep -q "^failures = 0$$" $(RTL_COSIM_RUN)/sar_cosim.log

rtl-clean:
	rm -rf $(RTL_BUILD)
