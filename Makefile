# hoasmix build

PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = lo_buffer delay_stage mixer_core follower bias
NETLISTS = $(CELLS:%=build/%.spice)

.PHONY: all netlists test signoff check trim ifrun plots clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder under HOME and must not share undo files with parallel runs
build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no subcircuit $*"; rm -f $@; exit 1; }

test: netlists
	python3 -m pytest -q tests --basetemp=build/pytest

signoff: netlists
	signoff run signoff/hoasmix.toml

# what CI runs after the build
check: test signoff

# 25 MHz IF record at tt, prints the conversion gain
ifrun: netlists
	signoff sim signoff/hoasmix.toml ifrun --corner tt

trim: netlists
	python3 measure/pick_trim.py --config signoff/hoasmix.toml --output benches/trim.inc

# datasheet plots from the last sign-off run
plots:
	python3 doc/plots.py build/signoff/hoasmix --output doc

clean:
	rm -rf build
