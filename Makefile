# weavosc: the two commands are `make sim` (the main job) and `make test`.
SIGNOFF ?= signoff
CONFIG  := signoff/weavosc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PY      ?= python3
CELLS   := weavosc_ref_core weavosc_mirror weavosc_rtrim weavosc_timing weavosc_comp weavosc_latch weavosc_en
OSC_RUN := build/signoff/weavosc.sim.osc/spec/osc/tt
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# the osc bench at tt and its plot into $(1), captioned with the run
OSC_SIM := $(SIGNOFF) sim $(CONFIG) osc --corner tt --samples 0
define osc_plot
$(OSC_SIM)
$(PY) -m weavosc.plot_osc $(OSC_RUN)/osc_wave.txt $(1) \
  "weavosc at tt (1.2 V, 27 C), code 64: $(OSC_SIM)"
endef

.PHONY: sim test pytest layout extracted lef wires signoff pending plots crossings yield clean

# the macro at tt, code 64: frequency, duty cycle, supply current, and a plot
# of CLK and both capacitor ramps in build/
sim: extracted
	$(call osc_plot,build/plots/osc_tt.png)

# pytest, the drawn cells, the top's LEF and wire loads, every sign-off
# configuration, then what is not met
test: pytest extracted lef wires signoff pending

pytest:
	$(PY) -m pytest -q tests

# one klayout.db script per drawn cell; GDS under build/ only
TOP_GDS := build/layout/weavosc.gds
layout: $(CELLS:%=build/layout/%.gds) $(TOP_GDS)

# one KLayout at a time on this machine: the kit's PCell library writes and
# removes preprocessed copies of its modules while it loads (design notes)
KLAYOUT := flock /tmp/weavosc-klayout.lock klayout

build/layout/%.gds: layout/%.py
	$(KLAYOUT) -zz -r $< -rd out=$@

# the top reads its leaves' GDS (sizes and port labels)
$(TOP_GDS): layout/weavosc.py $(CELLS:%=build/layout/%.gds)
	$(KLAYOUT) -zz -r $< -rd out=$@

# the macro's LEF abstract, judged by signoff/weavosc_top.toml
lef: build/lef/weavosc.lef
build/lef/weavosc.lef: $(TOP_GDS) layout/weavosc_lef.py
	$(PY) layout/weavosc_lef.py $< $@

# the top's wire loads for the decks (DR-27), from the top's and the leaves'
# extractions; signoff/weavosc_top.toml checks spice/weavosc_wires.spice against
# this build (refresh: python3 -m weavosc.wireloads spice/weavosc_wires.spice)
wires: extracted
	$(SIGNOFF) extract signoff/weavosc_top.toml
	mkdir -p build/wires
	$(PY) -m weavosc.wireloads build/wires/weavosc_wires.spice

# signoff's extraction of each drawn cell (it checks LVS first), then the same
# netlist with parallel fingers merged for the whole-circuit benches
extracted: layout
	for c in $(CELLS); do $(SIGNOFF) extract signoff/$$c.toml || exit 1; \
	  $(PY) -m weavosc.extracted build/extracted/$$c.spice build/extracted/merged/$$c.spice || exit 1; done

# wall time, cores and the summed CPU time of every signoff process and its
# simulations (the shell's times of its finished children; a pipe would run
# times in a subshell with none)
signoff:
	@start=$$(date +%s); rc=0; \
	for c in $(CONFIGS); do echo "=== signoff run $$c"; $(SIGNOFF) run $$c || rc=1; done; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	mkdir -p build; times > build/signoff_times.txt; \
	tail -1 build/signoff_times.txt | awk '{ split($$1, u, "m"); split($$2, s, "m"); \
	  printf "signoff CPU time: %.1f core-minutes\n", u[1] + s[1] + (u[2] + s[2]) / 60 }'; \
	exit $$rc

pending:
	@echo "=== signoff/pending: what is not met yet ==="
	@cat signoff/pending

# the committed plots, each from the run its caption names
plots: extracted
	$(call osc_plot,doc/plots/osc_tt.png)
	for c in $(CELLS); do $(KLAYOUT) -zz -r layout/$$c.py -rd out=build/layout/$$c.gds \
	  -rd png=doc/plots/layout_$$c.png || exit 1; done
	$(KLAYOUT) -zz -r layout/weavosc.py -rd out=$(TOP_GDS) -rd png=doc/plots/layout_weavosc.png

# the crossing corners, outside CI (doc/crossings.md)
crossings: extracted
	$(PY) -m weavosc.crossings

# the yield run, outside CI: fresh fixed seeds trimmed by the production procedure at the
# two worst tt points and at ss and ff's worst points, into doc/yield.md (weavosc/yieldrun.py)
yield: extracted
	$(PY) -m weavosc.yieldrun

# the control logic's benches outside signoff: Icarus around the model, the
# reset test, Verilator lint, build and run; logs under build/logic/
.PHONY: logic lint
logic:
	$(PY) -m weavosc.logicbench build/logic

lint:
	verilator --lint-only -Wall rtl/weavosc_ctrl.sv

# the control logic through the kit's stock OpenROAD flow into build/flow/
# (flow/run.sh), and the routed layout's plot for the datasheet
FLOW_GDS := build/flow/results/ihp-sg13g2/weavosc_ctrl/base/6_final.gds
.PHONY: flow flow-plot
flow:
	sh flow/run.sh build/flow

flow-plot: flow
	$(KLAYOUT) -zz -r flow/plot.py -rd gds=$(FLOW_GDS) -rd png=doc/plots/layout_weavosc_ctrl.png

clean:
	rm -rf build

# the real-number model's records, too long for CI: frequency at every code
# (tt, slow, fast) and against supply (doc/model_records.md and its plots)
.PHONY: model-records
model-records: extracted
	$(PY) -m weavosc.records

# the datasheet's characteristics table and plots from one signoff run folder
# of signoff/weavosc.toml, captioned with RUN_DESC (doc/datasheet.md)
RUN      ?= build/signoff/weavosc
RUN_DESC ?= the signoff run in $(RUN)
.PHONY: datasheet
datasheet:
	$(PY) -m weavosc.datasheet_table $(RUN) "$(RUN_DESC)"
	$(PY) -m weavosc.datasheet_plots $(RUN) "$(RUN_DESC)"
