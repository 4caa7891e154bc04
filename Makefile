PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_RUN := build/signoff/nepshaper.sim.channel/spec/channel/tt

.PHONY: all channel plots gds layout-png test pytest signoff pending gmid clean

all: channel

# whole channel at the typical corner, gain printed and the output pulse plotted
channel:
	$(SIGNOFF) sim signoff/nepshaper.toml channel --corner tt
	$(PYTHON) -m nepshaper.plot $(CHANNEL_RUN)/channel_out.txt build/channel_pulse.png
	@echo "wrote build/channel_pulse.png"

plots: channel
	cp build/channel_pulse.png doc/channel_pulse.png

# drawn preamplifier and its picture
gds:
	$(PYTHON) layout/csa.py

layout-png: gds
	$(PYTHON) layout/plot.py

test: pytest signoff pending

signoff: gds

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
