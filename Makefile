# ----------------------------------------------------------------------------
# Makefile : INDAR build, lane run and sign-off
# ----------------------------------------------------------------------------
PYTHON     ?= python3
JOBS       ?= 2
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LANE_SHORT := lane-short-tt lane-short-ss lane-short-ff
RTL        := $(addprefix logic/rtl/,rx_decode.sv rx_gearbox.sv rx_prbs.sv rx_cal.sv rx_phase.sv rx_seq.sv rx_regs.sv rx_logic.sv)
PACKAGES   := numpy scipy scikit-rf matplotlib cocotb pytest
MODULES    := numpy scipy skrf matplotlib cocotb pytest

# signoff holds a bench's output in its log until the bench ends, so the lane
# also writes its stage lines to the stderr of the recipe's shell
STAGES     := INDAR_STAGES=/proc/$$$$/fd/2

.PHONY: all python-packages layout layout-plot channels lane lane-long-tt lane-short $(LANE_SHORT) model bathtub logic-case training-plot phase-plot mismatch-ss lint logic flow crossed test pytest signoff pending clean

all: channels

# Python packages from PyPI, installed only when one of them is missing
python-packages:
	@$(PYTHON) -c 'import importlib.util, sys; sys.exit(any(importlib.util.find_spec(name) is None for name in sys.argv[1:]))' $(MODULES) \
		|| PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install -q $(PACKAGES)

channels: python-packages

# clock receiver layout, build/gds/clkrx.gds
# The kit's PCell loader writes and removes fixed file names in the temporary folder, so
# two layouts drawn at once (the fault builds run in parallel) get a folder each.
layout:
	@scratch=$$(mktemp -d) && status=0 && \
		TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/clkrx.py || status=$$?; \
		rm -rf $$scratch; exit $$status

# picture of the drawn block for the datasheet
layout-plot: layout
	klayout -zz -r layout/plot.py

# generated channel netlists, ladders and fits, and their loss plot
channels:
	OPENBLAS_NUM_THREADS=1 $(PYTHON) channel/generate.py --plot doc/channel_loss.png

# both routes' transistor lanes at typical on the extracted clock receiver, and their eye plot
lane: lane-long-tt lane-short-tt
	$(PYTHON) -m indar.lane --corner tt --eye-plot doc/lane_eye_tt.png --runs build/lane/tt/spec/lane/tt build/lane_short/tt/spec/lane_short/tt

lane-long-tt: python-packages channels layout
	$(STAGES) signoff sim signoff/indar.toml lane --corner tt --out build/lane/tt

# short-route lane at every corner, outside CI (make -j 2 lane-short)
lane-short: $(LANE_SHORT)

$(LANE_SHORT): lane-short-%: python-packages channels layout
	$(STAGES) signoff sim signoff/indar.toml lane_short --corner $* --out build/lane_short/$*

model: channels
	$(PYTHON) -m indar.model_bench --corner tt --folder build/model/tt

# error-rate estimate of the link model against the sampling phase, both routes at typical
bathtub: channels
	$(PYTHON) -m indar.model_bench --corner tt --folder build/model/tt --bathtub doc/bathtub_tt.png

# link data of both routes at every corner for the logic bench and its phase-rule sweep
logic-case: channels
	@set -e; for corner in tt ss ff; do \
		$(PYTHON) -m indar.model_bench --corner $$corner --folder build/case/$$corner --case tests/cases/link_$$corner.json; \
	done

# phase training of both routes from eight pad phases at each corner, outside CI
.PHONY: phase-sweep
phase-sweep: channels
	mkdir -p build/phase_sweep
	@set -e; for corner in tt ss ff; do \
		$(PYTHON) -m indar.model_bench --corner $$corner --folder build/phase_sweep/$$corner --phase-sweep > build/phase_sweep/$$corner.txt; \
		cat build/phase_sweep/$$corner.txt; \
	done

# phase rule on each corner's case file over 256 pad phases, 32 starting codes and slicer offsets of
# 0 and +-50 mV, outside CI (make -j 2 phase-rule-sweep; CASES=folder for other case files)
CASES       ?= tests/cases
RULE_SWEEPS := phase-rule-sweep-tt phase-rule-sweep-ss phase-rule-sweep-ff
.PHONY: phase-rule-sweep $(RULE_SWEEPS)
phase-rule-sweep: $(RULE_SWEEPS)

$(RULE_SWEEPS): phase-rule-sweep-%:
	mkdir -p build/phase_rule_sweep
	$(PYTHON) -m indar.training --rule-sweep --links $(CASES)/link_$*.json > build/phase_rule_sweep/$*.txt
	cat build/phase_rule_sweep/$*.txt

# search counts of the six slicers on the typical long route
training-plot:
	$(PYTHON) -m indar.training --folder build/training --plot doc/training_tt.png

# eye height against the phase code of one training on the typical long route
phase-plot:
	$(PYTHON) -m indar.training --folder build/phase_plot --phase-plot doc/phase_training_tt.png

# ten fixed-seed mismatch samples of the clock receiver's settle at ss, outside CI
mismatch-ss:
	signoff sim signoff/indar.toml clock_mismatch --corner ss --samples 10 -j $(JOBS) --out build/mismatch_ss
	cat build/mismatch_ss/spec/table.md

# phase interpolator bench at typical, every code into the drawn clock receiver
.PHONY: clkpi
clkpi: layout
	signoff sim signoff/indar.toml clkpi --corner tt --out build/clkpi/tt

# RTL lint; any warning of either tool fails, and every flip-flop must have its reset
lint:
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	yosys -q -e '.*' -p "read_slang -Weverything -Werror $(RTL) --top rx_logic; hierarchy -check -top rx_logic; proc; opt; check -assert; select -assert-none t:\$$dff t:\$$aldff t:\$$dlatch t:\$$sr"

# logic bench on the typical model
logic:
	$(PYTHON) -m indar.logic_bench --folder build/logic

# stock OpenROAD flow of the logic at the slow and fast corners, with its slack
flow:
	$(PYTHON) -m indar.flow_bench --folder build/flow

# shortest bench of each block at the crossed corners, outside CI
crossed: python-packages channels
	$(PYTHON) -m indar.crossed --folder build/crossed --jobs $(JOBS)

pytest: python-packages channels
	$(PYTHON) -m pytest -q tests

signoff: channels layout
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: python-packages lint pytest signoff pending

clean:
	rm -rf build
