CONFIG ?= signoff/wavid.toml
CORNER ?= tt
SAMPLES ?= 0
PYTHON_EXE ?= python3

BENCHES = pair offset read sleep macro
BLOCK_BENCHES = write precharge header stack readpath sense_hold sense_range settle sense_offset pattern
LOGIC_BENCHES = logic reset

.PHONY: all setup cosim test signoff key layout crossings $(BENCHES) $(BLOCK_BENCHES) $(LOGIC_BENCHES)

all: cosim layout

setup:
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is not installed"; exit 1; }
	@python3 -c "import pytest" 2>/dev/null || python3 -m pip install -q pytest

cosim: build/cosim/wavid_seq

build/cosim/wavid_seq: rtl/wavid_seq.sv benches/cosim/wavid_seq_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s wavid_seq_cosim -o $@ $^

test: setup
	python3 -m pytest -q tests

signoff: cosim layout
	signoff run $(CONFIG)

$(BENCHES) $(BLOCK_BENCHES): setup cosim layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)

# stock OpenROAD flow of the sequencer, on two threads
.PHONY: flow
flow: setup
	signoff sim $(CONFIG) flow

$(LOGIC_BENCHES): setup
	signoff sim $(CONFIG) $@

# model against the extracted core, one mismatch draw of one pair a sample
AGREE_SAMPLES ?= 2
.PHONY: agree
agree: setup layout
	signoff sim $(CONFIG) agree --corner tt --samples $(AGREE_SAMPLES)

# two mismatch draws at a corner, as the hd row runs them: with no mismatch the bench prints no hd_mean
MODEL_SAMPLES ?= 2
.PHONY: model
model: setup layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples $(MODEL_SAMPLES)

# two mismatch draws, as the function row runs them: a die with no mismatch has no key
key: setup cosim layout
	signoff sim $(CONFIG) macro --corner tt --samples 2
	@grep -H '^key ' build/signoff/wavid.sim.macro/spec/macro/tt_sample_*/post.log

layout: build/gds/wavid_core.gds

build/gds/wavid_core.gds: layout/wavid_core.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/wavid_core.py $@

# every block bench once at the crossings of process, supply, temperature and passives
CROSSINGS = ss_1v62_0c,ff_1v62_85c,ss_1v98_0c,sf_1v62_0c,fs_1v98_85c,ff_res_high,ss_res_low
CROSSING_BLOCKS = write precharge header stack readpath sense_hold sense_range

crossings: setup layout
	signoff sim benches/crossings.toml $(CROSSING_BLOCKS) --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/blocks
	signoff sim benches/crossings.toml pattern --corner $(CROSSINGS) --samples 4 -j 2 --out build/crossings/pattern
	signoff sim benches/crossings.toml pair --corner $(CROSSINGS) --samples 2 -j 2 --out build/crossings/pair
