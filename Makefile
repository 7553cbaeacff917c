CORNER ?= tt
CORNERS := tt ss_cold ff_hot sf_cold fs_hot
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# A whole-macro ngspice run holds about 3.4 GB, because every kit device instance
# carries its own copy of the model cards, so signoff gets no more cores than the
# memory holds runs.
RUN_GB := 3.5
CPUS ?= $(shell $(PYTHON) -c "import os; memory = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; \
  allowed = sorted(os.sched_getaffinity(0)); count = max(1, min(len(allowed), int((memory - 2) // $(RUN_GB)))); \
  print(','.join(str(cpu) for cpu in allowed[:count]))")

SEQUENCER := build/rtl/rf_sleep_sequencer_cosim.vvp
SYNTH := build/rtl/rf_sleep_sequencer_synth.json
LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all sim corner check test generated pending char layout lvs model sequencer clean

all: $(SEQUENCER) $(SYNTH) generated

$(SEQUENCER): rtl/rf_sleep_sequencer.sv rtl/rf_sleep_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s rf_sleep_sequencer_cosim -o $@ $^

# cell list for the sequencer's leakage estimate in the sleep bench
$(SYNTH): rtl/rf_sleep_sequencer.sv
	mkdir -p $(dir $@)
	yosys -q -p "read_slang $<; synth -top rf_sleep_sequencer; dfflibmap -liberty $(LIBERTY_TT); \
	  abc -liberty $(LIBERTY_TT); opt_clean; write_json $@"

# generated netlists and fixture must match their generators
generated:
	mkdir -p build/generated
	$(PYTHON) netlist/gen_netlist.py --out build/generated
	$(PYTHON) benches/stimulus.py build/vectors --fixture build/generated/rf_fixture.spice
	cmp build/generated/rf_column.spice netlist/rf_column.spice
	cmp build/generated/rf16x16.spice netlist/rf16x16.spice
	cmp build/generated/rf_fixture.spice benches/rf_fixture.spice

sim: corner all
	signoff sim signoff/regfile.toml macro --corner $(CORNER)

corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)" >&2; exit 2;; esac

test:
	$(PYTHON) -m pytest -q tests

check: all test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config on CPUs $(CPUS)"; \
	  taskset -c $(CPUS) signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

char layout lvs model sequencer:
	@echo "make $@ is not built yet; it is listed in signoff/pending" >&2
	@exit 2

clean:
	rm -rf build
