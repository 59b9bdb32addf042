# Sign-off and plots for the csa macro. signoff and ngspice are taken from PATH.
SIGNOFF ?= signoff
CONFIG  := signoff/csa.toml
PULSE   := build/signoff/csa.sim.pulse/spec/pulse/tt

.PHONY: all pulse plot doc-plots crossings rail test enc-test inl-test netlist-test signoff clean layout extract layout-png

all: pulse plot

# MAIN JOB
pulse: extract
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt

# The deck leaves both steps as text in its run folder; gnuplot draws them.
plot: pulse
	tools/require.sh gnuplot gnuplot-nox
	mkdir -p build/plots
	gnuplot -e "dir='$(PULSE)'; out='build/plots/pulse_tt.png'" tools/pulse.gp

# Refreshes the committed plots from the latest runs.
doc-plots: plot
	cp build/plots/pulse_tt.png doc/pulse_tt.png

# SWEEPS
# Outside CI. Their figures are recorded in doc/crossings.rst and README.md.
crossings: extract
	$(SIGNOFF) sim sweeps/crossings.toml pulse noise headroom -j 4 --out build/crossings/main
	$(SIGNOFF) sim sweeps/crossings.toml loop --at cdet=10p,20p,33p -j 4 --out build/crossings/loop
	$(SIGNOFF) sim sweeps/crossings.toml output_loop --at cline=0p,10p,20p -j 4 --out build/crossings/output_loop
	$(SIGNOFF) sim sweeps/crossings.toml test_mode --samples 0 -j 4 --out build/crossings/test_mode

rail: extract
	$(SIGNOFF) sim sweeps/rail.toml rail -j 4 --out build/rail

# LAYOUT
# The script writes the GDS last, so a run that stops early leaves none behind.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout/csa_core.gds

layout:
	rm -f $(LAYOUT) build/layout/mim_unit.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa_core.tcl </dev/null
	test -s $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mim_unit.tcl </dev/null
	test -s build/layout/mim_unit.spice

# The testbenches run Magic's extraction of the core with two changes. Parallel fingers are
# merged, which keeps every device and runs about six times faster. The 12 fF that Magic puts
# between the plates of a lone MIM unit, on top of the kit's model, is taken off each unit's
# wiring term, so Cf and Ctest keep the kit's value and only real wiring stays.
EXTRACTED := build/extracted/csa_core_sim.spice

extract: layout
	$(SIGNOFF) extract signoff/csa_core.toml -D core_netlist= csa_core
	tclsh tools/merge_fingers.tcl build/extracted/csa_core.spice build/extracted/csa_core_merged.spice
	tclsh tools/deembed_mim.tcl build/extracted/csa_core_merged.spice build/layout/mim_unit.spice $(EXTRACTED)

layout-png: layout
	klayout -zz -r tools/layout_png.py -rd gds=$(LAYOUT) -rd png=doc/csa_core_layout.png

# TESTS
test: enc-test inl-test netlist-test signoff

enc-test:
	tclsh tests/enc.test

inl-test:
	tclsh tests/inl.test

netlist-test:
	tclsh tests/merge.test
	tclsh tests/deembed.test

signoff: extract
	$(SIGNOFF) run signoff/csa_core.toml
	$(SIGNOFF) run signoff/csa_crossing.toml
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
