PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
VENV := build/venv/bin/python
CONFIG := signoff/wanfive_sram.toml
export TMPDIR := /tmp

GENERATED := spice/wanfive_sram.spice spice/sram_array.spice benches/access.sp benches/power.sp benches/hold.sp benches/standby.sp \
             benches/retention.sp benches/array_read.sp

.PHONY: all setup generated sequencer layout picture test signoff check demo datasheet clean

all: sequencer

setup:
	bash scripts/setup.sh

# SEQUENCER NETLIST
sequencer: build/sequencer.spice

# Yosys scripts cannot read PDK_ROOT, so the script reads the Liberty through a link.
build/sequencer.json: rtl/sequencer.sv synth/sequencer.ys
	mkdir -p build
	ln -sf "$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" build/sg13g2_stdcell_typ.lib
	yosys -q -l build/sequencer.yosys.log -s synth/sequencer.ys

build/sequencer.spice: build/sequencer.json scripts/netlist_to_spice.py rtl/sequencer.sv
	$(PYTHON) scripts/netlist_to_spice.py build/sequencer.json $@

# ARRAY LAYOUT
# The script takes seconds, so it always runs; a patched copy then never keeps an old GDS.
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_array.py -rd output=build/gds/sram_array.gds

picture: layout
	klayout -zz -r scripts/picture_array.py -rd gds=build/gds/sram_array.gds -rd output=doc/sram_array.png

# GENERATED NETLISTS AND DECKS
generated:
	$(PYTHON) scripts/gen_top.py > spice/wanfive_sram.spice
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_array_bench.py
	$(PYTHON) scripts/gen_decks.py
	$(PYTHON) scripts/gen_sleep.py
	git diff --exit-code -- $(GENERATED)

# TESTS
test: setup
	$(VENV) -m pytest -q tests

signoff: sequencer layout
	signoff run $(CONFIG)
	signoff run signoff/sram_array.toml

check: generated sequencer test signoff

# DATASHEET
# Tables and plots from the last whole run in build/signoff
datasheet: setup
	$(PYTHON) scripts/datasheet_table.py . --write doc/datasheet.md
	$(VENV) scripts/plot_datasheet.py build/signoff/wanfive_sram/spec doc
	$(VENV) scripts/plot_access.py build/signoff/wanfive_sram/spec

demo: setup sequencer layout
	signoff sim $(CONFIG) pattern --corner tt

clean:
	rm -rf build
