# Seaglass-rx build and checks

LEAVES := rx_term rx_ctle rx_cml_buffer rx_track_hold rx_comparator \
          rx_ref_ladder rx_clock_buffer rx_bias
BUILD  := build
CONFIG := signoff/seaglass_rx.toml
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x \
          --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist model trainer venv test lane flow signoff margin-scan clean

all: netlist model trainer venv

# leaf netlists for signoff
netlist: $(LEAVES:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

# receiver model
model:
	$(MAKE) -C model rx_model

# RTL trainer: the logic built by Verilator, closed around the model's sources
TRAINER         := $(BUILD)/verilator/rx_trainer
MODEL_LIBRARY   := $(addprefix model/,params.cpp analog.cpp logic.cpp measure.cpp)
TRAINER_SOURCES := tb/rx_trainer.cpp tb/logic_loop.cpp tb/logic_measure.cpp $(MODEL_LIBRARY)
TRAINER_HEADERS := tb/logic_loop.hpp tb/logic_measure.hpp $(wildcard model/*.hpp)
RTL             := $(sort $(wildcard rtl/*.sv))

trainer: $(TRAINER)

$(TRAINER): $(RTL) $(TRAINER_SOURCES) $(TRAINER_HEADERS)
	@mkdir -p $(dir $@)
	verilator --cc --exe --build -O2 -j 2 -Wno-fatal --top-module rx_logic \
	    -Mdir $(dir $@) -o $(notdir $@) \
	    -CFLAGS "-O2 -std=c++17 -I$(abspath model) -I$(abspath tb)" \
	    $(abspath $(RTL) $(TRAINER_SOURCES)) > $(dir $@)build.log 2>&1 \
	    || { echo "trainer: Verilator build failed, see $(dir $@)build.log"; rm -f $@; exit 1; }
	@test -x $@ || { echo "trainer: the Verilator build left no $@"; exit 1; }

# Python packages for the IBIS and AMI views, pinned, in a folder of the build
PYTHON     ?= $(or $(PYTHON_EXE),python3)
VENV       := $(BUILD)/venv
PYIBIS_AMI := pyibis-ami==10.1.0

venv: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q $(PYIBIS_AMI)
	$(VENV)/bin/python -c "import pyibisami"
	touch $@

# Project tests, then the whole signoff run at one job a core
CORES := $(shell nproc 2>/dev/null || echo 1)
JOBS  := $(CORES)

test: netlist model trainer venv
	tclsh tests/run.tcl
	signoff run $(CONFIG) -j $(JOBS)

# one bench at typical
lane: netlist model trainer
	signoff sim $(CONFIG) lane --corner tt

# logic through the OpenROAD flow, both Liberty corners
flow:
	signoff sim $(CONFIG) flow --out $(BUILD)/flow

# wire-factor scan at the hot corners, hours of CPU, outside CI
# The sim's exit code is kept past the pipe and given last, because rows missed
# at the larger factors make it non-zero and the table and plot are still wanted.
SCAN         := $(BUILD)/margin_scan
SCAN_BENCHES := lane sndr model track_hold comparator clock_buffer sub_adc
SCAN_COMMAND := signoff sim $(CONFIG) $(SCAN_BENCHES) --corner ss_hot,ff_hot \
                --at wire=1,1.5,2,3 --out $(SCAN)/sim

margin-scan: netlist model trainer
	@mkdir -p $(SCAN)
	@echo "margin-scan: $(SCAN_COMMAND)"
	@{ $(SCAN_COMMAND); echo $$? > $(SCAN)/status; } | tee $(SCAN)/printed.txt
	tclsh doc/tools/margin_scan.tcl -command "$(SCAN_COMMAND)" \
	    -printed $(SCAN)/printed.txt $(SCAN)/sim/spec/values.csv
	tclsh doc/plots/margin_scan_wire.tcl -printed $(SCAN)/printed.txt \
	    $(SCAN)/sim/spec/values.csv
	@status=$$(cat $(SCAN)/status); [ "$$status" = 0 ] || \
	    { echo "margin-scan: signoff sim exited $$status, a row was missed or a run failed"; exit $$status; }

clean:
	rm -rf $(BUILD)
	$(MAKE) -C model clean
