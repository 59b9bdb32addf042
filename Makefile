# Sign-off and plots for the csa macro. signoff and ngspice are taken from PATH.
SIGNOFF ?= signoff
CONFIG  := signoff/csa.toml
PULSE   := build/signoff/csa.sim.pulse/spec/pulse/tt

.PHONY: all pulse plot doc-plots crossings rail test enc-test inl-test netlist-test model-test signoff clean \
	layout tech extract mim-unit layout-png model xschem-lvs xschem-png datasheet-plots datasheet-pulse datasheet-enc \
	datasheet-loop datasheet-inl datasheet-model test-procedure overload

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
# Outside CI. Their figures are recorded in doc/crossings.rst, doc/datasheet.rst and README.md.
crossings: extract
	$(SIGNOFF) sim sweeps/crossings.toml pulse noise headroom board board_train startup -j 4 --out build/crossings/main
	$(SIGNOFF) sim sweeps/crossings.toml loop --at cdet=10p,20p,33p -j 4 --out build/crossings/loop
	$(SIGNOFF) sim sweeps/crossings.toml output_loop --at cline=0p,10p,20p -j 4 --out build/crossings/output_loop
	$(SIGNOFF) sim sweeps/crossings.toml test_mode --samples 0 -j 4 --out build/crossings/test_mode

rail: extract
	$(SIGNOFF) sim sweeps/rail.toml rail -j 4 --out build/rail

overload: extract
	$(SIGNOFF) sim sweeps/overload.toml overload -j 4 --out build/overload

# LAYOUT
# The script writes the GDS last, so a run that stops early leaves none behind.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout/csa_core.gds

layout:
	rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa_core.tcl </dev/null
	test -s $(LAYOUT)

# EXTRACTION
# The kit's tech file puts the MIM plate last in its plane order, so Magic extracts the metal4
# over metal3 inside every cap_mim_m3_1 as 10 fF more between the plates, which the kit's
# model already holds. The testbenches run an extraction with a copy of that file, made
# here, in which the plate lies between metal3 and metal4. Parallel fingers are then merged,
# which keeps every device and runs about six times faster. signoff's own DRC and LVS read
# the layout with the kit's file.
TECH      := build/tech
EXTRACTED := build/extracted/csa_core_sim.spice

tech:
	tclsh tools/mim_tech.tcl $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech $(MAGICRC) $(TECH)

extract: layout tech
	rm -f build/extracted/csa_core.spice $(EXTRACTED)
	mkdir -p build/extracted
	magic -dnull -noconsole -rcfile $(TECH)/sky130A.magicrc layout/extract_core.tcl </dev/null
	test -s build/extracted/csa_core.spice
	tclsh tools/merge_fingers.tcl build/extracted/csa_core.spice $(EXTRACTED)

# Both MIM units of the core extracted alone, the figures in build/layout/mim_unit.txt
mim-unit: layout tech
	rm -f build/layout/mim_unit.txt
	magic -dnull -noconsole -rcfile $(TECH)/sky130A.magicrc layout/mim_unit.tcl </dev/null
	test -s build/layout/mim_unit.txt

layout-png: layout
	klayout -zz -r tools/layout_png.py -rd gds=$(LAYOUT) -rd png=doc/csa_core_layout.png

# MODEL
# The sign-off compiles its own copy in each run folder. This one is for a simulation
# outside the project: load it with pre_osdi and give the instance a .model card of the
# parameters that the model testbench prints into its run folder (csa_fitted.spice).
model:
	mkdir -p build/model
	openvaf model/csa.va -o build/model/csa.osdi

# TESTS
test: enc-test inl-test netlist-test mim-unit model-test xschem-lvs signoff

enc-test:
	tclsh tests/enc.test

inl-test:
	tclsh tests/inl.test

netlist-test:
	tclsh tests/merge.test

model-test:
	tclsh tests/model_fit.test

signoff: extract
	$(SIGNOFF) run signoff/csa_core.toml
	$(SIGNOFF) run signoff/csa_crossing.toml
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# INTEGRATION VIEW
# The leaves are black boxes on both sides, so the comparison covers the top cell's wiring
# alone. Their .include lines are dropped from the schematic's netlist because netgen reads
# the ngspice comments after a $ as parameters and even as devices.
# xschem will not start without a writable ~/.xschem, so it gets a home under build/.
XSCHEM_TOP := xschem/csa.sch
XSCHEM_OUT := build/xschem

xschem-lvs:
	rm -rf $(XSCHEM_OUT)
	mkdir -p $(XSCHEM_OUT)/home
	HOME=$(CURDIR)/$(XSCHEM_OUT)/home xschem --rcfile xschem/xschemrc -n -s -q -x --no_x -o $(XSCHEM_OUT) $(XSCHEM_TOP) </dev/null
	test -s $(XSCHEM_OUT)/csa.spice
	test "$$(grep '^\.subckt csa ' $(XSCHEM_OUT)/csa.spice)" = "$$(grep '^\.subckt csa ' circuit/csa.spice)" \
	  || { echo "xschem-lvs: port order of csa.sym differs from circuit/csa.spice" >&2; exit 1; }
	sed '/^\.include /d' $(XSCHEM_OUT)/csa.spice >$(XSCHEM_OUT)/csa_top.spice
	netgen -batch lvs "$(XSCHEM_OUT)/csa_top.spice csa" "circuit/csa.spice csa" "" $(XSCHEM_OUT)/csa_lvs.out </dev/null >$(XSCHEM_OUT)/netgen.log 2>&1
	grep '^Final result: Circuits match uniquely\.$$' $(XSCHEM_OUT)/csa_lvs.out \
	  || { tail -n 25 $(XSCHEM_OUT)/csa_lvs.out; exit 1; }

# Doc figure in the light colours
xschem-png:
	mkdir -p $(XSCHEM_OUT)/home
	HOME=$(CURDIR)/$(XSCHEM_OUT)/home xschem --rcfile xschem/xschemrc --tcl 'set dark_colorscheme 0' -x -q --svg --plotfile $(XSCHEM_OUT)/csa_top.svg $(XSCHEM_TOP) </dev/null
	magick -density 130 $(XSCHEM_OUT)/csa_top.svg -background white -flatten -trim +repage -bordercolor white -border 20 -depth 8 -strip PNG8:doc/csa_top_schematic.png

# DATASHEET CURVES
# Outside CI. The pictures in doc/ come from the macro with the extracted core at tt and the
# two extreme corners.
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt,ss_hot,ff_cold
SHAPING := 0.5e-6,0.63e-6,0.79e-6,1e-6,1.26e-6,1.59e-6,2e-6,2.52e-6,3.17e-6,4e-6
comma := ,
CORNER_NAMES := $(subst $(comma), ,$(DATASHEET_CORNERS))
PLOT_CORNERS := corners='$(CORNER_NAMES)'

# A row that misses at an extreme corner (the charge gain at ff_cold) ends signoff sim with a
# non-zero status. Each run is judged instead by the files that its plot reads.
datasheet_sim = $(SIGNOFF) sim $(CONFIG) $(1) --corner $(DATASHEET_CORNERS) -j 2 --out $(DATASHEET)/$(1) $(2) || true
require_files = for file in $(1); do test -s $$file || { echo "no $$file" >&2; exit 1; }; done
runs = $(foreach corner,$(CORNER_NAMES),$(DATASHEET)/$(1)/spec/$(1)/$(corner)$(2))

# Each run takes two cores, so .WAIT keeps the runs apart under make -j.
datasheet-plots: datasheet-pulse .WAIT datasheet-enc .WAIT datasheet-loop .WAIT datasheet-inl .WAIT datasheet-model

datasheet-pulse: extract
	$(call datasheet_sim,pulse,--samples 0)
	$(call require_files,$(addsuffix /pulse_small.txt,$(call runs,pulse)) $(addsuffix /pulse_full.txt,$(call runs,pulse)))
	tools/require.sh gnuplot gnuplot-nox
	gnuplot -e "dir='$(DATASHEET)/pulse/spec/pulse'; $(PLOT_CORNERS); out='doc/pulse_response.png'" tools/pulse_response.gp
	gnuplot -e "dir='$(DATASHEET)/pulse/spec/pulse'; $(PLOT_CORNERS); out='doc/decay.png'" tools/decay.gp

datasheet-enc: extract
	$(call datasheet_sim,noise)
	for run in $(call runs,noise); do \
	  tclsh tools/enc.tcl -shaping $(SHAPING) $$run > $$run/enc_shaping.txt || exit 1; \
	done
	tools/require.sh gnuplot gnuplot-nox
	gnuplot -e "dir='$(DATASHEET)/noise/spec/noise'; $(PLOT_CORNERS); out='doc/enc_shaping.png'" tools/enc_shaping.gp

datasheet-loop: extract
	$(call datasheet_sim,loop,--at cdet=10p$(comma)33p)
	$(call require_files,$(addsuffix /loop_gain.txt,$(call runs,loop,_cdet_10p) $(call runs,loop,_cdet_33p)))
	tools/require.sh gnuplot gnuplot-nox
	gnuplot -e "dir='$(DATASHEET)/loop/spec/loop'; $(PLOT_CORNERS); out='doc/loop_gain.png'" tools/loop_gain.gp

datasheet-inl: extract
	$(call datasheet_sim,linearity)
	$(call require_files,$(addsuffix /linearity.txt,$(call runs,linearity)))
	tools/require.sh gnuplot gnuplot-nox
	gnuplot -e "dir='$(DATASHEET)/linearity/spec/linearity'; $(PLOT_CORNERS); out='doc/inl.png'" tools/inl.gp

# The model testbench leaves the output stage's sweep and both linearity runs in its folder.
datasheet-model: extract
	$(call datasheet_sim,model)
	$(call require_files,$(addsuffix /stage_near.txt,$(call runs,model)) $(addsuffix /linearity_model.txt,$(call runs,model)))
	tools/require.sh gnuplot gnuplot-nox
	gnuplot -e "dir='$(DATASHEET)/model/spec/model'; $(PLOT_CORNERS); out='doc/output_stage.png'" tools/output_stage.gp

# TEST PROCEDURE
# Outside CI. Its figures are recorded in doc/test_procedure.rst. signoff sim runs only the
# testbenches of a configuration, so the recipe writes one beside the results that adds
# test_sequence to the macro's own.
PROCEDURE := build/procedure

test-procedure: extract
	mkdir -p $(PROCEDURE)
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "test_sequence"\ndeck = "bench/test_sequence.sp"\n' >$(PROCEDURE)/test_sequence.toml
	$(SIGNOFF) sim $(PROCEDURE)/test_sequence.toml test_sequence --corner tt,ss_hot,ff_cold,ss_cold,fs_hot -j 2 --out $(PROCEDURE)/test_sequence
	$(SIGNOFF) sim $(PROCEDURE)/test_sequence.toml test_sequence --corner tt,ss_hot,ff_cold,ss_cold,fs_hot --at cdet=10p -j 2 --out $(PROCEDURE)/test_sequence_10p
	$(SIGNOFF) sim $(CONFIG) test_mode --samples 20 --corner tt,ss_hot,ff_cold,ss_cold,fs_hot -j 2 --out $(PROCEDURE)/test_mode_mismatch
