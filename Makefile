XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl engine test converter plots clean

all: netlist rtl

netlist: $(NETLISTS)

rtl: build/cosim.vvp

# d_cosim takes the first top-level module, so the wrapper is named as the only one
build/cosim.vvp: rtl/calibration.sv rtl/encoder.sv rtl/converter_logic.sv rtl/cosim.sv | build
	iverilog -g2012 -Wall -s cosim -o $@ $^

# tcltest exits with zero after a failure, so its summary line is read
engine: | build
	tclsh tests/engine.test 2>&1 | tee build/engine.log
	@grep -Eq 'Passed[[:space:]]+[1-9][0-9]*[[:space:]]+Skipped[[:space:]]+0[[:space:]]+Failed[[:space:]]+0$$' build/engine.log

test: netlist
	tclsh tests/all.tcl

converter: all
	signoff sim signoff/crossclockflash.toml converter --corner tt

# The datasheet's plots need gnuplot, a converter run's log (CONVERTER_LOG), a model run's codes
# (MODEL_CODES) and the title that names the runs (PLOT_TITLE).
plots:
	tclsh scripts/plots.tcl "$(CONVERTER_LOG)" "$(MODEL_CODES)" "$(PLOT_TITLE)" doc/plots

# xschem wants an .xschem folder in HOME, which an empty HOME in CI lacks
build/%.spice: cells/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

build:
	mkdir -p build

clean:
	rm -rf build
