PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/spice/%.spice)
RTL := rtl/sar_logic.sv rtl/sar_cosim.sv

.PHONY: all netlists logic test check plots crossings clean
all: netlists logic

netlists: $(NETLISTS)

# xschem exits with odd codes even on success, so the netlist itself is checked
$(BUILD)/spice/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd cells && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $*.sch > $(abspath $(@D))/$*.xschem.log 2>&1 || true
	@grep -q '^\.ends' $@ || { echo "xschem gave no netlist for $*"; cat $(@D)/$*.xschem.log; rm -f $@; exit 1; }

logic: $(BUILD)/rtl/sar_cosim.vvp

$(BUILD)/rtl/sar_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s sar_cosim $(RTL)

test: all
	tclsh tests/all.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Every configuration runs whole. OPEN exits 0, FAIL and ERROR do not.
check: test
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Each block's shortest bench at the crossings of process against passives,
# outside CI. The results are recorded in doc/crossings.rst.
CROSSING_BENCHES := comp_delay skew_delay cdac_settle boot_ron
CROSSING_CORNERS := ss_cold_passives_low ff_hot_low_supply_passives_high

crossings: all
	@mkdir -p $(BUILD)/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner \
	    --out $(BUILD)/signoff/crossings.$$bench.$$corner > $(BUILD)/crossings/$$bench.$$corner.txt 2>&1 || status=1; \
	  cat $(BUILD)/crossings/$$bench.$$corner.txt; \
	done; done; exit $$status

# Plots for the docs, outside CI. They need gnuplot (Debian gnuplot-nox).
plots: all
	signoff sim signoff/nemra_sar.toml dc_codes --corner tt --out $(BUILD)/plots
	gnuplot -e "data='$(BUILD)/plots/spec/dc_codes/tt/top_plates.txt'" scripts/plot_conversion.gp

clean:
	rm -rf $(BUILD)
