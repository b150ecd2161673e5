# ----------------------------------------------------------------------------
# counter.mk  -  band-check counter: testbench, flow and co-simulation
# ----------------------------------------------------------------------------
COUNTER_RUN ?= build/counter
FLOW_RUN    ?= build/flow

.PHONY: counter flow_figures counter_cosim

# ----------------------------------------------------------------------------
# cocotb testbench in Icarus against the model's band tables
# ----------------------------------------------------------------------------
counter:
	@$(PYTHON) -m benches.counter.run --out $(COUNTER_RUN)

# ----------------------------------------------------------------------------
# Stock OpenROAD flow on sky130hd, slack at the slow and fast corners
# ----------------------------------------------------------------------------
flow_figures:
	@NUM_CORES=2 flow/run.sh $(FLOW_RUN)

# ----------------------------------------------------------------------------
# Counter in ngspice through d_cosim against the whole IP, outside CI
# ----------------------------------------------------------------------------
# The deck loads the compiled counter from this folder by name.
COSIM_VVP := build/counter_cosim/sullcvco_bandcheck_cosim.vvp

counter_cosim:
	mkdir -p build/counter_cosim
	iverilog -g2012 -s sullcvco_bandcheck_cosim -o $(COSIM_VVP) \
	    rtl/sullcvco_bandcheck.sv benches/counter/cosim.sv
	signoff sim benches/counter/cosim.toml counter_cosim --corner tt --samples 0 \
	    --out build/counter_cosim/sim > build/counter_cosim/sim.log; \
	    status=$$?; cat build/counter_cosim/sim.log; exit $$status
