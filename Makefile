PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

CELLS := rf_input drv_taper pa_core bias out_match ind_q10
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem
CORNER ?= tt

# subcircuit parameters
PARAMS_ind_q10 := l=1n

.PHONY: all netlists pa test clean

all: netlists pa

netlists: $(NETLISTS)

# xschem writes no parameters on the top .subckt line, so the rule appends them.
# It also appends the children's definitions, which the rule cuts: sign-off supplies
# every leaf cell from its own netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o $(@D) $<
	sed -i '/^\.ends/q' $@
	$(if $(PARAMS_$*),sed -i '/^\.subckt $* /s/$$/ $(PARAMS_$*)/' $@)

pa: netlists
	signoff sim signoff/belpae.toml pa --corner $(CORNER)

clean:
	rm -rf build
