# Sign-off and plots for the csa macro. signoff and ngspice are taken from PATH.
SIGNOFF ?= signoff
CONFIG  := signoff/csa.toml
PULSE   := build/signoff/csa.sim.pulse/spec/pulse/tt

.PHONY: all pulse plot doc-plots crossings rail test enc-test inl-test signoff clean

all: pulse plot

# MAIN JOB
pulse:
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
crossings:
	$(SIGNOFF) sim sweeps/crossings.toml pulse noise headroom -j 4 --out build/crossings/main
	$(SIGNOFF) sim sweeps/crossings.toml loop --at cdet=10p,20p,33p -j 4 --out build/crossings/loop
	$(SIGNOFF) sim sweeps/crossings.toml output_loop --at cline=0p,10p,20p -j 4 --out build/crossings/output_loop
	$(SIGNOFF) sim sweeps/crossings.toml test_mode --samples 0 -j 4 --out build/crossings/test_mode

rail:
	$(SIGNOFF) sim sweeps/rail.toml rail -j 4 --out build/rail

# TESTS
test: enc-test inl-test signoff

enc-test:
	tclsh tests/enc.test

inl-test:
	tclsh tests/inl.test

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
