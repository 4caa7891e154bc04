PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_RUN := build/signoff/nepshaper.sim.channel/spec/channel/tt
GDS := build/gds/csa.gds
MODEL := build/model/nepshaper.osdi

.PHONY: all channel plots gds model layout-png crossings datasheet-runs datasheet-plots datasheet-table model-records model-spread test pytest signoff pending gmid clean

all: channel

# whole channel at the typical corner, gain printed and the output pulse plotted
channel: $(GDS)
	$(SIGNOFF) sim signoff/nepshaper.toml channel --corner tt
	$(PYTHON) -m nepshaper.plot $(CHANNEL_RUN)/channel_out.txt build/channel_pulse.png
	@echo "wrote build/channel_pulse.png"

plots: channel
	cp build/channel_pulse.png doc/channel_pulse.png

# drawn preamplifier and its picture; gds always redraws, as the planted faults expect, while
# the benches only draw a missing or older drawing
gds:
	$(PYTHON) layout/csa.py

$(GDS): layout/csa.py
	$(PYTHON) layout/csa.py

# verilog-a channel model
model: $(MODEL)

$(MODEL): model/nepshaper.va
	mkdir -p build/model
	openvaf model/nepshaper.va -o $@

layout-png: $(GDS)
	$(PYTHON) layout/plot.py

# shortest bench of each row at the crossings of the specified ranges, drawn csa extracted, outside CI
CROSSINGS := ff_hot_low,ss_bcs,ff_wcs,tt_capwcs,tt_capbcs,ss_hot_wcs,ff_cold_bcs
CROSSING_BENCHES := dc baseline trim noise csa_loop sh1_loop sh2_loop startup channel cal_width recovery power linearity pulse

crossings: $(GDS)
	mkdir -p build
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--samples 0 -j 8 --out build/crossings 2>&1 | tee build/crossings.log

# record runs of the datasheet curves, outside CI, each named BENCH.CORNER.NETLIST; the trim
# run holds the 16 mismatch samples of the trimmed gain
DATASHEET := benches/datasheet.toml
DATASHEET_RUNS := pulses.tt.schematic pulses.tt.extracted enc_cdet.tt.schematic enc_cdet.tt.extracted \
	drift.tt.extracted linearity.tt.extracted linearity.ss_cold.extracted linearity.ff_hot.extracted \
	noise.ff_hot.extracted trim.tt.extracted
VALUES ?= build/signoff/nepshaper/spec/values.csv
# a few curves alone, for example CURVES=mismatch after a new sign-off run
CURVES ?=

datasheet-runs: $(DATASHEET_RUNS:%=build/datasheet/%/done)

build/datasheet/%/done: | $(GDS)
	mkdir -p build/datasheet
	$(SIGNOFF) sim $(DATASHEET) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--samples $(if $(filter trim,$(word 1,$(subst ., ,$*))),16,0) -j 2 \
		$(if $(filter schematic,$(word 3,$(subst ., ,$*))),--schematic) --out build/datasheet/$* \
		> build/datasheet/$*.log 2>&1
	touch $@

# long records of the channel model, outside CI, each named BENCH.CORNER with the extracted csa
MODEL_RECORDS := model_laws.tt model_laws.ss_cold model_laws.ff_hot model_linearity.tt \
	model_linearity.ss_cold model_linearity.ff_hot model_trim.tt model_trim.ss_cold model_trim.ff_hot

model-records: $(MODEL_RECORDS:%=build/records/%/done)

build/records/%/done: | $(GDS) $(MODEL)
	mkdir -p build/records
	$(SIGNOFF) sim $(DATASHEET) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 \
		--out build/records/$* > build/records/$*.log 2>&1
	touch $@

# spread of the model's parameters over 8 mismatch samples at tt, for the trim record's draws
model-spread: $(GDS) $(MODEL)
	mkdir -p build/records
	$(SIGNOFF) sim $(DATASHEET) model_spread --corner tt --samples 8 -j 2 --out build/records/model_spread.tt \
		> build/records/model_spread.tt.log 2>&1
	$(PYTHON) -m nepshaper.model_records spread build/records/model_spread.tt | tee build/records/spread.txt

datasheet-plots:
	$(PYTHON) doc/diagram.py
	$(PYTHON) doc/curves.py build/datasheet $(VALUES) $(CURVES)

datasheet-table:
	$(PYTHON) doc/characteristics.py $(VALUES) doc/characteristics.rst

test: pytest signoff pending

signoff: gds model

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

gmid:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
