# ==============================================================================
# Makefile             bleepwake build, benches and tests
# ==============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3
VENV     := build/venv
PYTHON   := $(VENV)/bin/python

LEAVES   := bw_lna bw_envdet bw_bbamp bw_comp bw_bias bw_pwr
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
SHELL_SO := build/shell/bw_ctrl_shell.so
DRAWN    := bw_lna bw_envdet
LAYOUTS  := $(patsubst %,build/layout/%.gds,$(DRAWN))
PICTURES := $(patsubst %,doc/%.png,$(DRAWN))
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

MODEL    := build/model/bleepwake.osdi

.PHONY: all netlists shell layout model pictures plots venv unit crosscheck test wake wake_search wake_clocks shares residual_corners clean

all: netlists shell layout model

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

build/xschem/bw_comp.spice: xschem/bw_trim_unit.sch xschem/bw_trim_unit.sym

# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

layout: $(LAYOUTS) $(patsubst %,build/extracted/%.fingers.spice,$(DRAWN))

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "$@ was not written, see build/layout/$*.log"; exit 1; }

# The simulated netlist of each drawn cell: Magic's extraction with the
# fingers of each transistor joined
build/extracted/%.fingers.spice: build/layout/%.gds layout/fingers.tcl
	signoff extract signoff/$*.toml $*
	tclsh layout/fingers.tcl build/extracted/$*.spice $@

# Pictures are committed; remake them after a layout change
pictures: $(PICTURES)

doc/bw_lna.png: build/layout/bw_lna.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 1200

doc/bw_envdet.png: build/layout/bw_envdet.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 900

# ------------------------------------------------------------------------------
# Controller shell for d_cosim
# ------------------------------------------------------------------------------

shell: $(SHELL_SO)

$(SHELL_SO): sim/bw_ctrl_shell.v rtl/bw_ctrl.sv
	rm -rf build/shell && mkdir -p build/shell
	cp sim/bw_ctrl_shell.v build/shell/
	cd build/shell && ngspice vlnggen bw_ctrl_shell.v ../../rtl/bw_ctrl.sv
	@test -f $@ || { echo "$@ was not built"; exit 1; }

# ------------------------------------------------------------------------------
# Envelope model of the chain
# ------------------------------------------------------------------------------

model: $(MODEL)

$(MODEL): model/bleepwake.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -f $@ || { echo "$@ was not built"; exit 1; }

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

venv: $(PYTHON)

$(PYTHON): tests/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r tests/requirements.txt
	@touch $@

unit:
	tclsh tests/unit.tcl

crosscheck: $(PYTHON)
	$(PYTHON) tests/crosscheck.py

test: all unit crosscheck
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

wake: all
	signoff sim signoff/bleepwake.toml wake --corner tt

# ------------------------------------------------------------------------------
# Sweeps outside CI
# ------------------------------------------------------------------------------

CORES ?= 2

shares: all
	CORES=$(CORES) tclsh benches/shares.tcl $(SHARES)

# A call already on the air during the search
wake_search: all
	signoff sim signoff/sweeps/wake_search.toml wake_search --corner tt --out build/sweeps/wake_search

# CLK at either end of its range
wake_clocks: all
	signoff sim signoff/sweeps/wake_clocks.toml wake_clock --corner tt,slow_cold \
	    -j $(CORES) --out build/sweeps/wake_clocks

# The corners of the smallest and the largest trim step
residual_corners: all
	signoff sim signoff/bleepwake.toml trim --corner slow_cold,fast_cold --samples 20 \
	    -j $(CORES) --out build/residual_corners

# ------------------------------------------------------------------------------
# Datasheet curves, from a finished signoff run
# ------------------------------------------------------------------------------

RUN      ?= build/signoff/bleepwake
DOC_VENV := build/venv-doc

$(DOC_VENV)/bin/python: doc/plots/requirements.txt
	python3 -m venv $(DOC_VENV)
	$(DOC_VENV)/bin/pip install --quiet -r doc/plots/requirements.txt
	@touch $@

plots: $(DOC_VENV)/bin/python
	tclsh doc/plots/rf.tcl $(RUN) build/plots
	tclsh doc/plots/levels.tcl $(RUN) build/plots
	tclsh doc/plots/timing.tcl $(RUN) build/plots
	$(DOC_VENV)/bin/python doc/plots/plot.py rf build/plots doc/datasheet_rf.png
	$(DOC_VENV)/bin/python doc/plots/plot.py levels build/plots doc/datasheet_levels.png
	$(DOC_VENV)/bin/python doc/plots/plot.py timing build/plots doc/datasheet_timing.png

clean:
	rm -rf build
