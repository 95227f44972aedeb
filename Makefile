PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
VENV := build/venv/bin/python
CONFIG := signoff/wanfive_sram.toml
export TMPDIR := /tmp

GENERATED := spice/wanfive_sram.spice spice/wanfive_sram_critical.spice spice/sram_array.spice spice/array_tile.spice \
             spice/array_end_bottom.spice spice/array_end_top.spice spice/sram_critical.spice benches/access.sp benches/power.sp benches/hold.sp benches/standby.sp \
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

# ARRAY AND COLUMN LAYOUT
# The scripts take seconds, so they always run; a patched copy then never keeps an old GDS.
# The kit's PCell library writes a module to a fixed name in the temporary folder and deletes it
# as KLayout starts, so two KLayout runs at once (two faults' builds) must not share that folder.
layout:
	mkdir -p build/gds
	tmp=$$(mktemp -d) && export TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout && \
	klayout -zz -r scripts/draw_array.py -rd directory=build/gds && \
	klayout -zz -r scripts/draw_column.py -rd folder=build/gds; status=$$?; rm -rf $$tmp; exit $$status

picture: layout
	klayout -zz -r scripts/picture_array.py -rd gds=build/gds/sram_array.gds -rd output=doc/sram_array.png
	klayout -zz -r scripts/picture_array.py -rd gds=build/gds/column.gds -rd unfold=1 -rd output=doc/column.png

# GENERATED NETLISTS AND DECKS
generated:
	$(PYTHON) scripts/gen_top.py > spice/wanfive_sram.spice
	$(PYTHON) scripts/gen_top.py --critical > spice/wanfive_sram_critical.spice
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_array_bench.py
	$(PYTHON) scripts/gen_decks.py
	$(PYTHON) scripts/gen_sleep.py
	git diff --exit-code -- $(GENERATED)

# TESTS
test: setup
	$(VENV) -m pytest -q tests

# The drawn blocks' configurations run one after another on one core beside the macro's, so the
# machine holds one run more than its cores: sixteen runs at once on eight cores cost 7 % more CPU a
# run than eight (design notes, Run time). Each configuration's output stays in one piece.
BLOCKS := sram_array precharge write_driver col_mux ref_load sense_amp dout_latch control_driver

signoff: sequencer layout
	$(MAKE) --no-print-directory -j 2 -O signoff-wanfive_sram signoff-blocks

signoff-wanfive_sram:
	signoff run $(CONFIG)

signoff-blocks:
	status=0; for block in $(BLOCKS); do signoff run signoff/$$block.toml -j 1 || status=1; done; exit $$status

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
