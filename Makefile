PYTHON ?= python3
BUILD := build

.PHONY: all gmid cosim gds layout-png test signoff typical startup-cal clean

all: gmid cosim gds

# GM/ID TABLES
gmid: $(BUILD)/gmid/nmos_tt.csv

$(BUILD)/gmid/nmos_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build --out $(BUILD)/gmid

# TRIM LOGIC FOR D_COSIM
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
COSIM_SOURCES := cosim/trim_logic.sv rtl/trim_sar.sv

cosim: $(BUILD)/cosim/trim_logic.so

# vlnggen names the library after the first .v source, so a SystemVerilog-only build comes out as .so and is renamed.
$(BUILD)/cosim/trim_logic.so: $(COSIM_SOURCES)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -- $(VLNGGEN) --top-module trim_logic --build-jobs 1 -Wall $(abspath $(COSIM_SOURCES)) </dev/null
	mv $(BUILD)/cosim/.so $@

# CORE LAYOUT
gds: $(BUILD)/gds/core.gds

$(BUILD)/gds/core.gds: layout/core.py
	$(PYTHON) layout/core.py $@

layout-png: doc/core-layout.png

doc/core-layout.png: $(BUILD)/gds/core.gds layout/render.py
	$(PYTHON) layout/render.py $< $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/digra.toml

typical: all
	signoff sim signoff/digra.toml function --corner tt

# Calibration from power-up, run by hand (about 40 CPU minutes a sample); not part of CI
CORNER ?= ff_hot
startup-cal: all
	signoff sim signoff/design.toml startup_cal --corner $(CORNER) --samples 2

clean:
	rm -rf $(BUILD) spec
