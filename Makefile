# Mysplin build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlist rtl layout layout-png test check demo clean

all: netlist rtl layout

netlist: $(NETLISTS)

rtl: $(BUILD)/rtl/mysplin_cosim.vvp

# Compile the controller for d_cosim
$(BUILD)/rtl/mysplin_cosim.vvp: rtl/mysplin_cosim.sv rtl/mysplin_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Netlist each leaf as a subcircuit; HOME/.xschem must exist or xschem can exit 1 with no netlist
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; cat $(@D)/$*.log; exit 1; }

# Compare each drawn leaf with the netlist of its former generated schematic
REDRAWN := ota bias gainnet thermdac finedac comparator
.PHONY: redraw-check
redraw-check: $(REDRAWN:%=$(BUILD)/xschem/%.spice)
	@mkdir -p $(BUILD)/redraw; status=0; for cell in $(REDRAWN); do rm -f $(BUILD)/redraw/$$cell.out; \
	  netgen -batch lvs "tests/cases/$${cell}_generated.spice $$cell" "$(BUILD)/xschem/$$cell.spice $$cell" \
	    $(PDK_ROOT)/$(PDK)/libs.tech/netgen/$(PDK)_setup.tcl $(BUILD)/redraw/$$cell.out > $(BUILD)/redraw/$$cell.log 2>&1; \
	  if grep -q "Circuits match uniquely" $(BUILD)/redraw/$$cell.out; then \
	    echo "$$cell: the drawn schematic matches the generated netlist"; \
	  else \
	    echo "$$cell: netlists differ"; tail -n 20 $(BUILD)/redraw/$$cell.out $(BUILD)/redraw/$$cell.log; status=1; \
	  fi; \
	done; exit $$status

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
JOBS ?= 8
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high
CROSSING_BENCHES := bias_ramp ota_loop ota_step refbuf_loop thermdac_levels convert
CROSSING_SAMPLED := offset ota_psrr
.PHONY: crossings
crossings: all
	@mkdir -p $(BUILD); status=0; \
	signoff sim signoff/crossings/mysplin.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  -j $(JOBS) --out $(BUILD)/crossings > $(BUILD)/crossings.txt 2>&1 || status=1; \
	signoff sim signoff/crossings/mysplin.toml $(CROSSING_SAMPLED) --corner $(CROSSINGS) --samples 2 \
	  -j $(JOBS) --out $(BUILD)/crossings_sampled >> $(BUILD)/crossings.txt 2>&1 || status=1; \
	cat $(BUILD)/crossings.txt; exit $$status

# Drawn cells. Magic exits 0 even when its script fails, so the log is read.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN := ota thermdac refbuf

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > $(@D)/$*.log 2>&1 || { tail -20 $(@D)/$*.log; exit 1; }
	@grep '^$*: ' $(@D)/$*.log || { grep -i -e 'error' -e 'failed' $(@D)/$*.log | tail -5; exit 1; }
	@grep -e '^centroids of' -e '^mirror of' -e '^extracted devices' $(@D)/$*.log || true
	@test -s $@

# Pictures of the drawn layouts for the documents
layout-png: layout
	@for cell in $(DRAWN); do \
	  $${PYTHON_EXE:-python3} layout/layout_png.py $(BUILD)/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# Measurement tests
test:
	python3 -m pytest -q tests

# Tests, then the whole sign-off of every configuration, then the open items
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all test
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Offset of many fixed-seed samples at tt, outside CI, with the contributors of the raw offset
OFFSET_SAMPLES ?= 200
OFFSET_JOBS ?= 8
OFFSET_RUN := $(BUILD)/offset$(OFFSET_SAMPLES)

.PHONY: offset200
offset200: netlist
	-signoff sim signoff/mysplin.toml offset --corner tt --samples $(OFFSET_SAMPLES) -j $(OFFSET_JOBS) --out $(OFFSET_RUN)
	SPICE_USERINIT_DIR=$(abspath $(OFFSET_RUN))/spice python3 benches/offset_sensitivity.py \
	  $(OFFSET_RUN)/spec/offset/tt_sample_1 $(OFFSET_RUN)/sensitivity --jobs 2 > $(OFFSET_RUN)/sensitivity.txt
	python3 -m mysplin.offset_summary $(OFFSET_RUN)/spec/offset $(OFFSET_RUN)/sensitivity.txt $(OFFSET_SAMPLES) \
	  > $(BUILD)/offset$(OFFSET_SAMPLES)_results.txt; status=$$?; cat $(BUILD)/offset$(OFFSET_SAMPLES)_results.txt; exit $$status

# One typical conversion in each end segment of map 8/28/56
demo: all
	signoff sim signoff/mysplin.toml convert --corner tt

clean:
	rm -rf $(BUILD)
