# ----------------------------------------------------------------------------
# Makefile : INDAR build, lane run and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all channels lane model logic-case test pytest signoff pending clean

all: channels

# generated channel netlists and their loss plot
channels:
	$(PYTHON) channel/generate.py --plot doc/channel_loss.png

# whole transistor lane at typical, with its eye plot
lane: channels
	$(PYTHON) -m indar.lane --corner tt --folder build/lane/tt --plot doc/lane_eye_tt.png --margin-plot doc/margin_scan_tt.png

model: channels
	$(PYTHON) -m indar.lane --corner tt --folder build/model/tt --model-only

# typical link data of both routes for the logic bench
logic-case: channels
	$(PYTHON) -m indar.lane --corner tt --folder build/case/tt --case tests/cases/link_tt.json

pytest: channels
	$(PYTHON) -m pytest -q tests

signoff: channels
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
