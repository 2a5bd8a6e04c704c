PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := rf_input drv_taper pa_core x_tank bias out_match ind_q10 idle_guard
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem
CORNER ?= tt
BLOCK_CORNER ?= ss_cold
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# subcircuit parameters
PARAMS_ind_q10 := l=1n

.PHONY: all netlists pa core model phases crossings amam plots test unit signoff clean layout layout-png extract extract-drawn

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

pa: netlists extract
	signoff sim signoff/belpae.toml pa --corner $(CORNER)

# Ron of M1 plus M2 and the capacitances at D and X, on the drawn core
core: netlists extract
	signoff sim benches/blocks/blocks.toml core --corner $(BLOCK_CORNER) --samples 0

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic draws pa_core into build/layout, with its path resistances in build/layout/pa_core_paths.txt,
# and fails when a path passes its limit. Magic writes RN without EXTBlock, which KLayout adds to the GDS
# that sign-off reads. KLayout runs on a path's failure too, since Magic has written the GDS by then and
# extract-drawn takes it as drawn.
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl; status=$$?; \
	klayout -zz -r layout/extblock.py -rd gds=build/layout/pa_core.gds && exit $$status

# Magic's extraction, its parallel fingers merged so that a transient runs at the schematic's pace,
# with the layout's path resistances as lumped resistors
extract: layout
	$(MAKE) extract-drawn

# the same for whatever build/layout holds, drawn or not within its limits
extract-drawn:
	signoff extract signoff/core.toml pa_core -D pa_core_extracted=
	python3 -m belpae.merge build/extracted/pa_core.spice build/extracted/pa_core.merged.spice \
		--paths build/layout/pa_core_paths.txt

layout-png: layout
	python3 doc/pa_core_layout.py build/layout/pa_core.gds doc/pa_core_layout.png

# the enable bench at eight carrier phases, ss_cold and ff_cold at 1.3 V; not part of CI
phases: netlists extract
	python3 -m belpae.phases --corner ss_cold --corner ff_cold --vdd 1.3 --phases 8 --jobs 3 \
		--out build/phases --table build/phases/table.md

# the short benches in four cases that the corners don't hold; not part of CI
crossings: netlists extract
	python3 -m belpae.crossings --jobs 2 --out build/crossings --table build/crossings/table.md

# Pout, DE and PAE against VDDPA at CORNER, VDDD at the corner's supply; not part of CI
amam: netlists extract
	python3 -m belpae.amam --corner $(CORNER) --jobs 2 --out build/amam

# block runs, the model with its AM-AM curve and one pa run at a corner
model: netlists extract
	signoff sim signoff/belpae.toml model --corner $(CORNER) --samples 0

# drain and X waveforms, the supply sweep beside the model's and the band at tt, into doc/; not part of CI
plots: netlists extract amam
	$(MAKE) model CORNER=tt
	python3 doc/plots.py $(PLOTS_OPTIONS)

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: netlists extract
	@status=0; for configuration in $(CONFIGURATIONS); do \
		signoff run $$configuration || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending || status=1; exit $$status

clean:
	rm -rf build
