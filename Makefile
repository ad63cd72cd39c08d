# Subdra build, benches and tests

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/segment_top.vvp
CONFIG := signoff/subdra.toml
CORNER ?= tt
JOBS ?= 6

.PHONY: all setup setup-test setup-sim setup-layout netlists layout render decks sim test signoff vmin-wide-stack write-vmin write-after-write retention clean rtl-lint flow

all: netlists layout

# tools each command needs, installed where missing
setup-test:
	bash scripts/setup.sh make python3 pytest xschem ngspice iverilog openroad patch

setup-sim:
	bash scripts/setup.sh make python3 xschem ngspice iverilog magic signoff

setup-layout:
	bash scripts/setup.sh make magic netgen klayout

setup: setup-test setup-sim setup-layout

netlists: $(NETLISTS) $(COSIM) build/netlist/rowdec.spice

# The macro's decks simulate the row decoder's SPICE level with its estimated wires,
# while the drawn block is compared with the devices alone, which this copy holds.
build/netlist/rowdec.spice: spice/rowdec.spice
	@mkdir -p $(dir $@)
	grep -v '^C' $< > $@

# The self-test as compiled for the segment bench's co-simulation in ngspice. It has no
# timescale of its own and takes the wrapper's, which the warning would report.
$(COSIM): tb/segment_top.sv rtl/self_test.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s segment_top -o $@ $^

# xschem refuses to start without a user folder, and runs started together
# need the undo buffer in memory
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# The column's layout, drawn by Magic with the kit's device generators. Magic exits
# with 0 when the script fails, so the GDS is removed first and must come back.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/column.gds build/layout/bit_io.gds build/layout/rowdec.gds

build/layout/column.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(dir $@)
	rm -f $@
	echo 'source layout/column.tcl' | magic -dnull -noconsole -rcfile $(MAGICRC) > build/layout/magic.log 2>&1
	@test -f $@ || { tail -20 build/layout/magic.log; echo "Magic wrote no $@"; exit 1; }

# The bit slice below each column, sized from the three leaves' netlists.
BIT_IO_LEAVES := $(addprefix build/netlist/,input_latch.spice split_shifter.spice output_latch.spice)
build/layout/bit_io.gds: $(wildcard layout/*.tcl) $(BIT_IO_LEAVES)
	@mkdir -p $(dir $@)
	rm -f $@
	echo 'source layout/bit_io.tcl' | magic -dnull -noconsole -rcfile $(MAGICRC) > build/layout/bit_io.log 2>&1
	@test -f $@ || { tail -20 build/layout/bit_io.log; echo "Magic wrote no $@"; exit 1; }

# the row decoder, rows at the cell pitch over its two predecoders
build/layout/rowdec.gds: layout/rowdec.tcl layout/rowdec_shapes.tcl layout/shapes.tcl layout/bitcell.tcl $(NETLISTS)
	@mkdir -p $(dir $@)
	rm -f $@
	echo 'source layout/rowdec.tcl' | magic -dnull -noconsole -rcfile $(MAGICRC) > build/layout/rowdec.log 2>&1
	@test -f $@ || { tail -20 build/layout/rowdec.log; echo "Magic wrote no $@"; exit 1; }

# picture of the built column for the documentation; needs KLayout's Python module
PYTHON_EXE ?= python3
render: build/layout/column.gds
	$(PYTHON_EXE) layout/render.py $< doc/column_layout.png

# recorded runs keep their log, and a failing signoff still fails the target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# whole-macro decks, from their cycle lists
decks:
	python3 benches/gen_benches.py

# one bench at one corner: make sim BENCH=read CORNER=ss_cold
sim: setup-sim
	$(MAKE) netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup-test
	$(MAKE) netlists
	python3 -m pytest -q tests

signoff: netlists layout
	signoff run $(CONFIG) -j $(JOBS)

# The read stack four times wider must bisect at least 100 mV lower, which shows that
# the discharge and not the periphery sets VMIN. Runs on a copy of the tree whose
# schematic and layout are both widened, and both searches run on the extracted column.
WIDE := build/wide_stack
vmin-wide-stack: netlists layout
	rm -rf $(WIDE) && mkdir -p $(WIDE)
	git ls-files | tar -cf - -T - | tar -xf - -C $(WIDE)
	python3 benches/widen_stack.py $(WIDE) 4
	$(MAKE) -C $(WIDE) netlists layout
	signoff sim $(CONFIG) vmin --corner ss_cold --samples 0 --out build/narrow_stack | tee build/narrow_stack.txt
	cd $(WIDE) && signoff sim $(CONFIG) vmin --corner ss_cold --samples 0 | tee ../wide_stack.txt

# Write VMIN with the write wordline boosted and with BOOST_OFF, over five fixed-seed
# samples at ss_cold. A write counts once the cell has flipped as the write wordline
# falls and both nodes settle within 10 ns. The VMIN with both nodes settled inside the
# 6 ns high phase is printed beside it. One sample runs at a time, since each already
# runs its two searches side by side.
write-vmin: netlists layout
	signoff sim $(CONFIG) write_vmin --corner ss_cold --samples 5 -j 1 | tee build/write_vmin.txt

write-after-write: netlists layout
	signoff sim $(CONFIG) write_after_write --corner ff_hot,ss_cold --at vdd=1.35 -j 2 | tee build/write_after_write.txt

# Data retention voltage at every corner of the lock: the lowest VCC at which every cell
# keeps a checkerboard and its inverse through 10 us in retention, and the current there.
retention: netlists layout
	signoff sim $(CONFIG) retention --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2 | tee build/retention.txt

# self-test logic: lint in each tool that reads it, and the stock OpenROAD flow
rtl-lint:
	iverilog -g2012 -o /dev/null rtl/self_test.sv
	verilator --lint-only -Wall rtl/self_test.sv
	yosys -q -p 'read_slang rtl/self_test.sv; hierarchy -check -top self_test; synth -top self_test'

flow:
	python3 flow/run_flow.py

clean:
	rm -rf build
