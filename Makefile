# FIR-DAC macro

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/signoff
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim test unit signoff configs plots clean tools layout layout-plot extract crossings records stereo-corners

# Check the machine and install the Debian packages that the runs use
tools:
	tools/packages.sh tcl iverilog verilator gnuplot-nox -- ngspice signoff magic netgen klayout iverilog vvp verilator gnuplot

# Run the whole macro at typical
sim: tools extract
	$(SIGNOFF) sim signoff/firdac.toml step codes --corner tt --out $(RUNS)/firdac.sim

# Run the tests of the project's own code, then every configuration
# The tests run while the layouts are drawn and extracted, which the configurations wait for.
test: tools
	@$(MAKE) --no-print-directory -j2 --output-sync=target unit extract
	@$(MAKE) --no-print-directory configs

unit: tools
	tclsh tests/trim_test.tcl
	tclsh tests/measure_test.tcl
	tclsh tests/dc_figures_test.tcl
	tclsh tests/timing_figures_test.tcl
	tclsh tests/merge_test.tcl
	tclsh tests/wires_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/datasheet_test.tcl
	tclsh tests/plots_test.tcl
	tclsh tests/records_test.tcl
	tclsh tests/load_test.tcl
	tclsh tests/mute_test.tcl
	tclsh tests/powerup_test.tcl
	tclsh tests/macro_runs_test.tcl
	tclsh tests/idle_noise_test.tcl
	tclsh tests/stereo_static_test.tcl
	tclsh tests/channel2_test.tcl
	tclsh tests/stereo_test.tcl

# Run the configurations side by side, each printing its report when it ends
# The core's netlist match takes minutes in each run, so running them one after the
# other would double the wall time. The macro's benches wait for its matches, so the runs
# that hold no core's extraction, with their faults, run at a lower priority and leave netgen
# its cores.
RUNS_OF_CONFIGS := $(CONFIGS:signoff/%.toml=run-%)
FULL_PRIORITY := firdac dac_core macro
.PHONY: $(RUNS_OF_CONFIGS)

signoff: extract
	@$(MAKE) --no-print-directory configs

configs:
	@$(MAKE) --no-print-directory -j --output-sync=target $(RUNS_OF_CONFIGS)

$(RUNS_OF_CONFIGS): run-%:
	@echo "signoff run signoff/$*.toml"
	$(if $(filter $*,$(FULL_PRIORITY)),,nice -n 10 )$(SIGNOFF) run signoff/$*.toml

# Draw the datasheet's curves from a typical run and a run of the trim and noise at each corner
# Leave the corners to the rows, which cover all three, because the reach rows hold at tt
# only and would stop make at the other two.
plots: sim
	$(SIGNOFF) sim signoff/firdac.toml trim_sweep noise -j 3 --out $(RUNS)/firdac.curves
	tclsh doc/plots/plot.tcl $(RUNS)/firdac.sim/spec/step/tt $(RUNS)/firdac.sim/spec/codes/tt doc/plots
	tclsh doc/plots/curves.tcl $(RUNS)/firdac.curves doc/plots "extracted core"

clean:
	rm -rf build

# Extract the drawn core and the assembled macro, and merge their fingers into units and folded devices
# The macro's top-level paint is extracted alone as well, for the wire capacitance that the
# benches on its leaves add. The drawn delay line is extracted too, as the clock generator's
# load in its own configuration.
extract: layout
	$(MAGIC) layout/extract.tcl
	@mkdir -p build/merged
	tclsh layout/merge.tcl build/extracted/dac_core.spice build/merged/dac_core.spice analog/dac_core.spice dac_core
	tclsh layout/merge.tcl build/extracted/firdac.spice build/merged/firdac.spice analog/firdac.spice firdac
	tclsh layout/wires.tcl build/extracted/firdac_wiring.spice analog/firdac.spice build/extracted/firdac_wires.spice
	$(SIGNOFF) extract signoff/delay_line.toml delay_line

# Second channel's codes and mute at ss_cold and ff_hot, outside CI
# signoff exits 1 when a row misses, so the log is kept and a bench and corner that printed no
# figure stops here.
stereo-corners: tools
	@mkdir -p build/stereo_corners
	@echo "signoff sim codes2 mute2 at ss_cold,ff_hot"
	@$(SIGNOFF) sim signoff/firdac_stereo.toml codes2 mute2 --corner ss_cold,ff_hot -j 4 --out build/stereo_corners/runs > build/stereo_corners/log.part 2>&1; echo "exit $$?" >> build/stereo_corners/log.part
	@for bench in codes2 mute2; do for corner in ss_cold ff_hot; do \
		grep -Eq "^$$bench $$corner: [a-z0-9_]+=[-0-9.]" build/stereo_corners/log.part || { cat build/stereo_corners/log.part; echo "no figure from $$bench at $$corner"; exit 1; }; \
	done; done
	@mv build/stereo_corners/log.part build/stereo_corners/log
	@cat build/stereo_corners/log

# Crossed corners, outside CI
CROSSINGS := ss_cold_high ss_hot ff_hot_low ff_cold_high ss_cold_rclow ff_hot_rchigh sf_cold fs_cold
CROSSING_BENCHES := step noise trim_sweep delay_line trim_switch switch_edge taps clock_gen
comma := ,
space := $(empty) $(empty)
CROSSING_LIST := $(subst $(space),$(comma),$(CROSSINGS))

# Run the short benches at every crossed corner, keeping both logs
# The reach rows hold about the typical part only, so their misses here are listed and pass.
crossings: build/crossings/benches.log build/crossings/trim.log
	@echo "Rows missed or not measured at the crossed corners"
	@grep -H -e ", missed" -e ", not measured" $^ || echo "none"
	@! grep -h -e ", missed" -e ", not measured" $^ | grep -qv "^row trim_reach_"

# Give every bench and corner one call
# Each call that holds the drawn core repeats its netlist matches for minutes, so the benches
# share one call and the trim, read at 1.8 V and 25 C as production does, a second. signoff
# exits 1 on a missed row as well, so only a bench and corner that printed no figure stops here.
build/crossings/benches.log: benches/crossings.toml | extract
	@mkdir -p $(@D)
	@echo "signoff sim $(CROSSING_BENCHES) at $(CROSSING_LIST)"
	@$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_LIST) --samples 0 -j 6 --out build/crossings/benches > $@.part 2>&1; echo "exit $$?" >> $@.part
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
		grep -Eq "^$$bench $$corner: [a-z0-9_]+=[-0-9.]" $@.part || { cat $@.part; echo "no figure from $$bench at $$corner"; exit 1; }; \
	done; done
	@mv $@.part $@

build/crossings/trim.log: benches/crossings.toml | extract
	@mkdir -p $(@D)
	@echo "signoff sim trim at $(CROSSING_LIST), 1.8 V, 25 C"
	@$(SIGNOFF) sim benches/crossings.toml trim --corner $(CROSSING_LIST) --samples 0 -j 2 --at vdd=1.8 --at temp=25 --out build/crossings/trim > $@.part 2>&1; echo "exit $$?" >> $@.part
	@for corner in $(CROSSINGS); do \
		grep -Eq "^trim $$corner[^:]*: [a-z0-9_]+=[-0-9.]" $@.part || { cat $@.part; echo "no figure from trim at $$corner"; exit 1; }; \
	done
	@mv $@.part $@

# Draw the matched core, the loads, the delay line and the clock generator, then assemble the macro
layout:
	@mkdir -p build/layout
	$(MAGIC) layout/dac_core.tcl
	$(MAGIC) layout/load.tcl
	$(MAGIC) layout/delay_line.tcl
	$(MAGIC) layout/clock_gen.tcl
	$(MAGIC) layout/firdac.tcl

# Draw the pictures of the drawn blocks and of the assembled macro with its pins
layout-plot: layout
	$(PYTHON_EXE) doc/plots/layout.py build/layout/dac_core.gds build/layout/load.gds build/layout/delay_line.gds build/layout/clock_gen.gds doc/plots/layout.png
	$(PYTHON_EXE) doc/plots/macro.py build/layout/firdac.gds build/layout/firdac.lef doc/plots/macro.png

# Long records on the model, outside CI
# The model bench exits 1 on a missed row, so its status goes into its log and the records
# still run on whatever parameters it left.
records: tools
	@rm -rf build/records
	@mkdir -p build/records
	@echo "signoff sim signoff/firdac.toml model --schematic --out build/records/model"
	@$(SIGNOFF) sim signoff/firdac.toml model --schematic --out build/records/model > build/records/model.log 2>&1; echo "exit $$?" >> build/records/model.log
	@cat build/records/model.log
	tclsh records/records.tcl build/records/model build/records doc/records.md
