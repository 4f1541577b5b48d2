PYTHON ?= python3
BUILD := build

.PHONY: power-blocks plots trim-chips trim-cases input-cm all gmid cosim gds layout-png test signoff typical startup-cal crossed-corners band-sweep clean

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

# The drawn core's configuration runs beside the channel's, so its three sfdr runs overlap the channel's 24 trim
# runs; for the first 20 minutes the two together run eleven simulations on eight cores.
# CI runs every configuration in signoff/ whole; a new one must be added here.
CONFIGURATIONS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
signoff: all
	test "$(CONFIGURATIONS)" = "signoff/core.toml signoff/digra.toml" || { echo "signoff/ holds configurations that this target does not run: $(CONFIGURATIONS)"; exit 1; }
	mkdir -p $(BUILD)
	( signoff run -j 8 signoff/digra.toml > $(BUILD)/signoff-digra.log 2>&1; echo $$? > $(BUILD)/signoff-digra.status ) & \
	( signoff run -j 3 signoff/core.toml > $(BUILD)/signoff-core.log 2>&1; echo $$? > $(BUILD)/signoff-core.status ) & \
	wait
	cat $(BUILD)/signoff-digra.log $(BUILD)/signoff-core.log
	test "$$(cat $(BUILD)/signoff-digra.status)" = 0 && test "$$(cat $(BUILD)/signoff-core.status)" = 0

typical: all
	signoff sim signoff/digra.toml function --corner tt

# Calibration from power-up, run by hand (about 40 CPU minutes a sample); not part of CI
CORNER ?= ff_hot
startup-cal: all
	signoff sim hand/design.toml startup_cal --corner $(CORNER) --samples 2 --out $(BUILD)/startup/$(CORNER)
	signoff sim hand/design.toml startup_cal_early --corner $(CORNER) --samples 2 --out $(BUILD)/startup/$(CORNER)-early

# Offsets after trim with LFSR chips, steady chips and the sfdr pattern, 8 samples, run by hand; not part of CI
trim-chips: all
	signoff sim hand/design.toml trim_chips --corner $(CORNER) --out $(BUILD)/trim_chips/$(CORNER)

# Trim on transistors with a second carrier at 5 MHz, with RST_N released at four phases of a window and with an
# 8 ns RST_N pulse in the search, two mismatch samples each at CORNER, run by hand; not part of CI
RELEASE_PHASES := 0.25,8,15.75,24
trim-cases: all
	signoff sim hand/design.toml trim_second_carrier trim_pulse --corner $(CORNER) --samples 2 -j 4 --out $(BUILD)/trim_cases/$(CORNER)
	signoff sim hand/design.toml trim_release --corner $(CORNER) --samples 2 --at release_ns=$(RELEASE_PHASES) -j 8 --out $(BUILD)/trim_cases/$(CORNER)-release

# function (nominal) and trim (SAMPLES mismatch samples) at input common modes of 0.30 and 0.40 V, at ss_cold and ff_hot, run by
# hand; not part of CI
SAMPLES ?= 8
input-cm: all
	for corner in ss_cold ff_hot; do \
	  signoff sim hand/design.toml function_cm --corner $$corner --at input_cm=0.30,0.40 --samples 0 --out $(BUILD)/input_cm/$$corner-function && \
	  signoff sim hand/design.toml trim_cm --corner $$corner --at input_cm=0.30,0.40 --samples $(SAMPLES) --out $(BUILD)/input_cm/$$corner-trim; done

# Each block's shortest bench at the crossed corners of hand/design.toml, run by hand; not part of CI
CROSSED := ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSED_BENCHES := ota_loop cm_loop startup comparator dac function
crossed-corners: all
	for corner in $(CROSSED); do signoff sim hand/design.toml $(CROSSED_BENCHES) --corner $$corner -j 2 --out $(BUILD)/crossed/$$corner; done

# The sfdr test at the seven tones of the band sweep, at tt and ss_cold, run by hand; not part of CI
BAND_TONES := 1,2,3,4,5,6,7
band-sweep: all
	for corner in tt ss_cold; do signoff sim hand/design.toml sfdr_band --corner $$corner --at tone_index=$(BAND_TONES) -j 4 --out $(BUILD)/band/$$corner; done

clean:
	rm -rf $(BUILD) spec

# Power of each block at tt, from the power deck with an ammeter in each block's supply, run by hand; not part of CI
power-blocks: all
	$(PYTHON) tools/power_blocks.py $(BUILD)/power_blocks
	signoff sim hand/design.toml power_blocks --corner tt --out $(BUILD)/power_blocks/run

# The datasheet's plots, from a CI run's folder (RUN, the root of the clone that ran it), the power-blocks run and
# the model sweep (SWEEP, its printed table)
RUN ?= .
SWEEP ?= $(BUILD)/model_sweep/sweep.txt
plots:
	$(PYTHON) tools/datasheet_plots.py spectrum $(RUN)/build/signoff/digra/spec/sfdr/tt/run.log doc/plots/sfdr-spectrum.png
	$(PYTHON) tools/datasheet_plots.py corners $(RUN)/build/signoff/digra/spec/values.csv $(RUN)/build/signoff/core/spec/values.csv doc/plots/sfdr-corners.png
	$(PYTHON) tools/datasheet_plots.py offsets $(RUN)/build/signoff/digra/spec/values.csv doc/plots/offset-trim.png
	$(PYTHON) tools/datasheet_plots.py power $(BUILD)/power_blocks/run/spec/power_blocks/tt/run.log doc/plots/power-blocks.png
	$(PYTHON) tools/datasheet_plots.py carriers $(SWEEP) doc/plots/model-carriers.png

# The channel model's SNDR against carrier count and single-tone frequency, run by hand; not part of CI
.PHONY: model-sweep
model-sweep:
	@test -n "$(PARAMETERS)" || { echo "model-sweep: give PARAMETERS=file" >&2; exit 2; }
	mkdir -p $(dir $(SWEEP))
	$(PYTHON) -m digra.model sweep $(PARAMETERS) > $(SWEEP); status=$$?; cat $(SWEEP); exit $$status
