XSCHEM ?= xschem
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := bias_mirror ota comp_stage sampler phase_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: netlists layout sim test clean

netlists: $(NETLISTS) build/netlist/amp_core.spice

# xschem needs a config folder under HOME, which CI leaves empty
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist "$(HOME)/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no subcircuit $*" >&2; rm -f $@; exit 1; }

# the drawn core's schematic: amp_core with both leaves
build/netlist/amp_core.spice: build/netlist/ota.spice build/netlist/comp_stage.spice spice/amp_core.spice
	cat $^ > $@

# magic keeps going after a script error, so the script removes its old
# output first and the rule checks that a new GDS was written
layout: build/layout/amp_core.gds

build/layout/amp_core.gds: layout/amp_core.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/amp_core.tcl </dev/null
	@test -s $@ || { echo "error: magic wrote no $@" >&2; exit 1; }

# whole sign-off of every configuration
sim: netlists layout
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
