PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists clean

all: netlists selector layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

-include synth/*.mk

# drawn core: magic script, then the rhigh marker layers that magic leaves out
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout picture

layout: build/layout/ad_p.gds

# committed picture for the layout document
picture: build/layout/ad_p.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp doc/ad_p_layout.png

build/layout/ad_p.gds: layout/ad_p.tcl layout/rhigh_layers.py
	@mkdir -p $(dir $@)
	rm -f build/layout/ad_p_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ad_p.tcl < /dev/null > build/layout/magic.log 2>&1; \
	  test -s build/layout/ad_p_magic.gds || { tail -n 20 build/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/rhigh_layers.py build/layout/ad_p_magic.gds $@

clean:
	rm -rf build spec

.PHONY: test benches startup startup_strong sweeps study runtime crossed crossed_circuit

test:
	$(PYTHON) -m pytest -q tests

benches:
	$(PYTHON) tools/gen_benches.py

# single-thread time of every whole-circuit run at every corner, a benchmark and not a timed test
runtime: all
	$(PYTHON) tools/runtime.py

study:
	$(PYTHON) model/study.py
	$(PYTHON) model/study.py --set always_fast=1 --set fast_clear_cycles=0

MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models
STDCELL_SPICE_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# whole-circuit deck run by hand at the typical corner, outside the sign-off
build/%/run.sp: benches/%.sp netlists selector
	@mkdir -p $(dir $@)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(dir $@)
	{ head -n 1 $<; \
	  for lib in cornerMOSlv.lib:mos_tt cornerMOShv.lib:mos_tt cornerRES.lib:res_typ cornerCAP.lib:cap_typ \
	             cornerHBT.lib:hbt_typ cornerDIO.lib:dio_tt; do \
	    echo ".lib $(MODELS)/$${lib%%:*} $${lib##*:}"; done; \
	  echo ".include $(STDCELL_SPICE_LIB)"; \
	  for cell in $(NETLISTS) build/selector/selector.spice; do echo ".include $(abspath .)/$$cell"; done; \
	  echo ".option method=gear reltol=1e-4 rshunt=1e9"; \
	  echo ".param vdd=2.5 vdd_logic=1.2"; \
	  tail -n +2 $< | sed -e 's|\$$ROOT|$(abspath .)|' -e 's|^\.control|.control\nset num_threads=1|'; \
	} > $@

# start from empty outputs at k = 0.05 and 1 kohm: the sign-off's four corners from an operating point, and tt
# from every node at 0 V; each run's verdict comes from tools/startup_post.py, and a run without one fails
STARTUP_RUNS := corners/spec/startup/tt corners/spec/startup/slow_cold corners/spec/startup/slow_hot \
  corners/spec/startup/fast_hot zero/spec/startup_zero/tt

startup: netlists selector
	@mkdir -p build/startup
	signoff sim -j 4 benches/startup.toml startup --corner tt,slow_cold,slow_hot,fast_hot \
	  --out build/startup/corners > build/startup/corners.log 2>&1 & \
	  signoff sim -j 1 benches/startup.toml startup_zero --corner tt --out build/startup/zero \
	  > build/startup/zero.log 2>&1; wait
	@status=0; for run in $(STARTUP_RUNS); do \
	  echo "== $$run"; cat build/startup/$$run/post.log 2>/dev/null; \
	  grep -qs '^verdict = pass$$' build/startup/$$run/post.log || status=1; \
	  test -s build/startup/$$run/post.log || echo "verdict = error (no judged run)"; \
	done; exit $$status

# judged from t = 0 to the end; a run cut short by the solver is reported, never passed
startup_strong: %: build/%/run.sp
	cd build/$* && PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) ngspice -b run.sp > run.log 2>&1; \
	  grep -o -m 1 -i 'timestep too small; time = [0-9.e+-]*' run.log; \
	  grep -E '^(settle_us|release|vo2_peak|vo1_end|vo2_end)' run.log; \
	  $(PYTHON) $(abspath tools/startup_post.py) --deck run.sp --raw run.raw

.PRECIOUS: build/%/run.sp

typical-%: build/%/run.sp
	cd build/$* && PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) ngspice -b run.sp > run.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ = ' run.log; exit $$status
	$(PYTHON) tools/bench_post.py --deck build/$*/run.sp --raw build/$*/run.raw $(if $(filter pce,$*),--pce)

# crossed corners, outside the sign-off: each block's shortest bench and the drawn ad_p core at the corners of
# benches/crossed_corners.toml, and the whole circuit at the three that no sign-off corner shares with it
CROSSED_BENCHES := bias_por_levels bias_startup ad_delay ladder_loop out_comp_threshold guard_delay shift_delay \
  stop_path scm_pump ovp_interlock start_switch well_standin
CROSSED_JOBS ?= 2
CROSSED_CORNERS := slow_cold_high,slow_hot_high,fast_hot_low,fast_cold_high,slow_bcs_cold,fast_wcs_hot
CROSSED_CIRCUIT_CORNERS := fast_cold_high,slow_bcs_cold,fast_wcs_hot
comma := ,

# stop_path misses its row, so the first run fails; the second runs all the same
crossed: netlists selector layout
	@status=0; \
	signoff sim -j $(CROSSED_JOBS) benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
	  --out build/crossed || status=1; \
	signoff sim -j $(CROSSED_JOBS) benches/crossed_ad_p.toml ad_p_delay --corner $(CROSSED_CORNERS) \
	  --out build/crossed_ad_p || status=1; \
	exit $$status

# 30 to 50 minutes a run on one thread; regulation_strong misses its row, and the starts are judged all the same
crossed_circuit: netlists selector
	@status=0; \
	signoff sim -j $(CROSSED_JOBS) benches/crossed.toml regulation_strong startup --corner $(CROSSED_CIRCUIT_CORNERS) \
	  --out build/crossed_circuit || status=1; \
	for corner in $(subst $(comma), ,$(CROSSED_CIRCUIT_CORNERS)); do \
	  echo "== startup $$corner"; cat build/crossed_circuit/spec/startup/$$corner/post.log 2>/dev/null; \
	  grep -qs '^verdict = pass$$' build/crossed_circuit/spec/startup/$$corner/post.log || status=1; \
	  test -s build/crossed_circuit/spec/startup/$$corner/post.log || echo "verdict = error (no judged run)"; \
	done; exit $$status

# selector logic: reference-model bench on the RTL, reset test on the netlist, stock flow
STDCELL_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog

.PHONY: logic_bench logic_reset logic_flow

logic_bench: rtl/selector.sv tests/logic/selector_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/selector_tb.vvp tests/logic/selector_tb.sv rtl/selector.sv
	vvp -n build/logic/selector_tb.vvp

# the cell models' specify blocks draw "sorry" lines from iverilog, so its log is kept apart
logic_reset: build/selector/selector.json tests/logic/reset_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_tb.vvp tests/logic/reset_tb.sv build/selector/selector.v \
	  $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2> build/logic/reset_tb.log \
	  || { cat build/logic/reset_tb.log; exit 1; }
	vvp -n build/logic/reset_tb.vvp

logic_flow: build/selector/selector.json
	flow/run.sh
