CORNER ?= tt
DEV ?= nfet_01v8_lvt
VDD ?=
TEMP ?=
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# A whole-macro ngspice run peaks at 3.94 GiB resident (bench sleep with the sequencer at
# transistor level, 3.65 GiB for bench macro), because every kit device instance carries its
# own copy of the model cards, so signoff gets no more cores than the memory holds runs of
# 4.2 GiB beside 2 GiB for everything else.
RUN_GB := 4.2
CPUS ?= $(shell $(PYTHON) -c "import os; memory = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; \
  allowed = sorted(os.sched_getaffinity(0)); count = max(1, min(len(allowed), int((memory - 2) // $(RUN_GB)))); \
  print(','.join(str(cpu) for cpu in allowed[:count]))")

SEQUENCER := build/rtl/rf_sleep_sequencer_cosim.so
SEQUENCER_CELLS := build/rtl/rf_sequencer_cells.spice
SYNTH := build/rtl/rf_sleep_sequencer_synth.json

.PHONY: all sim corner check test generated pending char layout lvs model sequencer clean

all: $(SEQUENCER) $(SEQUENCER_CELLS) generated

# the sequencer runs in ngspice through d_cosim as a Verilator model, because ngspice
# lowercases the image path of its Icarus model; vlnggen names the library after the first
# source and takes only .v files, and --x-initial-edge applies a reset held from time zero
$(SEQUENCER): rtl/rf_sleep_sequencer_cosim.sv rtl/rf_sleep_sequencer.sv
	rm -rf build/rtl/verilator && mkdir -p build/rtl/verilator
	cp rtl/rf_sleep_sequencer_cosim.sv build/rtl/verilator/rf_sleep_sequencer_cosim.v
	cp rtl/rf_sleep_sequencer.sv build/rtl/verilator/rf_sleep_sequencer.v
	cd build/rtl/verilator && ngspice -b vlnggen -- --x-initial-edge rf_sleep_sequencer_cosim.v rf_sleep_sequencer.v > vlnggen.log 2>&1
	test -f build/rtl/verilator/rf_sleep_sequencer_cosim.so || { cat build/rtl/verilator/vlnggen.log >&2; exit 1; }
	cp build/rtl/verilator/rf_sleep_sequencer_cosim.so $@

# cell-level sequencer for the power and sleep benches, and its yosys netlist
$(SEQUENCER_CELLS) $(SYNTH) &: rtl/rf_sleep_sequencer.sv netlist/gen_sequencer.py
	$(PYTHON) netlist/gen_sequencer.py --json $(SYNTH) --out $(SEQUENCER_CELLS)

# generated netlists and fixture must match their generators
generated:
	mkdir -p build/generated
	$(PYTHON) netlist/gen_netlist.py --out build/generated
	$(PYTHON) benches/stimulus.py build/vectors --fixture build/generated
	cmp build/generated/rf_column.spice netlist/rf_column.spice
	cmp build/generated/rf16x16.spice netlist/rf16x16.spice
	cmp build/generated/rf_read_path.spice netlist/rf_read_path.spice
	cmp build/generated/rf_sense_path.spice netlist/rf_sense_path.spice
	cmp build/generated/rf_fixture.spice benches/rf_fixture.spice
	cmp build/generated/rf_fixture_lag.spice benches/rf_fixture_lag.spice
	cmp build/generated/rf_fixture_setup.spice benches/rf_fixture_setup.spice
	cmp build/generated/rf_column_loads.spice benches/rf_column_loads.spice

# process names (ss) select the locked corner of that process (ss_cold); VDD= and TEMP= move it
SIM_ARGS = $(shell $(PYTHON) benches/sim_args.py --corner "$(CORNER)" --vdd "$(VDD)" --temp "$(TEMP)")

sim: corner all
	signoff sim signoff/regfile.toml macro $(SIM_ARGS)

corner:
	@$(PYTHON) benches/sim_args.py --corner "$(CORNER)" --vdd "$(VDD)" --temp "$(TEMP)"

test:
	$(PYTHON) -m pytest -q tests

check: all layout test
	$(MAKE) --no-print-directory char DEV=nfet_01v8 CORNER=ss TEMP=-40
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config on CPUs $(CPUS)"; \
	  taskset -c $(CPUS) signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# TEMP is shared with sim, where it is empty by default, so the sweep's 27 C is given here
char:
	$(PYTHON) char/characterize.py --device $(DEV) --corner $(CORNER) --temp $(or $(TEMP),27) --run-root build/char

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/rf_column.tcl </dev/null
	klayout -zz -r layout/rf_column_png.py -rd png=build/layout/rf_column.png

lvs: layout
	signoff extract signoff/column.toml rf_column

model: corner all
	signoff sim signoff/regfile.toml model $(SIM_ARGS)

sequencer:
	$(PYTHON) benches/sequencer.py
	bash flow/run_flow.sh

clean:
	rm -rf build
