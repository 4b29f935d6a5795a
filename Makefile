PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/spice/%.spice)
RTL := rtl/sar_logic.sv rtl/sar_cosim.sv

.PHONY: all netlists logic layout layout_plots test check plots crossings noise-xcheck clean
all: netlists logic layout

netlists: $(NETLISTS)

# xschem exits with odd codes even on success, so the netlist itself is checked
$(BUILD)/spice/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	cd cells && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $*.sch > $(abspath $(@D))/$*.xschem.log 2>&1 || true
	@grep -q '^\.ends' $@ || { echo "xschem gave no netlist for $*"; cat $(@D)/$*.xschem.log; rm -f $@; exit 1; }

LAYOUTS := comparator skew_cell

layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

# Magic's exit code says nothing, so the GDS itself is checked
$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.magic.log 2>&1 || true
	@test -s $@ || { echo "magic gave no layout for $*"; cat $(@D)/$*.magic.log; exit 1; }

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

# Transient cross-check of comp_noise, outside CI. The figures are recorded in
# doc/noise_xcheck.rst. The corners run one after the other, because the
# deck includes the one sources file.
XCHECK_CORNERS := tt ss_cold
XCHECK := $(BUILD)/noise_xcheck

noise-xcheck: all
	@mkdir -p $(XCHECK)
	@printf '%s\n' 'include = "signoff/nemra_sar.toml"' 'name = "noise_xcheck"' '' \
	  '[[bench]]' 'name = "comp_noise_estimate"' 'deck = "benches/comp_noise.sp"' \
	  'post = "tclsh scripts/comp_noise.tcl"' 'minutes = 10' '' \
	  '[[bench]]' 'name = "noise_xcheck"' 'deck = "benches/noise_xcheck.sp"' \
	  'post = "tclsh scripts/noise_xcheck.tcl"' 'minutes = 60' > $(XCHECK)/noise_xcheck.toml
	@set -e; for corner in $(XCHECK_CORNERS); do \
	  signoff sim $(XCHECK)/noise_xcheck.toml comp_noise_estimate --corner $$corner --schematic \
	    --out $(XCHECK)/estimate.$$corner; \
	  tclsh scripts/noise_xcheck.tcl sources \
	    $(XCHECK)/estimate.$$corner/spec/comp_noise_estimate/$$corner/estimate.txt $(XCHECK)/sources.inc; \
	  signoff sim $(XCHECK)/noise_xcheck.toml noise_xcheck --corner $$corner --schematic \
	    --out $(XCHECK)/decisions.$$corner; \
	done

# Plots for the docs, outside CI. They need gnuplot (Debian gnuplot-nox).
plots: all
	signoff sim signoff/nemra_sar.toml dc_codes --corner tt --out $(BUILD)/plots
	gnuplot -e "data='$(BUILD)/plots/spec/dc_codes/tt/top_plates.txt'" scripts/plot_conversion.gp

# Layout pictures for the docs, outside CI
layout_plots: $(LAYOUTS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: $(BUILD)/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

clean:
	rm -rf $(BUILD)
