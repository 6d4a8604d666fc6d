# osage-pulse build and checks

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice
PYTHON   ?= python3
CONFIG   := signoff/osage_pulse.toml
BUILD    := build

.PHONY: all netlist test unit signoff pulse clean

all: netlist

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

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

test: netlist unit signoff

# main job: the mid-setting pulse at tt, its figures and a plot
pulse: netlist
	signoff sim $(CONFIG) pulse_8ns --corner tt
	$(PYTHON) -m meas.plot $(BUILD)/signoff/osage_pulse.sim.pulse_8ns/spec/pulse_8ns/tt doc/pulse_8ns_tt.png

clean:
	rm -rf $(BUILD)
