# ----------------------------------------------------------------------------
# Makefile : INDAR build, lane run and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all channels lane model test pytest signoff pending clean

all: channels

# generated channel netlists, ladders and fits, and their loss plot
channels:
	OPENBLAS_NUM_THREADS=1 $(PYTHON) channel/generate.py --plot doc/channel_loss.png

# whole transistor lane at typical, with its eye plot
lane: channels
	$(PYTHON) -m indar.lane --corner tt --folder build/lane/tt --plot doc/lane_eye_tt.png --margin-plot doc/margin_scan_tt.png

model: channels
	$(PYTHON) -m indar.lane --corner tt --folder build/model/tt --model-only

pytest: channels
	$(PYTHON) -m pytest -q tests

signoff: channels
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
