PYTHON ?= python3
CONFIG := signoff/lapwing.toml

.PHONY: all sizing logic-bench synth test wake sndr sweeps layout plots signoff clean

all: sizing synth

# SIZING
sizing:
	$(PYTHON) spice/sizing.py spice/sizing.toml spice/lapwing_sizing.inc

# LOGIC
logic-bench:
	bash rtl/logic_bench.sh

synth:
	bash rtl/synth.sh

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# BENCHES
wake:
	signoff sim $(CONFIG) converter --corner tt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
