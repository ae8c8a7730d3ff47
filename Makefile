# ==============================================================================
# Makefile             bleepwake build, benches and tests
# ==============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES   := bw_lna bw_envdet bw_bbamp bw_comp bw_bias bw_pwr
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists
all: netlists

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
