# Seaglass-rx build and checks

LEAVES := rx_term rx_ctle rx_cml_buffer rx_track_hold rx_comparator \
          rx_ref_ladder rx_clock_buffer rx_bias
BUILD  := build
CONFIG := signoff/seaglass_rx.toml
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x \
          --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist model test lane signoff clean

all: netlist model

# leaf netlists for signoff
netlist: $(LEAVES:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

# receiver model
model:
	$(MAKE) -C model rx_model

# project tests, then the whole signoff run
test: netlist model
	tclsh tests/run.tcl
	signoff run $(CONFIG)

# one bench at typical
lane: netlist model
	signoff sim $(CONFIG) lane --corner tt

clean:
	rm -rf $(BUILD)
	$(MAKE) -C model clean
