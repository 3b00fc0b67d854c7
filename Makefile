# ==============================================================================
# Makefile    BUDIQ build, tests and sign-off
# ==============================================================================

PYTHON   ?= python3

# Every target but clean and datasheet needs the kit
ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(filter-out clean datasheet,$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set, so the kit's cells, Liberty and KLayout setup cannot be found)
endif
endif

CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH    ?= ac
CORNER   ?= typical
JOBS     ?= 4

.PHONY: all test unit signoff bench flow layout-png records records-crossed records-level records-chain records-grid records-model records-temperature records-package records-loads model-params clean

all: build/synth/budiq_seq.spice build/synth/budiq_seq.v build/layout/budiq_qgen.gds

# ------------------------------------------------------------------------------
# Sequencer: Yosys to sg13g2 cells, as Verilog for Icarus and as a SPICE
# subcircuit of the kit's cells
# ------------------------------------------------------------------------------

build/synth/budiq_seq.json build/synth/budiq_seq.v &: rtl/budiq_seq.sv synth/budiq_seq.tcl
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -c synth/budiq_seq.tcl -l build/synth/yosys.log

build/synth/budiq_seq.spice: build/synth/budiq_seq.json tools/gate_netlist.py
	$(PYTHON) tools/gate_netlist.py $< $(CELLS) budiq_seq $@

# ------------------------------------------------------------------------------
# Drawn core of the quadrature generator, and its picture for the docs
# ------------------------------------------------------------------------------

build/layout/budiq_qgen.gds: layout/budiq_qgen.py
	mkdir -p build/layout
	$(KLAYOUT) layout/budiq_qgen.py

layout-png: build/layout/budiq_qgen.gds layout/budiq_qgen_png.py
	$(KLAYOUT) layout/budiq_qgen_png.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all unit signoff

unit: all
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, and each prints its time.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); signoff run $$config || status=1; \
	    echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

bench: all
	signoff sim signoff/budiq.toml $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Sequencer through the OpenROAD flow, slow and fast corners
# ------------------------------------------------------------------------------

flow:
	$(PYTHON) tools/seq_flow.py build/flow

# ------------------------------------------------------------------------------
# Datasheet plots and tables from the last whole sign-off run
# ------------------------------------------------------------------------------

.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet.py

# ------------------------------------------------------------------------------
# Records outside CI, failures included
# ------------------------------------------------------------------------------

CROSSED       := slow_cold_fast_passives,fast_hot_low_supply,fast_hot_low_supply_fast_passives,fast_cold_slow_passives
LEVEL_CORNERS := typical,slow_hot,slow_cold
LEVELS        := 4.47m,7.95m,14.1m,25.1m,44.7m
PROCESS       := typical,slow_hot,fast_cold
CORNERS       := typical,slow_hot,slow_cold,fast_cold

records: records-crossed records-level records-chain records-grid records-temperature records-package records-loads records-model

records-crossed: all
	mkdir -p build/records doc/records
	-signoff sim records/records.toml ac noise irr startup loop --corner $(CROSSED) --samples 0 -j $(JOBS) \
	    --out build/records/crossed > build/records/crossed.txt 2>&1
	$(PYTHON) tools/records_table.py "Crossed corners" "make records-crossed" < build/records/crossed.txt > doc/records/crossed.rst

records-chain: all
	mkdir -p build/records doc/records
	-signoff sim records/records.toml chain --corner $(CORNERS) -j $(JOBS) \
	    --out build/records/chain > build/records/chain.txt 2>&1
	$(PYTHON) tools/records_table.py "Gain chain" "make records-chain" < build/records/chain.txt > doc/records/chain.rst

# Image rejection comes from the extracted core. The drive tails' current and
# headroom need device probes, which only the schematic keeps by name.
records-level: all
	mkdir -p build/records doc/records
	-signoff sim records/records.toml level --corner $(LEVEL_CORNERS) --at level=$(LEVELS) -j $(JOBS) \
	    --out build/records/level > build/records/level.txt 2>&1
	$(PYTHON) tools/records_table.py "Input level" "make records-level" < build/records/level.txt > doc/records/level.rst
	-signoff sim records/records.toml level_tail --corner $(LEVEL_CORNERS) --at level=$(LEVELS) -j $(JOBS) --schematic \
	    --out build/records/level_tail > build/records/level_tail.txt 2>&1
	$(PYTHON) tools/records_table.py "Drive tails against input level" "make records-level" \
	    < build/records/level_tail.txt > doc/records/level_tail.rst

# The supply-grid bench over 20 mismatch samples at fast_cold, its worst corner
records-grid: all
	mkdir -p build/records doc/records
	-signoff sim records/records.toml grid --corner fast_cold -j $(JOBS) \
	    --out build/records/grid > build/records/grid.txt 2>&1
	$(PYTHON) tools/records_table.py "Supply grid over mismatch" "make records-grid" < build/records/grid.txt > doc/records/grid.rst

# The trimmed VC against temperature at each process corner, trims taken at
# either end and held, and the 27 C trim held over 8 mismatch samples at
# slow_hot, its worst corner
records-temperature: all
	mkdir -p build/records doc/records
	-signoff sim records/records.toml temp_trim temp_cold_trim temp_hot_trim --corner $(PROCESS) --samples 0 -j $(JOBS) \
	    --out build/records/temp_trim > build/records/temp_trim.txt 2>&1
	$(PYTHON) tools/records_table.py "Trimmed VC against temperature" "make records-temperature" \
	    build/records/temp_trim < build/records/temp_trim.txt > doc/records/temperature.rst
	-signoff sim records/records.toml temp --corner slow_hot -j $(JOBS) \
	    --out build/records/temp > build/records/temp.txt 2>&1
	$(PYTHON) tools/records_table.py "Temperature over mismatch" "make records-temperature" \
	    build/records/temp < build/records/temp.txt > doc/records/temperature_samples.rst

# Behind 1 nH bond wires, the kit's pads and its ESD diodes
records-package: all
	mkdir -p build/records doc/records
	-signoff sim records/records.toml package_ac package_noise package_irr --corner $(CORNERS) --samples 0 -j $(JOBS) \
	    --out build/records/package > build/records/package.txt 2>&1
	$(PYTHON) tools/records_table.py "Pads, ESD and bond wires" "make records-package" \
	    build/records/package < build/records/package.txt > doc/records/package.rst

# I and Q mixer loads 5 and 10 percent apart, both ways
records-loads: all
	mkdir -p build/records doc/records
	-signoff sim records/records.toml loads --corner $(CORNERS) --samples 0 -j $(JOBS) \
	    --out build/records/loads > build/records/loads.txt 2>&1
	$(PYTHON) tools/records_table.py "Mixer load mismatch" "make records-loads" \
	    build/records/loads < build/records/loads.txt > doc/records/loads.rst

# The model's records read its parameter files at every corner. model_level.rst
# also reads doc/records/level.rst and level_tail.rst, so records-level runs
# first when both are made.
records-model: all
	mkdir -p build/records doc/records
	-signoff sim signoff/budiq.toml model --corner $(CORNERS) -j $(JOBS) \
	    --out build/records/model > build/records/model.txt 2>&1
	$(PYTHON) tools/model_records.py build/records/model build/records/model.txt doc/records

# ------------------------------------------------------------------------------
# Model parameters for the sequencer bench, committed
# ------------------------------------------------------------------------------

model-params: all
	mkdir -p build/records
	signoff sim signoff/budiq.toml model --corner typical --out build/records/model_params \
	    > build/records/model_params.txt 2>&1 || { cat build/records/model_params.txt; exit 1; }
	{ echo "# Generated by \`make model-params\` from the model bench at the typical corner. Do not edit."; \
	  cat build/records/model_params/spec/model/typical/budiq_model.params; } > tests/cases/budiq_model_typical.params

clean:
	rm -rf build spec
