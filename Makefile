# Sign-off and plots for the csa macro. signoff and ngspice are taken from PATH.
SIGNOFF ?= signoff
CONFIG  := signoff/csa.toml
PULSE   := build/signoff/csa.sim.pulse/spec/pulse/tt

.PHONY: all pulse plot test enc-test signoff clean

all: pulse plot

# MAIN JOB
pulse:
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt

# The deck leaves both steps as text in its run folder; gnuplot draws them.
plot: pulse
	gnuplot -e "dir='$(PULSE)'; out='doc/pulse_tt.png'" tools/pulse.gp

# TESTS
test: enc-test signoff

enc-test:
	tclsh tests/enc.test

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
