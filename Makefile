PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/spice/%.spice)
RTL := rtl/sar_logic.sv rtl/sar_cosim.sv

.PHONY: all netlists logic layout layout_plots test check plots crossings noise-xcheck power-split clock-stop datasheet-plots clean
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

# The tests and every configuration run whole and at the same time, each
# into its own log, and the logs are printed in turn once all have ended,
# followed by the time that each signoff run took.
# OPEN exits 0, FAIL and ERROR do not.
CHECK := $(BUILD)/check

# CORE SHARES
# The time-outs count wall-clock minutes, so the three jobs must not ask for
# more cores than the machine has. The comparator's configuration and the
# tests take one core each (two tests at a time from 6 cores up), and the
# converter's configuration takes the rest.
CORES := $(shell nproc)
SMALL_CONFIGS := comparator
TEST_JOBS := $(if $(filter 0 1 2 3 4 5,$(CORES)),1,2)
LARGE_CORES := $(shell echo $$(( $(CORES) > 3 ? $(CORES) - 1 - $(TEST_JOBS) : 1 )))

check: all
	@rm -rf $(CHECK) && mkdir -p $(CHECK)
	@echo "check: $(CORES) cores, $(TEST_JOBS) for the tests, $(LARGE_CORES) for the converter's configuration"
	@TEST_JOBS=$(TEST_JOBS) tclsh tests/all.tcl > $(CHECK)/tests.log 2>&1 & jobs="$$!:tests"; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cores=$(LARGE_CORES); \
	  case " $(SMALL_CONFIGS) " in *" $$name "*) cores=1;; esac; \
	  signoff run $$config -j $$cores > $(CHECK)/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	status=0; for job in $$jobs; do \
	  wait $${job%%:*} || { status=1; echo "check: $${job#*:} failed"; } >> $(CHECK)/status.log; \
	done; \
	for job in $$jobs; do echo "== $${job#*:}"; cat $(CHECK)/$${job#*:}.log; done; \
	cat $(CHECK)/status.log 2>/dev/null; \
	echo "Minutes of each signoff run, wall clock under this run's load:"; \
	tclsh scripts/ci_times.tcl $(CONFIGS:signoff/%.toml=$(BUILD)/signoff/%) || status=1; \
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
# doc/noise_xcheck.rst. The corners run side by side, each with its own copy
# of the deck that includes its own sources file.
XCHECK_CORNERS := tt ss_cold
XCHECK := $(BUILD)/noise_xcheck

noise-xcheck: all
	@mkdir -p $(XCHECK)
	@for corner in $(XCHECK_CORNERS); do \
	  printf '%s\n' 'include = "signoff/nemra_sar.toml"' "name = \"noise_xcheck_$$corner\"" '' \
	    '[[bench]]' 'name = "comp_noise_estimate"' 'deck = "benches/comp_noise.sp"' \
	    'post = "tclsh scripts/comp_noise.tcl"' 'minutes = 10' '' \
	    '[[bench]]' 'name = "noise_xcheck"' "deck = \"$(XCHECK)/noise_xcheck.$$corner.sp\"" \
	    'post = "tclsh scripts/noise_xcheck.tcl"' 'minutes = 60' > $(XCHECK)/noise_xcheck.$$corner.toml; \
	  sed 's|build/noise_xcheck/sources.inc|$(XCHECK)/sources.'$$corner'.inc|' benches/noise_xcheck.sp \
	    > $(XCHECK)/noise_xcheck.$$corner.sp; \
	done
	@pids=""; for corner in $(XCHECK_CORNERS); do \
	  ( set -e; \
	    signoff sim $(XCHECK)/noise_xcheck.$$corner.toml comp_noise_estimate --corner $$corner --schematic \
	      --out $(XCHECK)/estimate.$$corner; \
	    tclsh scripts/noise_xcheck.tcl sources \
	      $(XCHECK)/estimate.$$corner/spec/comp_noise_estimate/$$corner/estimate.txt $(XCHECK)/sources.$$corner.inc; \
	    signoff sim $(XCHECK)/noise_xcheck.$$corner.toml noise_xcheck --corner $$corner --schematic \
	      --out $(XCHECK)/decisions.$$corner ) > $(XCHECK)/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(patsubst %,$(XCHECK)/%.log,$(XCHECK_CORNERS)); exit $$status

# Power of each block of sar_core at tt, outside CI. scripts/power_split.tcl
# writes a copy of dc_codes whose blocks draw VDD through their own ammeters.
# The figures are recorded in doc/datasheet.rst.
POWER := $(BUILD)/power

power-split: all
	tclsh scripts/power_split.tcl . $(POWER)
	@printf '%s\n' 'include = "signoff/nemra_sar.toml"' 'name = "power_split"' '' \
	  '[[bench]]' 'name = "power_split"' 'deck = "$(POWER)/power_split.sp"' 'minutes = 10' \
	  > $(POWER)/power_split.toml
	signoff sim $(POWER)/power_split.toml power_split --corner tt --out $(POWER)/run_tt

# Codes after a clock stop of N cycles in tracking at ff_hot, outside CI
# (make -j2 clock-stop). The figures are recorded in doc/datasheet.rst.
CLOCK_STOP := $(BUILD)/clock_stop
CLOCK_STOPS := 320 400 480 640 800 1600 3200

clock-stop: $(CLOCK_STOPS:%=$(CLOCK_STOP)/stop_%.txt)
	@grep -h 'clock_stop ff_hot' $^

$(CLOCK_STOP)/clock_stop.toml: | all
	@mkdir -p $(@D)
	@printf '%s\n' 'include = "signoff/nemra_sar.toml"' 'name = "clock_stop"' '' \
	  '[[bench]]' 'name = "clock_stop"' 'deck = "benches/clock_stop.sp"' 'minutes = 60' > $@

$(CLOCK_STOP)/stop_%.txt: benches/clock_stop.sp $(CLOCK_STOP)/clock_stop.toml
	signoff sim $(CLOCK_STOP)/clock_stop.toml clock_stop --corner ff_hot --at stop_cycles=$* \
	  --out $(CLOCK_STOP)/run_$* > $@.log 2>&1 || { cat $@.log; exit 1; }
	@mv $@.log $@

# Plots for the docs, outside CI. They need gnuplot (Debian gnuplot-nox).
plots: all
	signoff sim signoff/nemra_sar.toml dc_codes --corner tt --out $(BUILD)/plots
	gnuplot -e "data='$(BUILD)/plots/spec/dc_codes/tt/top_plates.txt'" scripts/plot_conversion.gp

# Curves of the datasheet, outside CI, from the last signoff run of the
# converter (make check): the model's spectrum, transfer and INL at tt and the
# comparator offsets of the tt samples.
DATASHEET_RUN := $(BUILD)/signoff/nemra_sar

datasheet-plots: layout_plots
	tclsh scripts/datasheet_plots.tcl $(DATASHEET_RUN) $(BUILD)/datasheet_plots
	gnuplot -e "data='$(BUILD)/datasheet_plots'; out='doc/plots'" scripts/datasheet_plots.gp

# Layout pictures for the docs, outside CI
layout_plots: $(LAYOUTS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: $(BUILD)/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

clean:
	rm -rf $(BUILD)
