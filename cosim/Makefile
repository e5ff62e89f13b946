# Loop logic co-simulation library

ROOT        := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD       := $(ROOT)/build/cosim
SHIM        := $(BUILD)/shim
NGSPICE     ?= ngspice
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)

SOURCES := $(ROOT)/cosim/veera_cosim.sv $(wildcard $(ROOT)/rtl/*.sv)
LIBRARY := $(BUILD)/veera_cosim.so

.PHONY: all lint clean
all: $(LIBRARY)

lint:
	verilator --lint-only -Wall --top-module veera_loop_logic $(ROOT)/rtl/*.sv
	verilator --lint-only -Wall --top-module veera_logic $(ROOT)/rtl/*.sv
	verilator --lint-only -Wall --top-module veera_cosim $(SOURCES)

# The stock shim never hands sim_args to Verilator, so $value$plusargs
# would see nothing. It also frees the Verilator context at the end of
# setup. Patch a copy to keep the context and pass sim_args to it.
$(SHIM)/verilator_shim.cpp: $(NGSPICE_SRC)/verilator_shim.cpp
	@echo "cosim: patching the d_cosim shim from $(NGSPICE_SRC)"
	rm -rf $(SHIM)
	mkdir -p $(SHIM)
	ln -s $(NGSPICE_SRC)/ngspice $(SHIM)/ngspice
	cp $(NGSPICE_SRC)/verilator_main.cpp $(SHIM)/
	sed -e 's|const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};|VerilatedContext *contextp = new VerilatedContext; contextp->commandArgs(static_cast<int>(pinfo->sim_argc), const_cast<const char **>(pinfo->sim_argv));|' \
	    -e 's|new Vlng{contextp.get()}|new Vlng{contextp}|' \
	    $< > $@.tmp
	grep -q 'commandArgs(static_cast<int>(pinfo->sim_argc)' $@.tmp
	grep -q 'new Vlng{contextp}' $@.tmp
	mv $@.tmp $@

# vlnggen names its output after the first .v file it is given, so the
# wrapper is linked in under that extension and -sv keeps it SystemVerilog.
# The RTL has no delays, and --timing without them leaves vlnggen looking
# for an object Verilator never builds, so it is left out.
$(LIBRARY): $(SOURCES) $(SHIM)/verilator_shim.cpp
	@echo "cosim: building $@"
	rm -rf $(BUILD)/veera_cosim_obj_dir $(BUILD)/veera_cosim.v $@
	ln -s $(ROOT)/cosim/veera_cosim.sv $(BUILD)/veera_cosim.v
	printf 'setcs sourcepath = ( %s $$sourcepath )\n' $(SHIM) > $(BUILD)/.spiceinit
	cd $(BUILD) && $(NGSPICE) vlnggen -- -sv -Wall --top-module veera_cosim \
	    veera_cosim.v $(wildcard $(ROOT)/rtl/*.sv) > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 $(BUILD)/vlnggen.log; echo "cosim: no library built"; exit 1; }
	@echo "cosim: built $@"

clean:
	rm -rf $(SHIM) $(BUILD)/veera_cosim_obj_dir $(BUILD)/veera_cosim.v $(BUILD)/veera_cosim.so \
	    $(BUILD)/.spiceinit $(BUILD)/vlnggen.log $(BUILD)/smoke_defaults.sp
