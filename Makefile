# osage-pulse build and checks

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice
PYTHON   ?= python3
CONFIG   := signoff/osage_pulse.toml
CONFIGS  := signoff/osage_pulse.toml signoff/gcore.toml
BUILD    := build
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LYP      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: all deps netlist layout layout-png latchup test unit signoff pulse plots crossings sigma-seeds seq-flow clean \
	records records-sigma records-train records-noise records-doc

all: netlist layout

netlist: $(BUILD)/rtl/seq.spice

# synthesise the sequencer to kit cells
$(BUILD)/rtl/seq.v: rtl/seq.sv Makefile
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/yosys.log -p "read_verilog -sv rtl/seq.sv; \
	  synth -top seq -flatten -nofsm; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	  opt_clean -purge; insbuf -buf sg13g2_buf_1 A X; opt_clean -purge; \
	  stat -liberty $(LIBERTY); write_verilog -noattr -noexpr $@"

# write it as SPICE with the kit's pin order and the supplies
$(BUILD)/rtl/seq.spice: $(BUILD)/rtl/seq.v scripts/vlog2spice.py
	$(PYTHON) scripts/vlog2spice.py $< $(CELLS) $@ --top seq

# draw the Gaussian core
layout: $(BUILD)/gds/gcore.gds

$(BUILD)/gds/gcore.gds: layout/gcore.py
	mkdir -p $(@D)
	$(KLAYOUT) -r layout/gcore.py -rd out=$@

# picture of the core for the docs (doc/gcore_layout.png is made by this target)
layout-png: $(BUILD)/gds/gcore.gds
	$(KLAYOUT) -r layout/picture.py -rd gds=$< -rd lyp=$(LYP) -rd png=doc/gcore_layout.png

# every part of the core's N+ area within 20 um of a substrate tie (LU.b), measured
# point by point, which the kit's deck does not do
latchup: $(BUILD)/gds/gcore.gds
	$(PYTHON) -m meas.latchup $<

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@status=0; for config in $(CONFIGS); do \
	    echo "make: signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: deps netlist layout latchup unit signoff

# Python packages the measurement and the tests import
deps:
	@echo "make: installing numpy, scipy, matplotlib, klayout and pytest"
	$(PYTHON) -m pip install -q --root-user-action=ignore --disable-pip-version-check numpy scipy matplotlib klayout pytest

# main job: the mid-setting pulse pair at tt, its figures and a plot
pulse: deps netlist layout
	@echo "make: simulating pulse_8ns at tt (whole IP, a few minutes on one core)"
	signoff sim $(CONFIG) pulse_8ns --corner tt
	@echo "make: plotting the output and its envelope"
	$(PYTHON) -m meas.plot $(BUILD)/signoff/osage_pulse.sim.pulse_8ns/spec/pulse_8ns/tt $(BUILD)/pulse_8ns_tt.png
	@echo "make: wrote $(BUILD)/pulse_8ns_tt.png"

# datasheet plots from the runs at tt that signoff leaves in build/signoff; fails if a
# bench's run is missing there (doc/plots.txt names the runs)
plots: deps
	@echo "make: plotting the pulse benches and the feedthrough seeds from $(BUILD)/signoff"
	$(PYTHON) -m meas.plots $(BUILD)/signoff doc

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: netlist layout
	signoff run crossings/crossings.toml -v | tee $(BUILD)/crossings.log

# sigma at the mid setting over 20 seeds at tt, outside CI
sigma-seeds: netlist layout
	signoff sim $(CONFIG) sigma_mid --corner tt --samples 20 | tee $(BUILD)/sigma_seeds.log

# the sequencer through the kit's stock OpenROAD flow, and its figures
seq-flow:
	NUM_CORES=2 flow/run.sh $(BUILD)/flow
	$(PYTHON) -m meas.flow $(BUILD)/flow

# ---- records for doc/records.md, outside CI: about 3 minutes of one core, and 4.5 more
# for the model bench where its parameter file is missing
MODEL_RUN := $(BUILD)/signoff/osage_pulse.sim.model/spec/model/tt
NOISE_RUN := $(BUILD)/signoff/records.sim.noise_peak/spec/noise_peak/tt
RECORDS   := $(BUILD)/records
RECORD    := $(PYTHON) -m meas.records --model-run $(MODEL_RUN) --work $(RECORDS) --doc doc

records: $(MODEL_RUN)/model.params
	$(RECORD) sigma
	$(RECORD) train
	@$(MAKE) --no-print-directory noise-run
	$(RECORD) noise --noise-run $(NOISE_RUN)
	$(RECORD) doc

records-sigma: $(MODEL_RUN)/model.params
	$(RECORD) sigma
	@$(MAKE) --no-print-directory records-doc

records-train: $(MODEL_RUN)/model.params
	$(RECORD) train
	@$(MAKE) --no-print-directory records-doc

records-noise: $(MODEL_RUN)/model.params
	@$(MAKE) --no-print-directory noise-run
	$(RECORD) noise --noise-run $(NOISE_RUN)
	@$(MAKE) --no-print-directory records-doc

# the page needs all three; a record not yet made in this build is made here
records-doc: $(RECORDS)/sigma.json $(RECORDS)/train.json $(RECORDS)/noise.json
	$(RECORD) doc

$(RECORDS)/sigma.json: | $(MODEL_RUN)/model.params
	$(RECORD) sigma

$(RECORDS)/train.json: | $(MODEL_RUN)/model.params
	$(RECORD) train

$(RECORDS)/noise.json: | $(MODEL_RUN)/model.params
	@$(MAKE) --no-print-directory noise-run
	$(RECORD) noise --noise-run $(NOISE_RUN)

.PHONY: noise-run
noise-run:
	@echo "make: ngspice .noise at the pulse peak, tt (schematic, a few seconds)"
	signoff sim records/records.toml noise_peak --corner tt

# the model's parameters come from its bench at tt; run only when the file is missing
$(MODEL_RUN)/model.params:
	@$(MAKE) --no-print-directory netlist layout
	@echo "make: running the model bench at tt (block runs and the path, about 4 minutes on one core)"
	signoff sim $(CONFIG) model --corner tt

clean:
	rm -rf $(BUILD)
