# ottava

PYTHON ?= python3
BUILD := build

.PHONY: all rtl loop review unit signoff pending test clean

all: rtl

# co-simulated pointer
rtl: $(BUILD)/rtl/dwa_cosim

$(BUILD)/rtl/dwa_cosim: rtl/dwa_cosim.sv rtl/dwa_pointer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ rtl/dwa_cosim.sv rtl/dwa_pointer.sv

# typical loop with a 100 mV tone
loop: rtl
	$(PYTHON) benches/loop.py --tones 100 --figures mean --plot $(BUILD)/loop_tt.png

# benches that no row judges, at every corner
review: rtl
	@for bench in hbridge_noise integrator_wake; do \
	  for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/ottava.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit pending signoff

clean:
	rm -rf $(BUILD)
