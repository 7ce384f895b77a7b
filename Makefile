PYTHON ?= python3
# the largest run, the whole macro with the extracted array, peaks at 1.62 GB
# in ngspice, so memory bounds the simulations side by side at 2.5 GB each
MEMORY_JOBS := $(shell awk '/^MemTotal/ {print int($$2 / 2500000)}' /proc/meminfo)
JOBS ?= $(shell n=$$(nproc); m=$(MEMORY_JOBS); [ $$m -lt 1 ] && m=1; [ $$m -lt $$n ] && n=$$m; echo $$n)
CONFIG := signoff/flexsteer.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DECKS := $(addprefix build/benches/,function.sp settling.sp glitch.sp startup.sp headroom.sp rout.sp)
BENCHES := function trim linearity settling glitch rout stability startup startup_offset headroom bias_sweep

.PHONY: all netlists decks typical test check crossings records layout supply-drops clean

all: netlists decks typical

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

decks: $(DECKS)

$(DECKS) &: benches/decks.py benches/tester.py flexsteer/stimulus.py
	$(PYTHON) benches/decks.py build/benches

# every bench at the typical corner in one run, side by side on the cores;
# a bench that fails or prints no figure line fails the target
typical: netlists decks layout
	@signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) > build/typical.log 2>&1; \
	  status=$$?; grep '^row ' build/typical.log; \
	  for bench in $(BENCHES); do \
	    grep -q "^$$bench tt" build/typical.log || { echo "$$bench: no figures, see build/typical.log"; status=1; }; \
	  done; \
	  [ $$status -eq 0 ] || echo "signoff sim failed, see build/typical.log"; exit $$status

test:
	$(PYTHON) -m pytest -q tests

check: netlists decks layout test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

# each block's benches once at the crossings of the specification's ranges.
# Each case runs with its own temperature and VDDA as --at values, so a row's
# own points do not multiply it. VDDD stays the case's parameter, because the
# bias sweep's deck has no VDDD, so the rows that sweep VDDD run at both ends.
# Misses are recorded, a case that cannot run fails the target.
CROSSINGS := ss,ss_hot_low,ff_hot_low,tt_vdda_low,tt_vddd_low,ss_vdda_low,ss_vddd_low,ss_rc_low,ff_rc_high
CROSSING_BENCHES ?= $(BENCHES)
CROSSINGS_OUT ?= build/crossings
crossings: netlists decks layout
	@mkdir -p $(CROSSINGS_OUT); status=0; \
	for point in $$($(PYTHON) benches/crossings.py $(CROSSINGS)); do \
	  set -- $$(echo $$point | tr : ' '); \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$1 --at temp=$$2 --at vdd=$$3 \
	    --samples 0 -j $(JOBS) --out $(CROSSINGS_OUT)/$$1 > $(CROSSINGS_OUT)/$$1.log 2>&1 \
	    || { echo "case $$1 did not run, see $(CROSSINGS_OUT)/$$1.log"; status=1; }; \
	  grep '^row ' $(CROSSINGS_OUT)/$$1.log; \
	done; exit $$status

# 300-sample linearity records at tt and ss
records: netlists layout
	signoff sim $(CONFIG) linearity --corner tt,ss --samples 300 -j $(JOBS) \
	  --out build/records > build/records.log 2>&1 \
	  || { echo "the record run failed, see build/records.log"; exit 1; }
	$(PYTHON) benches/records.py build/records/spec/linearity tt ss

# master array drawn in Magic, its PNG for the documents, and its LVS schematic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/gds/flexsteer_master_array.gds

# the analog configuration's bench takes the bias generator from build/netlist
layout: $(LAYOUT) doc/flexsteer_master_array.png build/netlist/flexsteer_master_array.spice netlists

$(LAYOUT): layout/flexsteer_master_array.tcl spice/assignment.csv
	magic -dnull -noconsole -rcfile $(MAGICRC) $<

doc/flexsteer_master_array.png: layout/plot.py $(LAYOUT)
	$(PYTHON) layout/plot.py $(LAYOUT) $@

build/netlist/flexsteer_master_array.spice: spice/flexsteer_master_array.spice build/netlist/flexsteer_master_unit.spice
	cat $^ > $@

# VSS and VR1 of the array extracted with resistance, the largest difference
# between two units against the 0.05 mV budget, then one linearity run on it
DROPS := build/supply_drops
supply-drops: layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/supply_drops.tcl > $(DROPS).log 2>&1 \
	  || { echo "the resistance extraction failed, see $(DROPS).log"; exit 1; }
	$(PYTHON) layout/rc_netlist.py $(DROPS)/flexsteer_master_array_rc.spice \
	  spice/flexsteer_master_array.spice $(DROPS)/flexsteer_master_array.spice
	signoff sim benches/supply_drops.toml supply_drops linearity --corner tt --samples 0 -j 2 \
	  --out $(DROPS)/sim > $(DROPS)/sim.log 2>&1 \
	  || { echo "a supply-drop run failed, see $(DROPS)/sim.log"; exit 1; }
	@grep -E '^(supply_drops|linearity) tt' $(DROPS)/sim.log
	@grep -q '^supply_drops tt' $(DROPS)/sim.log || { echo "no supply-drop figures, see $(DROPS)/sim.log"; exit 1; }

clean:
	rm -rf build

# datasheet tables and curves from the folders of one signoff run; nothing is simulated
.PHONY: tables datasheet
SPEC ?= build/signoff/flexsteer/spec
ARRAY_SPEC ?= build/signoff/flexsteer_master_array/spec
CURVES ?= linearity,spectrum,settling,glitch,trim
LABEL_OPTION = $(if $(RUN_LABEL),--label "$(RUN_LABEL)")

tables: netlists
	$(PYTHON) doc/tables.py $(SPEC) $(ARRAY_SPEC) $(LABEL_OPTION)

datasheet: tables
	@test -f doc/flexsteer_master_array.png || { echo "doc/flexsteer_master_array.png is missing, run make layout"; exit 1; }
	$(PYTHON) doc/curves.py $(SPEC) doc/curves --only $(CURVES) $(LABEL_OPTION)

# input register: the stock OpenROAD flow, and its netlist as SPICE of kit
# cells (OpenROAD's CDL, renamed to the macro's pins). The netlist is
# committed as spice/flexsteer_register.spice and written again by
# make register; the flow bench fails when the flow's netlist differs.
REGISTER_FLOW := build/register_flow
REGISTER_RESULTS := $(REGISTER_FLOW)/results/sky130hd/flexsteer_register/base
REGISTER_CDL := $(REGISTER_RESULTS)/6_final.cdl
REGISTER_SOURCES := rtl/flexsteer_register.sv flow/config.mk flow/flexsteer_register.sdc flow/post_cts.tcl

.PHONY: register register-timing

register: $(REGISTER_CDL) flow/netlist.py
	$(PYTHON) flow/netlist.py $(REGISTER_CDL) spice/flexsteer_register.spice

# the flow's CDL rule does not wait for the final constraints, so finish is
# made first
$(REGISTER_CDL): $(REGISTER_SOURCES)
	rm -rf $(REGISTER_FLOW) && mkdir -p $(REGISTER_FLOW)
	MAKEFLAGS= TMPDIR=/tmp make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(REGISTER_FLOW) NUM_CORES=1 finish $(CURDIR)/$(REGISTER_CDL) \
	  > $(REGISTER_FLOW)/flow.log 2>&1 \
	  || { echo "the register's flow failed, see $(REGISTER_FLOW)/flow.log"; exit 1; }

# the settling budget at the slow corner: CLK pin to the last switch gate (the
# register from the kit's ss_n40C_1v60 Liberty with the late derate, the
# drivers from a glitch run at ss) plus the settling bench's time from the
# last gate crossing to the band. The --at values are the ss corner's own, so
# that the glitch bench's dip row does not add its other points. signoff sim
# also ends non-zero when a row misses, so the script decides, and it fails
# where a run left no figures.
TIMING := build/register_timing
register-timing: $(REGISTER_CDL) netlists decks layout
	signoff sim $(CONFIG) glitch settling --corner ss --at temp=-40 --at vdd=1.62 --at vddd=1.62 \
	  --samples 0 -j 2 --out $(TIMING) > $(TIMING).log 2>&1 \
	  || echo "signoff sim ended non-zero (a row missed or a run failed), see $(TIMING).log"
	$(PYTHON) benches/register_timing.py $(REGISTER_RESULTS) $(TIMING)/spec/glitch \
	  $(TIMING)/spec/settling $(TIMING)/sta

# error model: its bench joins the typical run, and its long records
BENCHES += model

# records of the model bench at tt and ss, with the run's CPU time; 300 samples
# take about 15 CPU hours, so a shorter record is made with MODEL_SAMPLES=N
MODEL_SAMPLES ?= 300
.PHONY: model-records
model-records: netlists layout
	/usr/bin/time -f "cpu %U s user, %S s system, wall %e s" -o build/model_records.time \
	  signoff sim $(CONFIG) model --corner tt,ss --samples $(MODEL_SAMPLES) -j $(JOBS) \
	  --out build/model_records > build/model_records.log 2>&1 \
	  || { echo "the model record run failed, see build/model_records.log"; exit 1; }
	$(PYTHON) benches/records.py build/model_records/spec/model tt ss
	@cat build/model_records.time
