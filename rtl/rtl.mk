rtl_default_goal := $(.DEFAULT_GOAL)

RTL_SOURCES := rtl/ldo_ctrl.sv
RTL_BUILD := build/rtl
COSIM_BUILD := build/cosim
COSIM_LIBRARY := $(COSIM_BUILD)/ldo_ctrl_cosim.so
LOGIC_BENCH := $(RTL_BUILD)/logic_obj/ldo_ctrl_tb
RTL_JOBS := 2

.PHONY: cosim cosim-smoke logic-test reset-test reset-fault logic-figures

# d_cosim library
cosim: $(COSIM_LIBRARY)

# vlnggen names its output after the first source ending in .v, so the wrapper is linked under that name.
# it also exits 0 when Verilator fails, hence the check for the library afterwards.
# without --x-initial-edge a reset held low from time 0 acts only at the first clock edge,
# and run stays low until then, which can leave the gated clock stopped.
$(COSIM_LIBRARY): rtl/ldo_ctrl_cosim.sv $(RTL_SOURCES) rtl/rtl.mk
	@rm -rf $(COSIM_BUILD)
	@mkdir -p $(COSIM_BUILD)
	@ln -s ../../rtl/ldo_ctrl_cosim.sv $(COSIM_BUILD)/ldo_ctrl_cosim.v
	@cd $(COSIM_BUILD) && ngspice vlnggen -- -sv --x-initial-edge --top-module ldo_ctrl_cosim --build-jobs $(RTL_JOBS) \
		ldo_ctrl_cosim.v ../../rtl/ldo_ctrl.sv > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -30 $(COSIM_BUILD)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

# the smoke deck names the library relative to the project root
cosim-smoke: $(COSIM_LIBRARY)
	@ngspice -b tb/logic/cosim_smoke.sp > $(COSIM_BUILD)/smoke.log 2>&1 || { tail -30 $(COSIM_BUILD)/smoke.log; exit 1; }
	@grep -E '^[a-z_0-9]+ += ' $(COSIM_BUILD)/smoke.log
	@grep -q '^climb_lsb_per_clock = 16$$' $(COSIM_BUILD)/smoke.log || { echo "code did not climb by 16 per clock"; exit 1; }

# self-checking bench
$(LOGIC_BENCH): tb/logic/ldo_ctrl_tb.sv $(RTL_SOURCES) rtl/rtl.mk
	@mkdir -p $(RTL_BUILD)
	@verilator --binary --timing --x-initial-edge -Wall --build-jobs $(RTL_JOBS) --Mdir $(RTL_BUILD)/logic_obj \
		--top-module ldo_ctrl_tb -o ldo_ctrl_tb tb/logic/ldo_ctrl_tb.sv $(RTL_SOURCES) \
		> $(RTL_BUILD)/logic_build.log 2>&1 || { tail -30 $(RTL_BUILD)/logic_build.log; exit 1; }

logic-test: $(LOGIC_BENCH)
	@$(LOGIC_BENCH) +case_dir=tests/cases > $(RTL_BUILD)/logic_run.log 2>&1; \
		status=$$?; grep -E '^(FAIL|[a-z_]+ = )' $(RTL_BUILD)/logic_run.log; exit $$status

# reset with unknown inputs in Icarus
reset-test:
	@mkdir -p $(RTL_BUILD)
	@iverilog -g2012 -o $(RTL_BUILD)/reset.vvp tb/logic/ldo_ctrl_reset_tb.sv $(RTL_SOURCES)
	@vvp -n $(RTL_BUILD)/reset.vvp > $(RTL_BUILD)/reset.log 2>&1 || { cat $(RTL_BUILD)/reset.log; exit 1; }
	@grep -E '^(error|unknown output|[a-z_]+ = )' $(RTL_BUILD)/reset.log
	@grep -q '^unknown_outputs = 0$$' $(RTL_BUILD)/reset.log

# figures for sign-off: failed checks and unknown outputs are figures, so only a bench that did not run fails here
logic-figures: $(LOGIC_BENCH)
	@mkdir -p $(RTL_BUILD)
	@$(LOGIC_BENCH) +case_dir=tests/cases > $(RTL_BUILD)/logic_run.log 2>&1; \
		grep -E '^[a-z_]+ = ' $(RTL_BUILD)/logic_run.log; grep -q '^failures = [0-9]' $(RTL_BUILD)/logic_run.log
	@iverilog -g2012 -o $(RTL_BUILD)/reset.vvp tb/logic/ldo_ctrl_reset_tb.sv $(RTL_SOURCES)
	@vvp -n $(RTL_BUILD)/reset.vvp > $(RTL_BUILD)/reset.log 2>&1; \
		grep -E '^[a-z_]+ = ' $(RTL_BUILD)/reset.log; grep -q '^unknown_outputs = [0-9]' $(RTL_BUILD)/reset.log

# the reset test must catch a register left out of reset, planted in a copy
reset-fault:
	@rm -rf $(RTL_BUILD)/fault
	@mkdir -p $(RTL_BUILD)/fault/rtl
	@cp $(RTL_SOURCES) $(RTL_BUILD)/fault/rtl/
	@patch -s -p1 -d $(RTL_BUILD)/fault < tests/faults/ldo_ctrl_park_reset.patch
	@iverilog -g2012 -o $(RTL_BUILD)/fault/reset.vvp tb/logic/ldo_ctrl_reset_tb.sv $(RTL_BUILD)/fault/rtl/ldo_ctrl.sv
	@vvp -n $(RTL_BUILD)/fault/reset.vvp > $(RTL_BUILD)/fault/reset.log 2>&1 || { cat $(RTL_BUILD)/fault/reset.log; exit 1; }
	@sed -n 's/^unknown_outputs = /planted_unknown_outputs = /p' $(RTL_BUILD)/fault/reset.log
	@grep -q '^unknown_outputs = [1-9]' $(RTL_BUILD)/fault/reset.log || { echo "the planted fault went unseen"; exit 1; }

.DEFAULT_GOAL := $(rtl_default_goal)
