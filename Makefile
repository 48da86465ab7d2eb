# ottava

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
BUILD := build

.PHONY: all setup rtl layout picture loop review crossed crossings unit signoff pending test datasheet clean

all: rtl

# Python packages that the benches and tests import, installed where they are missing
setup:
	@$(PYTHON) -c "import numpy, scipy, matplotlib" 2>/dev/null || \
	  { echo "setup: installing numpy, scipy and matplotlib"; \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib; }
	@$(PYTHON) -c "import numpy, scipy, matplotlib; print('setup: numpy, scipy and matplotlib are there')"

# co-simulated pointer
rtl: $(BUILD)/rtl/dwa_cosim

$(BUILD)/rtl/dwa_cosim: rtl/dwa_cosim.sv rtl/dwa_pointer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ rtl/dwa_cosim.sv rtl/dwa_pointer.sv

# OTA layout and its extraction with the fingers joined
layout: $(BUILD)/extracted/ota_merged.spice

$(BUILD)/layout/ota.gds: layout/ota.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota.py

$(BUILD)/extracted/ota_merged.spice: $(BUILD)/layout/ota.gds circuits/ota.sp layout/merge_fingers.py
	signoff extract signoff/ota.toml ota -D joined=
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/ota.spice $@

# OTA layout picture
picture: $(BUILD)/layout/ota.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

# typical loop with a 100 mV tone
loop: setup rtl
	$(PYTHON) benches/loop.py --tones 100 --figures mean --plot $(BUILD)/loop_tt.png

# benches that no row judges, at every corner
review: rtl layout
	@for bench in hbridge_noise integrator_wake; do \
	  for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/ottava.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# each block's shortest bench at the crossed corners, then the loop at the three at 1.08 V and 85 C
CROSSED := ss_cold_bcs ff_slow_hot_wcs ss_slow_hot sf fs
CROSSED_BENCHES := ota ehmix quantizer reference comparator_offset comparator_dynamic integrator_wake wake
crossed: setup rtl layout flow
	@mkdir -p $(BUILD)/crossed
	@failed=""; \
	for corner in $(CROSSED); do \
	  for bench in $(CROSSED_BENCHES); do \
	    echo "crossed: $$bench at $$corner"; \
	    signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0 -j 2 --out $(BUILD)/crossed/$${corner}_$$bench \
	      > $(BUILD)/crossed/$${corner}_$$bench.log 2>&1 || failed="$$failed $$bench@$$corner"; \
	  done; \
	done; \
	for corner in ss_slow_hot ff_slow_hot_wcs tt_slow_hot_wcs; do \
	  echo "crossed: loop at $$corner"; \
	  signoff sim benches/crossed.toml loop --corner $$corner -j 3 --out $(BUILD)/crossed/$${corner}_loop \
	    > $(BUILD)/crossed/$${corner}_loop.log 2>&1 || failed="$$failed loop@$$corner"; \
	done; \
	echo "crossed: leak in phase with the LO at tt"; \
	signoff sim benches/crossed.toml leak_in_phase --corner tt -j 1 --out $(BUILD)/crossed/tt_leak_in_phase \
	  > $(BUILD)/crossed/tt_leak_in_phase.log 2>&1 || failed="$$failed leak_in_phase@tt"; \
	$(PYTHON) benches/crossed_table.py $(BUILD)/crossed > doc/crossed_corners_table.md; \
	if [ -n "$$failed" ]; then echo "crossed: failed or missed:$$failed"; exit 1; fi

# the OTA at the macro's operating point at every crossing of the supply and temperature ranges
CROSSINGS := $(foreach corner,tt ss_cold ff_hot,$(foreach vdd,1.08 1.32,$(foreach temp,-40 85,$(corner)/$(vdd)/$(temp))))
JOBS ?= 4
crossings: setup layout
	@rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	@status=0; \
	echo $(CROSSINGS) | tr ' ' '\n' | xargs -P $(JOBS) -I{} sh -c '\
	  set -- $$(echo {} | tr / " "); name=$$1_$$2_$$3; \
	  echo "crossings: ota_operating at $$1, $$2 V, $$3 C"; \
	  signoff sim signoff/ottava.toml ota_operating --corner $$1 --at vdd=$$2 --at temp=$$3 -j 1 \
	    --out $(BUILD)/crossings/$$name > $(BUILD)/crossings/$$name.log 2>&1 || \
	    { echo "crossings: $$name failed or missed"; exit 1; }' || status=1; \
	$(PYTHON) benches/crossed_table.py $(BUILD)/crossings > doc/supply_crossings_table.md || status=1; \
	exit $$status

unit: setup
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: setup rtl layout flow
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# datasheet table and curves from the last sign-off run of the macro
datasheet: setup
	$(PYTHON) benches/datasheet.py table $(BUILD)/signoff/ottava
	$(PYTHON) benches/datasheet.py plots $(BUILD)/signoff/ottava

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit pending signoff

clean:
	rm -rf $(BUILD)

# pointer logic, its flow and its transistor netlist for the wake deck

.PHONY: logic flow

# self-checking pointer testbench and reset test in Icarus
logic:
	$(PYTHON) tests/logic/run.py

# pointer through ORFS, and its routed netlist as the kit's cells, which the wake deck includes
flow: $(BUILD)/flow/dwa_pointer_cells.sp

$(BUILD)/flow/dwa_pointer_cells.sp: rtl/dwa_pointer.sv flow/run.py flow/config.mk flow/constraint.sdc flow/pdn.tcl flow/make_tracks.tcl flow/timing.tcl
	rm -rf $(BUILD)/flow
	$(PYTHON) flow/run.py --work $(BUILD)/flow --netlist $@

# real-number model at tt outside sign-off: block decks, figures and the error breakdown, no transistor loop
.PHONY: model
model: setup rtl
	$(PYTHON) benches/model.py --no-loop --breakdown --folder $(BUILD)/model
