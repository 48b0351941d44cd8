XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl test converter clean

all: netlist rtl

netlist: $(NETLISTS)

rtl: build/cosim.vvp

build/cosim.vvp: rtl/calibration.sv rtl/encoder.sv rtl/cosim.sv | build
	iverilog -g2012 -Wall -o $@ $^

test:
	tclsh tests/all.tcl

converter: all
	signoff sim signoff/crossclockflash.toml converter --corner tt

# xschem wants an .xschem folder in HOME, which an empty HOME in CI lacks
build/%.spice: cells/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

build:
	mkdir -p build

clean:
	rm -rf build
