XSCHEM ?= xschem
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := bias_mirror ota comp_stage sampler phase_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

CROSSINGS := crossings/track_hold.toml
CROSSING_CORNERS := ss_cold_high ff_hot_low ff_cold_high sf fs ss_passives_low ff_passives_high
CROSSING_BENCHES := phases switches reference gain loop step
CROSSING_FIGURES := \
  phases.lead_min_ns phases.lead_max_ns phases.nonoverlap_fall_min_ns phases.nonoverlap_fall_max_ns \
  phases.nonoverlap_rise_min_ns phases.delay_max_ns phases.parked_ok phases.phase_current_ua \
  switches.ron_max_kohm switches.ron_s1_max_kohm switches.ron_s3_max_kohm switches.headroom_mv \
  switches.m1_headroom_mv switches.m2_headroom_mv switches.m1c_headroom_mv switches.m3_headroom_mv \
  switches.m4_headroom_mv switches.m3c_headroom_mv switches.m4c_headroom_mv switches.m5_headroom_mv \
  switches.m5_switched_headroom_mv switches.m6_headroom_mv switches.m6c_headroom_mv \
  switches.m7_headroom_mv switches.m7c_headroom_mv \
  switches.mi1_headroom_mv switches.mi2_headroom_mv switches.mo1_headroom_mv switches.mo2_headroom_mv \
  switches.mns_headroom_mv switches.mb1_headroom_mv switches.mpb2_headroom_mv switches.mpv_headroom_mv \
  switches.mpq_headroom_mv switches.mpm_headroom_mv switches.mpb_headroom_mv switches.mnc_headroom_mv \
  switches.mnv_headroom_mv switches.mnr_headroom_mv switches.mpr_headroom_mv \
  reference.reference_margin_mv reference.pin_v reference.pin_ua reference.master_ua reference.source_margin_mv \
  gain.gain_db gain.gain_1v3_db gain.a1_db gain.second_stage_db gain.k_pct \
  gain.tau_out_ns gain.c_offset_mv \
  loop.pm_hold_deg loop.pm_track_deg loop.crossover_hold_mhz loop.crossover_track_mhz \
  step.start_ns step.settle_ns step.overshoot_pct step.tail_mv step.c_gap_mv
comma := ,
space := $(subst x, ,x)

.PHONY: netlists layout sim test crossings model sfdr plots clean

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

# outside CI: the model bench at the four corners, two at a time, then the model's long records
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
model: netlists layout
	@rm -rf build/model; mkdir -p build/model
	@signoff sim signoff/track_hold.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --samples 0 \
	  -j 2 --out build/model/runs >build/model/sim.log 2>&1 || \
	  { echo "error: the model bench failed, see build/model/sim.log" >&2; exit 1; }
	@cat build/model/sim.log
	tclsh tools/model_records.tcl -runs build/model/runs/spec/model -corners '$(MODEL_CORNERS)' \
	  -out build/model/records.txt

# outside CI: the sine bench at tt through three sources and at the slow corners through 1 kOhm,
# then vin's load at the four corners, two simulations at a time
SFDR_SOURCES := 1000 300 100
SFDR_TYPICAL := $(SFDR_SOURCES:%=tt_source_resistance_%.0)
SFDR_SLOW := ss_cold ss_hot
SFDR_FIGURES := sine.sfdr_db sine.spur_dbc sine.spur_bin sine.fundamental_v
VIN_LOAD_CORNERS := tt ss_cold ss_hot ff_hot
VIN_LOAD_FIGURES := $(foreach state,track hold,\
  $(foreach level,0v5 0v6 0v7 0v8 0v9 1v0 1v1 1v2 1v3,vin_load.$(state)_at_$(level)_pf))
sfdr: netlists layout
	@rm -rf build/sfdr; mkdir -p build/sfdr
	@start=$$(date +%s); status=0; \
	signoff sim signoff/track_hold.toml sine --corner tt --at source_resistance=$(subst $(space),$(comma),$(SFDR_SOURCES)) \
	  -j 2 --out build/sfdr/typical >build/sfdr/typical.log 2>&1 || status=1; \
	signoff sim signoff/track_hold.toml sine --corner $(subst $(space),$(comma),$(SFDR_SLOW)) \
	  -j 2 --out build/sfdr/slow >build/sfdr/slow.log 2>&1 || status=1; \
	signoff sim signoff/track_hold.toml vin_load --corner $(subst $(space),$(comma),$(VIN_LOAD_CORNERS)) \
	  -j 2 --out build/sfdr/vin_load >build/sfdr/vin_load.log 2>&1 || status=1; \
	tclsh tools/crossings_table.tcl -runs build/sfdr/typical/spec -corners '$(SFDR_TYPICAL)' \
	  -figures '$(SFDR_FIGURES)' -out build/sfdr/typical.txt || status=1; \
	tclsh tools/crossings_table.tcl -runs build/sfdr/slow/spec -corners '$(SFDR_SLOW)' \
	  -figures '$(SFDR_FIGURES)' -out build/sfdr/slow.txt || status=1; \
	tclsh tools/crossings_table.tcl -runs build/sfdr/vin_load/spec -corners '$(VIN_LOAD_CORNERS)' \
	  -figures '$(VIN_LOAD_FIGURES)' -out build/sfdr/vin_load.txt || status=1; \
	{ echo "sine at tt against the source resistance"; cat build/sfdr/typical.txt; \
	  echo "sine through 1 kOhm at the slow corners"; cat build/sfdr/slow.txt; \
	  echo "vin's load (pF) against vin"; cat build/sfdr/vin_load.txt; \
	  echo "exit status $$status, $$(( $$(date +%s) - start )) s with two simulations at a time"; \
	} >build/sfdr/results.txt 2>&1; \
	cat build/sfdr/results.txt; [ $$status -eq 0 ]

# the datasheet's plots from the last sign-off run, which make sim makes
plots: layout doc/amp_core_layout.png
	@test -f build/signoff/track_hold/report.json || \
	  { echo "error: no build/signoff/track_hold/report.json, run make sim first" >&2; exit 1; }
	tclsh tools/plots.tcl -run build/signoff/track_hold -out doc/plots

doc/amp_core_layout.png: build/layout/amp_core.gds layout/snapshot.py
	$(KLAYOUT) -zz -r layout/snapshot.py

# outside CI: each block's shortest bench once at every crossing, two simulations at a time
crossings: netlists layout
	@rm -rf build/crossings; mkdir -p build/crossings
	@start=$$(date +%s); sim=0; table=0; \
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) \
	  -j 2 --out build/crossings/runs >build/crossings/sim.log 2>&1 || sim=$$?; \
	tclsh tools/crossings_table.tcl -runs build/crossings/runs/spec -corners '$(CROSSING_CORNERS)' \
	  -figures '$(CROSSING_FIGURES)' -out build/crossings/results.txt || table=1; \
	echo "signoff sim exit status $$sim, $$(( $$(date +%s) - start )) s with two simulations at a time" \
	  >>build/crossings/results.txt; \
	cat build/crossings/results.txt; [ $$sim -eq 0 ] && [ $$table -eq 0 ]

clean:
	rm -rf build
