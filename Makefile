# weavosc: the two commands are `make sim` (the main job) and `make test`.
SIGNOFF ?= signoff
CONFIG  := signoff/weavosc.toml
PY      ?= python3
OSC_RUN := build/signoff/weavosc.sim.osc/spec/osc/tt

.PHONY: sim test pytest signoff pending clean

# Simulate the whole macro at tt (code 64): frequency, duty cycle, supply
# current, and the plot docs/plots/osc_tt.png of CLK and both capacitor ramps.
sim:
	$(SIGNOFF) sim $(CONFIG) osc --corner tt --samples 0
	$(PY) -m weavosc.plot_osc $(OSC_RUN)/osc_wave.txt docs/plots/osc_tt.png \
	  "weavosc at tt (1.2 V, 27 C), code 64: signoff sim $(CONFIG) osc --corner tt --samples 0"

# pytest, then the whole sign-off run, then the list of what is not met.
test: pytest signoff pending

pytest:
	$(PY) -m pytest -q tests

signoff:
	@start=$$(date +%s); $(SIGNOFF) run $(CONFIG); rc=$$?; \
	  echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; exit $$rc

pending:
	@echo "=== signoff/pending: what is not met yet ==="
	@cat signoff/pending

clean:
	rm -rf build
