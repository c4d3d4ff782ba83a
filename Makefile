# FIR-DAC macro

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/signoff

.PHONY: sim test unit signoff plots clean tools

# Check the machine and install the Debian packages that the runs use
tools:
	tools/packages.sh tcl -- ngspice signoff magic netgen klayout

# Run the whole macro at typical
sim: tools
	$(SIGNOFF) sim signoff/firdac.toml step --corner tt
	$(SIGNOFF) sim signoff/firdac.toml codes --corner tt

# Run the tests of the project's own code, then every configuration
test: unit signoff

unit: tools
	tclsh tests/trim_test.tcl
	tclsh tests/measure_test.tcl
	tclsh tests/dc_figures_test.tcl
	tclsh tests/timing_figures_test.tcl

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Draw the datasheet's curves from a typical run
plots: sim
	tools/packages.sh gnuplot-nox --
	tclsh doc/plots/plot.tcl $(RUNS)/firdac.sim.step/spec/step/tt $(RUNS)/firdac.sim.codes/spec/codes/tt doc/plots

clean:
	rm -rf build
