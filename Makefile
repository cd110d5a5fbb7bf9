# Etaq

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIG = signoff/etaq.toml

BLOCKS = block_bias block_ssf_n block_ssf_p block_banks_n block_banks_p block_buffer
BLOCK_CASES = typical slow fast slow:temp=85

.PHONY: deps sim test blocks yield signoff clean

# Install the Python packages
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Simulate the channel at the typical corner
sim: deps layout
	$(SIGNOFF) sim $(CONFIG) trim --corner typical --samples 0
	$(SIGNOFF) sim $(CONFIG) dac --corner typical --samples 0

# Run the measurement tests
test: deps
	$(PYTHON) -m pytest -q tests

# Run every block bench at every corner, and at slow and 85 C
blocks: deps
	@mkdir -p build/blocks
	@for bench in $(BLOCKS); do \
	  for case in $(BLOCK_CASES); do \
	    corner=$${case%%:*}; at=$$(echo "$$case" | sed -n 's/^[a-z]*://p'); \
	    log=build/blocks/$$bench.$$(echo "$$case" | tr ':=' '__').log; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 --schematic $${at:+--at $$at} > $$log 2>&1 || { cat $$log; exit 1; }; \
	    echo "$$bench $$case:" $$(grep -hE '^[a-z0-9_]+ = ' build/signoff/etaq.sim.$$bench/spec/$$bench/*/run.log | tr -d ' '); \
	  done; \
	done

CROSSINGS_CONFIG = crossings/etaq_crossings.toml
CROSSINGS = slow_cold fast_hot_low slow_bcs fast_wcs

.PHONY: crossings

# Run every block bench at every crossing, outside CI
# A missed row is a result here, so the target fails only on a run that left a row with no value,
# or on any other error of signoff sim. A failed run is marked and shown as such in the tables.
crossings:
	@mkdir -p build/crossings

# Keep the commit and any uncommitted change with the logs, which name no source state of their own
	@git rev-parse HEAD > build/crossings/commit.txt
	@git diff HEAD -- spice benches > build/crossings/tree.diff
	@failed=0; \
	for bench in $(BLOCKS); do \
	  for crossing in $(CROSSINGS); do \
	    run=build/crossings/$$bench.$$crossing; \
	    rm -f $$run.log $$run.sim.log $$run.failed; \
	    $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$crossing --samples 0 -j 1 --out $$run > $$run.sim.log 2>&1; \
	    status=$$?; \
	    cp $$run/spec/$$bench/$$crossing/run.log $$run.log 2>/dev/null; \
	    if [ $$status -ne 0 ] && { grep -q ', not measured' $$run.sim.log || ! grep -q '^row .*, missed' $$run.sim.log; }; then \
	      head -n 1 $$run.sim.log > $$run.failed; failed=1; \
	      echo "$$bench $$crossing: failed"; cat $$run.sim.log; \
	    else \
	      echo "$$bench $$crossing:" $$(grep -hE '^[a-z0-9_]+ = ' $$run.log | tr -d ' '); \
	    fi; \
	  done; \
	done; \
	$(PYTHON) crossings/table.py --config $(CROSSINGS_CONFIG) --logs build/crossings > build/crossings/tables.rst || exit 1; \
	echo "crossings: tables in build/crossings/tables.rst"; \
	exit $$failed
	@git diff HEAD -- spice benches | cmp -s - build/crossings/tree.diff || \
	  { echo "crossings: error: spice/ or benches/ changed during the run, so the logs mix two versions" >&2; exit 1; }

# Estimate the mismatch rows' yield from the model, at the slow corner at -40 and 85 C
# The model bench runs once at each temperature with no mismatch, and the estimate draws the mismatch itself.
YIELD_SAMPLES = 1000
YIELD_SEED = 1

yield: deps layout
	@mkdir -p build/yield
	$(SIGNOFF) sim $(CONFIG) model --corner slow --samples 0 --at temp=-40 -j 1 --out build/yield/cold
	$(SIGNOFF) sim $(CONFIG) model --corner slow --samples 0 --at temp=85 -j 1 --out build/yield/hot
	$(PYTHON) -m model.yield_estimate --samples $(YIELD_SAMPLES) --seed $(YIELD_SEED) \
	  --params build/yield/cold/spec/model/slow*/model.json \
	  --params build/yield/hot/spec/model/slow*/model.json \
	  --report build/yield/report.md

# Run the whole sign-off
signoff: deps layout
	$(SIGNOFF) run signoff/biquad_n.toml
	$(SIGNOFF) run signoff/biquad_p.toml
	$(SIGNOFF) run signoff/buffer.toml
	$(SIGNOFF) run signoff/bias.toml
	$(SIGNOFF) run signoff/etaq_top.toml
	$(SIGNOFF) run $(CONFIG)

.PHONY: layout layout-png wiring

# Draw each block with IHP's PCells into build/gds/NAME.gds, then the channel from them into build/gds/etaq.gds
LAYOUTS = biquad_n biquad_p buffer bias etaq

# The kit's PCell library writes a fixed file name into the temporary folder as KLayout starts, so each run
# gets a folder of its own, and two builds side by side (the planted faults') cannot remove each other's file.
KLAYOUT = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

layout:
	@for script in $(LAYOUTS); do \
	  ( $(KLAYOUT) layout/$$script.py; status=$$?; rm -rf $$tmp; exit $$status ) || exit 1; \
	done
	$(PYTHON) layout/isolbox_extract.py buffer spice/buffer.spice build/own/buffer.spice
	$(PYTHON) layout/isolbox_extract.py etaq build/lvs/etaq.spice build/own/etaq.spice

# Compare the isolbox cells' own extractions with their schematics in netgen, less their wiring, the ties of their
# floating pieces and the MIM dummies whose plates are shorted
# signoff's LVS of these cells cannot run (signoff/pending), so this stands in for it.
.PHONY: isolbox-lvs
isolbox-lvs: layout
	@mkdir -p build/own/lvs
	@cat spice/bank_*.spice spice/ssf_*.spice spice/biquad_*.spice spice/buffer.spice spice/bias.spice \
	  build/lvs/etaq.spice > build/own/lvs/etaq_schematic.spice
	@for cell in buffer:spice/buffer.spice etaq:build/own/lvs/etaq_schematic.spice; do \
	  name=$${cell%%:*}; schematic=$${cell#*:}; \
	  awk '!/^Cw/ && !/^Rfloat/ && !($$4 == "cap_cmim" && $$2 == $$3)' build/own/$$name.spice > build/own/lvs/$$name.spice; \
	  netgen -batch lvs "build/own/lvs/$$name.spice $$name" "$$schematic $$name" \
	    $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/own/lvs/$$name.out > build/own/lvs/$$name.log 2>&1; \
	  if grep -q 'Final result: Circuits match uniquely' build/own/lvs/$$name.out; then \
	    echo "isolbox-lvs: $$name matches its schematic uniquely"; \
	  else \
	    echo "isolbox-lvs: error: $$name does not match $$schematic, see build/own/lvs/$$name.out" >&2; exit 1; \
	  fi; \
	done

# Render build/gds/etaq.gds to doc/layout.png
layout-png: layout
	( $(KLAYOUT) layout/plot_layout.py; status=$$?; rm -rf $$tmp; exit $$status )

# Extract each drawn block and the flat channel, and print the wiring on their signal nodes in fF
WIRING_biquad_n = inp inn outp outn xp xn xgp xgn xhalfp_source xhalfn_source xhalfp_gate xhalfn_gate
WIRING_biquad_p = inp inn outp outn xp xn xgp xgn xhalfp_source xhalfn_source
WIRING_buffer = inp inn outp outn
WIRING_bias = iref vbn vbp vcm pgate level satgate replicasource flat pd pdb
WIRING_etaq = inp inn firstp firstn secondp secondn outp outn vbn vbp

wiring: layout
	@for block in biquad_n biquad_p buffer bias; do \
	  signoff extract signoff/$$block.toml > /dev/null || exit 1; \
	done
	@signoff extract signoff/etaq_top.toml etaq > /dev/null
	@$(foreach block,biquad_n biquad_p buffer bias etaq,echo "$(block):" && \
	  $(PYTHON) layout/wiring.py build/extracted/$(block).spice $(WIRING_$(block)) &&) true

PLOTS = build/plots

.PHONY: plots

# Simulate the trim, dac and thd benches at typical and the linearity and wake benches at slow, and draw their
# plots into doc/
plots: deps layout
	$(SIGNOFF) sim $(CONFIG) trim --corner typical --samples 0 -j 1 --out $(PLOTS)/trim
	$(SIGNOFF) sim $(CONFIG) dac --corner typical --samples 0 -j 1 --out $(PLOTS)/dac
	$(SIGNOFF) sim $(CONFIG) thd --corner typical --samples 0 -j 1 --out $(PLOTS)/thd
	$(SIGNOFF) sim $(CONFIG) wake --corner slow --samples 0 -j 1 --out $(PLOTS)/wake
	@mkdir -p $(PLOTS)
# A missed row is a result here, so only a run that left a row unmeasured or failed otherwise stops the target
	$(SIGNOFF) sim $(CONFIG) linearity --corner slow --samples 0 -j 1 --out $(PLOTS)/linearity > $(PLOTS)/linearity.log 2>&1; \
	  status=$$?; cat $(PLOTS)/linearity.log; \
	  [ $$status -eq 0 ] || { grep -q '^row .*, missed' $(PLOTS)/linearity.log && ! grep -q ', not measured' $(PLOTS)/linearity.log; }
	$(PYTHON) plots/response.py --run $(PLOTS)/trim/spec/trim/typical --out doc/response.png
	$(PYTHON) plots/dac_image.py --run $(PLOTS)/dac/spec/dac/typical --out doc/dac_image.png
	$(PYTHON) plots/thd_spectrum.py --run $(PLOTS)/thd/spec/thd/typical --out doc/thd_spectrum.png
	$(PYTHON) plots/two_tone.py --run $(PLOTS)/linearity/spec/linearity/slow --out doc/two_tone.png
	$(PYTHON) plots/wake.py --run $(PLOTS)/wake/spec/wake/slow --corner slow --out doc/wake.png

clean:
	rm -rf build spec
