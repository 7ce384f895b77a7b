PYTHON ?= python3
CONFIG := signoff/flexsteer.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DECKS := $(addprefix build/benches/,function.sp settling.sp glitch.sp startup.sp)
BENCHES := function trim linearity settling glitch rout stability startup headroom bias_sweep

.PHONY: all netlists decks typical test check clean

all: netlists decks typical

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

decks: $(DECKS)

$(DECKS) &: benches/decks.py flexsteer/stimulus.py
	$(PYTHON) benches/decks.py build/benches

# one bench at the typical corner each, then the rows they gave
typical: netlists decks
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical.$$bench.log 2>&1 \
	    || echo "$$bench: signoff sim failed, see build/typical.$$bench.log"; \
	done
	@grep -h '^row ' $(BENCHES:%=build/typical.%.log) || true

test:
	$(PYTHON) -m pytest -q tests

check: netlists decks test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
