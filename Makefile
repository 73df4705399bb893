# ortdss build

PYTHON ?= python3
BUILD := build

.PHONY: all setup packages tools decoder envelope layout layout-png test record crossings signoff clean

all: decoder envelope layout

# Python packages and the tools on PATH
setup: packages tools

packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice yosys klayout signoff; do \
	  command -v $$tool >/dev/null 2>&1 || { echo "setup: $$tool is not on PATH (see the README, Quick start)" >&2; exit 1; }; \
	done
	@test -d "$(KLAYOUT_PATH)" || { echo "setup: no KLayout technology at $(KLAYOUT_PATH); set PDK_ROOT" >&2; exit 1; }

# decoder synthesis to sg13g2_stdcell
decoder: $(BUILD)/decoder/decoder.sp

$(BUILD)/decoder/decoder.sp: rtl/decoder.sv scripts/synth_decoder.tcl scripts/decoder_spice.py
	@mkdir -p $(BUILD)/decoder
	TMPDIR=/tmp yosys -q -c scripts/synth_decoder.tcl
	$(PYTHON) scripts/decoder_spice.py $(BUILD)/decoder/decoder.v $@

# 16-QAM OFDM envelope records
envelope: $(BUILD)/envelope/record_2us.inc

$(BUILD)/envelope/record_2us.inc: scripts/envelope.py scripts/record_schedule.py scripts/record_measure.py
	$(PYTHON) scripts/envelope.py --out $(BUILD)/envelope

# comparator bank drawn from the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BANK_SOURCES := $(addprefix circuits/,comparator_bank.sp ladder.sp bias.sp comparator.sp rail_monitor.sp level_shifter.sp)

layout: $(BUILD)/layout/comparator_bank.gds

$(BUILD)/layout/comparator_bank.gds: layout/comparator_bank.py $(BANK_SOURCES)
	@mkdir -p $(BUILD)/layout
	BANK_ROOT=$(CURDIR) BANK_GDS=$@ KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/comparator_bank.py

layout-png: $(BUILD)/layout/comparator_bank.gds layout/render.py
	BANK_ROOT=$(CURDIR) BANK_GDS=$< BANK_PNG=doc/comparator_bank.png KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/render.py

test: packages
	$(PYTHON) -m pytest -q tests

record: setup
	$(MAKE) all
	signoff sim signoff/ortdss.toml record --corner tt

# each block's shortest bench at the corner crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

signoff: all
	signoff run signoff/ortdss.toml

clean:
	rm -rf $(BUILD) spec
