XSCHEM ?= xschem
CELLS := bias_mirror ota comp_stage sampler phase_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: netlists sim test clean

netlists: $(NETLISTS)

# xschem needs a config folder under HOME, which CI leaves empty
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist "$(HOME)/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no subcircuit $*" >&2; rm -f $@; exit 1; }

# whole sign-off of every configuration
sim: netlists
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
