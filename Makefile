PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists array cosim layout test unit signoff convert clean

all: netlists array cosim layout

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym) $(SCHEMATICS)
	@mkdir -p $(@D)
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# GENERATED ARRAY
array: cells/sar_dac.spice

cells/sar_dac.spice: cells/sar_dac.py
	$(PYTHON) cells/sar_dac.py $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/sar_dac.gds

build/layout/sar_dac.gds: layout/sar_dac.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > sar_dac.log 2>&1 < /dev/null
	@grep -q '^sar_dac.gds written' $(@D)/sar_dac.log || { tail -20 $(@D)/sar_dac.log; exit 1; }

# LOGIC FOR D_COSIM
cosim: build/cosim/sar_logic.vvp

build/cosim/sar_logic.vvp: rtl/sar_logic.sv rtl/sar_logic_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/sar_logic_cosim.sv rtl/sar_logic.sv

# LAYOUT RULES
.PHONY: rules
rules: layout
	@ls build/layout/*.gds >/dev/null 2>&1 || { echo "rules: build/layout/ holds no GDS" >&2; exit 1; }
	$(PYTHON) -m trimsar.layout_rules build/layout/*.gds

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/trimsar.toml
	signoff run signoff/sar_dac.toml

test: all unit rules signoff

# A missed row still lets the codes print, and grep fails when the bench printed none.
convert: all
	rm -rf build/convert
	-signoff sim signoff/trimsar.toml converter --corner tt --out build/convert
	@grep -E '^(trim_code|input)' build/convert/spec/converter/tt/command.log

# CORNER CROSSINGS
# Kept out of CI. Every run goes ahead when an earlier one misses a row, and the target fails if
# any did.
CROSSINGS := slow_cold,fast_hot_low,slow_cold_bcs,fast_hot_wcs,fast_hot_low_wcs

.PHONY: crossings
crossings: all
	rm -rf build/crossings
	status=0; \
	signoff sim crossings/trimsar.toml sampler droop comparator_noise comparator --corner $(CROSSINGS) \
		--samples 0 -j 3 --out build/crossings/blocks || status=1; \
	signoff sim crossings/trimsar.toml comparator --corner ss_cold \
		--samples 0 -j 3 --out build/crossings/comparator_ss_cold || status=1; \
	signoff sim crossings/sar_dac.toml dac --corner $(CROSSINGS),ss_cold \
		--samples 0 -j 3 --out build/crossings/dac || status=1; \
	exit $$status

# LINEARITY OF THE MODEL
# Kept out of CI. Every sample measures its own blocks at its corner, and build/linearity gets the
# figures of every sample (samples.csv) and each sample's DNL and INL. A sample that misses a row
# still leaves its figures, and the target fails.
comma := ,
LINEARITY_CORNERS ?= tt,ss_cold,ff_hot
LINEARITY_SAMPLES ?= 20
LINEARITY_DIR ?= build/linearity
LINEARITY_JOBS ?= 3

.PHONY: linearity
linearity: all
	rm -rf $(LINEARITY_DIR)
	status=0; \
	signoff sim linearity/trimsar.toml linearity --corner $(LINEARITY_CORNERS) --samples $(LINEARITY_SAMPLES) \
		-j $(LINEARITY_JOBS) --out $(LINEARITY_DIR)/runs || status=1; \
	$(PYTHON) benches/linearity.py --collect $(LINEARITY_DIR)/runs $(LINEARITY_DIR) \
		--expect $(shell echo $$(( $(LINEARITY_SAMPLES) * $(words $(subst $(comma), ,$(LINEARITY_CORNERS))) ))) \
		|| status=1; \
	exit $$status

# POWER BY BLOCK
# Kept out of CI. The converter bench at tt with each block on its own supply source, for the
# datasheet's power table.
.PHONY: power-blocks
power-blocks: all
	rm -rf build/power_blocks
	signoff sim datasheet/trimsar.toml power_blocks --corner tt -j 1 --out build/power_blocks
	@grep -E '^[a-z_]+_power_nw' build/power_blocks/spec/power_blocks/tt/command.log

clean:
	rm -rf build
