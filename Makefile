# Etaq

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/etaq.toml

BLOCKS = block_bias block_ssf_n block_ssf_p block_banks_n block_banks_p block_buffer
BLOCK_CASES = typical slow fast slow:temp=85

.PHONY: deps sim test blocks signoff clean

# Install the Python packages
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Simulate the channel at the typical corner
sim: deps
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
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 $${at:+--at $$at} > $$log 2>&1 || { cat $$log; exit 1; }; \
	    echo "$$bench $$case:" $$(grep -hE '^[a-z0-9_]+ = ' build/signoff/etaq.sim.$$bench/spec/$$bench/*/run.log | tr -d ' '); \
	  done; \
	done

# Run the whole sign-off
signoff: deps
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
