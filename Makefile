# hoasmix build

PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = lo_buffer delay_stage driver_bias mixer_core amplitude_loop gate_bias hold_loop follower bias
NETLISTS = $(CELLS:%=build/%.spice)

.PHONY: all netlists test signoff check trim ifrun plots layout crossed clean model model-curves

all: netlists model

netlists: $(NETLISTS)

# xschem needs its own folder under HOME and must not share undo files with parallel runs
build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no subcircuit $*"; rm -f $@; exit 1; }

test: netlists
	python3 -m pytest -q tests --basetemp=build/pytest

# The two configurations run side by side; the core's report follows the top level's,
# and either verdict failing fails the target.
signoff: netlists layout model
	@mkdir -p build
	signoff run signoff/core.toml > build/core_signoff.log 2>&1 & core=$$!; \
	signoff run signoff/hoasmix.toml; top=$$?; \
	wait $$core; drawn=$$?; \
	cat build/core_signoff.log; \
	test $$top -eq 0 && test $$drawn -eq 0

# what CI runs after the build
check: test signoff

# 25 MHz IF record at tt, prints the conversion gain
ifrun: netlists layout
	signoff sim signoff/hoasmix.toml ifrun --corner tt

trim: netlists layout
	python3 measure/pick_trim.py --config signoff/hoasmix.toml --target-ps 12 --output benches/trim.inc

# Verilator build of the real-number model, which the model bench runs at every corner
model:
	python3 model/run_model.py build --build build/model

# model IF spectrum and compression curve from the parameters of the last sign-off run
RUN ?= build/signoff/hoasmix
CORNER ?= tt
model-curves: model
	python3 model/curves.py $(firstword $(RUN))/spec/model/$(CORNER) --build build/model --output build/model/curves

# datasheet plots from the last sign-off run, or several signoff sim folders, and the model curves
plots:
	python3 doc/plots.py $(RUN) --output doc --curves build/model/curves

# Magic draws the switch core from its script into build/
layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mixer_core.tcl < /dev/null

clean:
	rm -rf build

# shortest bench of each block at the crossed corners
crossed: netlists layout
	for bench in buffer_loop follower_loop gate_bias_loop lo_window conversion; do \
	  signoff sim benches/crossed_corners.toml $$bench || exit 1; \
	done
