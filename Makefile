PYTHON ?= python3
CONFIG := signoff/lapwing.toml

.PHONY: all sizing logic-bench synth cosim test wake sndr sweeps layout plots signoff clean

all: sizing synth cosim layout

# SIZING
sizing:
	$(PYTHON) spice/sizing.py spice/sizing.toml spice/lapwing_sizing.inc

# LOGIC
logic-bench:
	bash rtl/logic_bench.sh

synth:
	bash rtl/synth.sh

# The model card holds the absolute path of the compiled logic, because
# d_cosim opens it from the folder that ngspice runs in.
COSIM := build/cosim
cosim: $(COSIM)/lapwing_sar_cosim.vvp $(COSIM)/lapwing_sar_cosim_model.sp

$(COSIM)/lapwing_sar_cosim.vvp: rtl/lapwing_sar.sv rtl/lapwing_sar_cosim.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -s lapwing_sar_cosim -o $@ $^

$(COSIM)/lapwing_sar_cosim_model.sp: $(COSIM)/lapwing_sar_cosim.vvp
	echo '.model lapwing_sar_logic d_cosim simulation="ivlng" sim_args=["$(abspath $<)"] delay=1p' > $@

# LAYOUT
# The drawn core blocks, one GDS a block in build/layout/
CORE := lapwing_pump lapwing_shifter_up lapwing_driver lapwing_sampler lapwing_shifter_dec
layout:
	$(PYTHON) layout/draw.py

# PLOTS
plots: layout
	$(PYTHON) layout/plot.py doc/core_layout.png $(patsubst %,build/layout/%.gds,$(CORE))

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# BENCHES
wake: cosim
	signoff sim $(CONFIG) converter --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
