# ----------------------------------------------------------------------------
# rtl.mk      Lint, synthesis, tests and cosimulation of the logic
# ----------------------------------------------------------------------------

RTL_TOP     = amidrift_ctrl
RTL_SOURCES = $(sort $(wildcard rtl/*.sv))
RTL_BUILD   = $(BUILD)/rtl
RTL_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
COSIM_BUILD = $(BUILD)/cosim

.PHONY: rtl-check rtl-lint rtl-synth rtl-reset rtl-preset cosim

rtl-check: rtl-lint rtl-synth rtl-preset

# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------
rtl-lint:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)

# ----------------------------------------------------------------------------
# Synthesis to sg13g2_stdcell, typical Liberty
# ----------------------------------------------------------------------------
# Any latch after synth, or any cell left unmapped after dfflibmap and abc,
# makes yosys exit non-zero.
RTL_YOSYS = read_slang $(RTL_SOURCES) --top $(RTL_TOP); \
  hierarchy -check -top $(RTL_TOP); \
  synth -top $(RTL_TOP) -flatten; \
  select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH* t:$$_DLATCHSR*; \
  dfflibmap -liberty $(RTL_LIBERTY); \
  abc -liberty $(RTL_LIBERTY); \
  opt_clean -purge; \
  select -assert-none t:$$*; \
  tee -o $(RTL_BUILD)/stat.txt stat -liberty $(RTL_LIBERTY); \
  write_verilog -noattr $(RTL_BUILD)/$(RTL_TOP).v.tmp

rtl-synth: $(RTL_BUILD)/$(RTL_TOP).v
	@awk '$$NF == "cells" { print "rtl_cells = " $$1 }' $(RTL_BUILD)/stat.txt
	@awk '/of which used for sequential/ { next } /Chip area/ { print "rtl_area_um2 = " $$NF }' $(RTL_BUILD)/stat.txt

$(RTL_BUILD)/$(RTL_TOP).v: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -p '$(RTL_YOSYS)' > /dev/null
	@mv $@.tmp $@

# ----------------------------------------------------------------------------
# Reset test in Icarus
# ----------------------------------------------------------------------------
# The RTL carries no timescale of its own and takes the testbench's, which
# Icarus would otherwise report for every module.
rtl-reset: $(RTL_BUILD)/reset_tb.vvp
	vvp -n $<

$(RTL_BUILD)/reset_tb.vvp: rtl/tests/reset_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o $@ $< $(RTL_SOURCES)

# ----------------------------------------------------------------------------
# VD preset code in Icarus
# ----------------------------------------------------------------------------
rtl-preset: $(RTL_BUILD)/preset_tb.vvp
	vvp -n $<

$(RTL_BUILD)/preset_tb.vvp: rtl/tests/preset_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s preset_tb -o $@ $< $(RTL_SOURCES)

# ----------------------------------------------------------------------------
# Controller for ngspice d_cosim (bench/decks/ctrl.sp)
# ----------------------------------------------------------------------------
cosim: $(COSIM_BUILD)/ctrl_cosim.vvp

$(COSIM_BUILD)/ctrl_cosim.vvp: bench/cosim/ctrl_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s ctrl_cosim -o $@ $< $(RTL_SOURCES)
