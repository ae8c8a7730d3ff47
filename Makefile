# ==============================================================================
# Makefile             bleepwake build, benches and tests
# ==============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
VENV     := build/venv
PYTHON   := $(VENV)/bin/python

LEAVES   := bw_lna bw_envdet bw_bbamp bw_comp bw_bias bw_pwr
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
SHELL_SO := build/shell/bw_ctrl_shell.so
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists shell venv unit crosscheck test wake shares residual_corners clean

all: netlists shell

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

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
# Mismatch sweeps, outside CI
# ------------------------------------------------------------------------------

CORES ?= 2

shares: all
	CORES=$(CORES) tclsh benches/shares.tcl $(SHARES)

# The corners of the smallest and the largest trim step
residual_corners: all
	signoff sim signoff/bleepwake.toml trim --corner fast_hot,fast_cold --samples 20 \
	    -j $(CORES) --out build/residual_corners

clean:
	rm -rf build
