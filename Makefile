ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc),)
$(error PDK_ROOT must name a folder holding sky130A, not "$(PDK_ROOT)")
endif

.DELETE_ON_ERROR:

CELLS := cowlrail_pass cowlrail_fbnet cowlrail_aux cowlrail_ea cowlrail_bias
NETLISTS := $(CELLS:%=build/spice/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

LAYOUTS := build/layout/cowlrail_aux.gds build/layout/cowlrail_fbnet.gds build/layout/cowlrail_ea.gds
PLOTS := $(LAYOUTS:build/layout/%.gds=doc/%.png)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout model model-sweeps plots typical check rangestep-corners range12-noise-check crossings clean

all: netlists layout model

netlists: $(NETLISTS)

# Leaf netlists keep the symbols' junction-area expressions
build/spice/%.spice: xschem/%.sch xschem/%.sym | build/spice
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/spice -N $*.spice $< > build/spice/$*.log 2>&1 || { cat build/spice/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: symbols missing"; rm -f $@; exit 1; }

build/spice build/layout:
	mkdir -p $@

# NOISE MODEL
MODEL_SOURCES := model/cowlrail_math.sv $(filter-out model/cowlrail_math.sv,$(wildcard model/*.sv))

model: build/model/cowlrail_noise_model.vvp

build/model/cowlrail_noise_model.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

# LAYOUT
# Magic exits with status 0 even when its script fails, so a missing GDS is the test
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl | build/layout
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { grep -i error build/layout/$*.log; echo "$@: Magic wrote no GDS"; exit 1; }

plots: $(PLOTS)

doc/%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

clean:
	rm -rf build

# MAIN JOB: every bench once at the typical corner
BENCHES = $(shell awk '/^\[\[bench\]\]/ {bench = 1; next} bench && /^name = / {gsub(/"/, "", $$3); print $$3; bench = 0}' signoff/cowlrail.toml)

typical: netlists layout model
	@for bench in $(BENCHES); do signoff sim signoff/cowlrail.toml $$bench --corner tt || exit 1; done

# RECORDED SWEEPS: range steps at the extreme corners, outside CI
rangestep-corners: netlists layout
	@for corner in ss_cold ff_hot; do signoff sim signoff/cowlrail.toml rangestep --corner $$corner || exit 1; done

# 1.2 V range noise with the switch, and in a copy with the switch as its Ron
# Both run on the schematic, because the drawn feedback network keeps its switch
range12-noise-check: netlists
	rm -rf build/range12 && mkdir -p build/range12
	rsync -a --exclude build --exclude .git ./ build/range12/
	cd build/range12 && patch -s -p1 < tests/cases/range12_switch_as_resistor.patch && $(MAKE) -s netlists
	signoff sim signoff/cowlrail.toml noise --corner tt --at sel18=0 --schematic
	cd build/range12 && signoff sim signoff/cowlrail.toml noise --corner tt --at sel18=0 --schematic

# MODEL SWEEPS, outside CI: fresh block simulations at tt for each point
MODEL_LOADS = 0.0001 0.001 0.005 0.01 0.02
MODEL_TEMPS = -40 0 27 85 125
MODEL_RUN = build/signoff/cowlrail.sim.model/spec/model

model-sweeps: netlists layout model
	rm -rf build/model-sweeps && mkdir -p build/model-sweeps
	@for load in $(MODEL_LOADS); do \
	    signoff sim signoff/cowlrail.toml model --corner tt --at iload=$$load \
	        > build/model-sweeps/load_$$load.sim 2>&1 || { cat build/model-sweeps/load_$$load.sim; exit 1; }; \
	    cp $(MODEL_RUN)/tt_iload_$$load/command.log build/model-sweeps/load_$$load.log || exit 1; \
	done
	@for temp in $(MODEL_TEMPS); do \
	    signoff sim signoff/cowlrail.toml model --corner tt --at iload=0.01 --at temp=$$temp \
	        > build/model-sweeps/temp_$$temp.sim 2>&1 || { cat build/model-sweeps/temp_$$temp.sim; exit 1; }; \
	    cp $(MODEL_RUN)/tt_iload_0.01_temp_$$temp.0/command.log build/model-sweeps/temp_$$temp.log || exit 1; \
	done
	tclsh scripts/model_sweeps.tcl build/model-sweeps doc/model_sweeps.rst

# CROSSINGS, outside CI: one bench at a time per crossing, benches in parallel
CROSSINGS = ss_hot_low_supply ff_hot_low_supply ff_cold_high_supply ss_cold_low_passives ff_hot_high_passives
CROSSING_BENCHES = ea aux bias_dc pass fbnet_noise auxloop noise loop psrr regulation powerup
CROSSING_AT_loop = --at iload=0,0.02 --at sel18=0,1

crossings: $(CROSSING_BENCHES:%=build/crossings/%.done)
	tclsh scripts/crossings_report.tcl build/crossings doc/crossings.rst

build/crossings/%.done: netlists
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    signoff sim crossings/cowlrail_crossings.toml $* --corner $$corner $(CROSSING_AT_$*) \
	        > build/crossings/$$corner.$*.log 2>&1; \
	    echo "$* $$corner: exit $$?"; \
	done
	@touch $@

# TESTS AND SIGN-OFF, as CI runs them
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlists layout model
	@status=0; \
	tclsh tests/run.tcl > build/tests.log 2>&1 || status=1; \
	cat build/tests.log; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/signoff-$$name.log 2>&1 || status=1; \
	    cat build/signoff-$$name.log; \
	    tclsh scripts/bench_times.tcl build/signoff/$$name/spec || status=1; \
	done; \
	echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending; \
	for config in $(CONFIGS); do tail -n 1 build/signoff-$$(basename $$config .toml).log; done; \
	tail -n 1 build/tests.log; \
	exit $$status
