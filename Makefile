ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc),)
$(error PDK_ROOT must name a folder holding sky130A, not "$(PDK_ROOT)")
endif

.DELETE_ON_ERROR:

CELLS := cowlrail_pass cowlrail_fbnet cowlrail_aux cowlrail_ea cowlrail_bias
SPICE_CELLS := cowlrail_start cowlrail_ilim cowlrail_sink
NETLISTS := $(CELLS:%=build/spice/%.spice) $(SPICE_CELLS:%=build/spice/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

LAYOUTS := build/layout/cowlrail_aux.gds build/layout/cowlrail_fbnet.gds build/layout/cowlrail_ea.gds
PLOTS := $(LAYOUTS:build/layout/%.gds=doc/%.png)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout model model-sweeps plots datasheet plot-tools typical check tables range12-noise-check crossings clean

all: netlists layout model

netlists: $(NETLISTS)

# Leaf netlists keep the symbols' junction-area expressions
build/spice/%.spice: xschem/%.sch xschem/%.sym | build/spice
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/spice -N $*.spice $< > build/spice/$*.log 2>&1 || { cat build/spice/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: symbols missing"; rm -f $@; exit 1; }

# Hand-written leaves are copied, so every leaf netlist sits in one folder
$(SPICE_CELLS:%=build/spice/%.spice): build/spice/%.spice: spice/cells/%.spice | build/spice
	@grep -q '^\.subckt $* ' $< || { echo "$<: no .subckt $*"; exit 1; }
	cp $< $@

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

# DATASHEET PLOTS, from fresh runs on the extracted core
# Every run of one bench shares signoff's output folder, so one rule runs all
# of a bench's points in a single signoff sim. SIM_JOBS caps the simulations
# that signoff runs at once.
SIM_JOBS ?= 2
DATASHEET := build/datasheet
COLLECT := tclsh scripts/datasheet_collect.tcl -j $(SIM_JOBS)
DRAW := tclsh scripts/datasheet_plot.tcl
SIM_INPUTS := $(NETLISTS) $(LAYOUTS) spice/cowlrail.spice signoff/cowlrail.toml signoff/cowlrail.limits.toml \
	scripts/datasheet_collect.tcl
DRAW_INPUTS := scripts/datasheet_plot.tcl plots/style.gp
DATASHEET_PLOTS := $(addprefix doc/plot_,noise_density.png loop.png psrr.png loadstep.png powerup.png)

NOISE_RUNS := $(foreach corner,tt ss_cold ff_hot,$(DATASHEET)/noise/$(corner)_iload_0.01_sel18_1.0.txt)
LOOP_RUNS := $(foreach load,0.0001 0.02,$(DATASHEET)/loop/tt_iload_$(load)_sel18_1.0.txt)
PSRR_RUNS := $(foreach corner,tt ss_cold ff_hot,$(DATASHEET)/psrr/$(corner)_iload_0.01_sel18_1.0_vdd_2.5.txt)
LOADSTEP_RUNS := $(foreach range,0.0 1.0,$(DATASHEET)/loadstep/tt_sel18_$(range).txt)
MODEL_RUNS := $(foreach corner,tt ss_cold ff_hot,$(DATASHEET)/model/$(corner).txt)
POWERUP_RUNS := $(foreach range,0.0 1.0,$(DATASHEET)/powerup/tt_iload_0.01_ramp_us_100.0_range_open_0.0_sel18_$(range).txt)

# Series of the noise plot, LABEL FILE COLUMN each, the label quoted
NOISE_SERIES = \
	"tt, 27 C, 3.3 V" $(word 1,$(NOISE_RUNS)) 1 \
	"ss_cold, -40 C, 2.5 V" $(word 2,$(NOISE_RUNS)) 1 \
	"ff_hot, 125 C, 3.6 V" $(word 3,$(NOISE_RUNS)) 1
NOISE_MODEL = \
	"model, tt" $(word 1,$(MODEL_RUNS)) 1 \
	"model, ss_cold" $(word 2,$(MODEL_RUNS)) 1 \
	"model, ff_hot" $(word 3,$(MODEL_RUNS)) 1
NOISE_EXTRA ?=

datasheet: plots $(DATASHEET_PLOTS)

plot-tools:
	@command -v gnuplot > /dev/null || { apt-get update -qq && \
	    apt-get install -y -qq --no-install-recommends gnuplot-nox > /dev/null; }
	@command -v gnuplot > /dev/null || { echo "gnuplot is missing and did not install"; exit 1; }

$(NOISE_RUNS) &: tb/noise.spice scripts/noise_post.tcl $(SIM_INPUTS)
	$(COLLECT) noise noise_vout.txt $(DATASHEET)/noise --corner tt,ss_cold,ff_hot --at iload=0.01 --at sel18=1

$(MODEL_RUNS) &: scripts/model_bench.tcl scripts/model_extract.tcl $(wildcard tb/model/*.spice) \
		build/model/cowlrail_noise_model.vvp $(SIM_INPUTS)
	$(COLLECT) model model_density.txt $(DATASHEET)/model --corner tt,ss_cold,ff_hot

$(LOOP_RUNS) &: tb/loop.spice scripts/loop_margin.tcl $(SIM_INPUTS)
	$(COLLECT) loop loop.txt $(DATASHEET)/loop --corner tt --at iload=0.0001,0.02 --at sel18=1

$(PSRR_RUNS) &: tb/psrr.spice $(SIM_INPUTS)
	$(COLLECT) psrr psrr.txt $(DATASHEET)/psrr --corner tt,ss_cold,ff_hot --at vdd=2.5 --at iload=0.01 --at sel18=1

$(LOADSTEP_RUNS) &: tb/loadstep.spice $(SIM_INPUTS)
	$(COLLECT) loadstep loadstep.txt $(DATASHEET)/loadstep --corner tt --at sel18=0,1

$(POWERUP_RUNS) &: tb/powerup.spice $(SIM_INPUTS)
	$(COLLECT) powerup powerup.txt $(DATASHEET)/powerup --corner tt \
	    --at iload=0.01 --at sel18=0,1 --at ramp_us=100 --at range_open=0

doc/plot_noise_density.png: $(NOISE_RUNS) $(MODEL_RUNS) $(wildcard $(NOISE_EXTRA)) plots/noise_density.gp $(DRAW_INPUTS) | plot-tools
	$(DRAW) -bench noise -key "1.8 V range, 10 mA" -log xy plots/noise_density.gp $@ $(NOISE_SERIES) $(NOISE_MODEL) $(NOISE_EXTRA)

doc/plot_loop.png: $(LOOP_RUNS) plots/loop.gp $(DRAW_INPUTS) | plot-tools
	$(DRAW) -bench loop -key "tt, 1.8 V range" -log x plots/loop.gp $@ \
	    "0.1 mA load" $(word 1,$(LOOP_RUNS)) 1 "20 mA load" $(word 2,$(LOOP_RUNS)) 1

doc/plot_psrr.png: $(PSRR_RUNS) plots/psrr.gp $(DRAW_INPUTS) | plot-tools
	$(DRAW) -bench psrr -key "1.8 V range, 10 mA, 2.5 V input" -log x plots/psrr.gp $@ \
	    "tt, 27 C" $(word 1,$(PSRR_RUNS)) 1 "ss_cold, -40 C" $(word 2,$(PSRR_RUNS)) 1 \
	    "ff_hot, 125 C" $(word 3,$(PSRR_RUNS)) 1

doc/plot_loadstep.png: $(LOADSTEP_RUNS) plots/loadstep.gp $(DRAW_INPUTS) | plot-tools
	$(DRAW) -bench loadstep -key "tt, 0.1 mA to 20 mA at 1 ms, back at 4 ms" plots/loadstep.gp $@ \
	    "1.2 V range" $(word 1,$(LOADSTEP_RUNS)) 1 "1.8 V range" $(word 2,$(LOADSTEP_RUNS)) 1

doc/plot_powerup.png: $(POWERUP_RUNS) plots/powerup.gp $(DRAW_INPUTS) | plot-tools
	$(DRAW) -bench powerup -key "tt, 10 mA, 100 us input ramp" plots/powerup.gp $@ \
	    "VIN" $(word 2,$(POWERUP_RUNS)) 1 "VOUT, 1.8 V range" $(word 2,$(POWERUP_RUNS)) 2 \
	    "VOUT, 1.2 V range" $(word 1,$(POWERUP_RUNS)) 2

clean:
	rm -rf build

# MAIN JOB: every bench once at the typical corner
BENCHES = $(shell awk '/^\[\[bench\]\]/ {bench = 1; next} bench && /^name = / {gsub(/"/, "", $$3); print $$3; bench = 0}' signoff/cowlrail.toml)

typical: netlists layout model
	@for bench in $(BENCHES); do signoff sim signoff/cowlrail.toml $$bench --corner tt || exit 1; done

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

# CROSSINGS, outside CI: one bench at a time per crossing, benches in parallel,
# without mismatch samples
# (make -j 4 crossings runs four benches of two simulations each on 8 cores)
CROSSING_JOBS = 2
CROSSING_RUN ?= make crossings at commit $(shell git rev-parse --short HEAD)
CROSSINGS = ss_hot_low_supply ff_hot_low_supply ff_cold_high_supply ss_cold_low_passives ff_hot_high_passives
CROSSING_BENCHES = ea aux bias_dc pass fbnet_noise auxloop noise loop psrr regulation powerup \
	holdstep linestep brownout lockout enable short ilim_onset
CROSSING_AT_loop = --at iload=0,0.02 --at sel18=0,1
CROSSING_AT_powerup = --at iload=0.01 --at sel18=0,1 --at ramp_us=10,10000
CROSSING_AT_short = --at iload=0.01 --at sel18=0,1 --at soft=0,1

crossings: $(CROSSING_BENCHES:%=build/crossings/%.done)
	tclsh scripts/crossings_report.tcl build/crossings doc/crossings.rst "$(CROSSING_RUN)"

build/crossings/%.done: netlists
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    signoff sim crossings/cowlrail_crossings.toml $* --corner $$corner --samples 0 -j $(CROSSING_JOBS) $(CROSSING_AT_$*) \
	        > build/crossings/$$corner.$*.log 2>&1; \
	    echo "$* $$corner: exit $$?"; \
	done
	@touch $@

# TABLES from the figures that make check left in build/signoff/
RUN ?= $(error name the run that made the figures: make tables RUN=...)
FIGURES = build/signoff/$(1)/spec/values.csv signoff/$(1)$(2).toml
tables:
	tclsh scripts/results_table.tcl "$(RUN)" README.md signoff/pending \
	    $(call FIGURES,cowlrail,.limits) $(call FIGURES,cowlrail,) \
	    $(call FIGURES,cowlrail_ea,.limits) $(call FIGURES,cowlrail_ea,) \
	    $(call FIGURES,cowlrail_aux,.limits) $(call FIGURES,cowlrail_aux,) \
	    $(call FIGURES,cowlrail_fbnet,.limits) $(call FIGURES,cowlrail_fbnet,)
	tclsh scripts/datasheet_table.tcl build/signoff/cowlrail/spec/values.csv "$(RUN)" \
	    doc/characteristics.rst signoff/cowlrail.limits.toml signoff/cowlrail.toml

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
