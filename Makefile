PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists clean

all: netlists selector

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

-include synth/*.mk

clean:
	rm -rf build spec

.PHONY: test benches startup sweeps study

test:
	$(PYTHON) -m pytest -q tests

benches:
	$(PYTHON) tools/gen_benches.py

study:
	$(PYTHON) model/study.py
	$(PYTHON) model/study.py --set always_fast=1 --set fast_clear_cycles=0
