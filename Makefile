# Haylock channel build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := clkgen bias bootswitch follower
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/th_core.spice

.PHONY: all netlists layout extracted controller schematic-pngs sweeps-follower sweeps track-response test signoff channel crossings logic flow check clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# th_core's netlist carries its children, so that it stands alone as a cell
build/netlist/th_core.spice: spice/th_core.spice build/netlist/bootswitch.spice build/netlist/follower.spice
	{ echo "* th_core with its children, assembled by make from $^"; cat build/netlist/bootswitch.spice \
		build/netlist/follower.spice spice/th_core.spice; } > $@

# th_core's layout, with the netlists that LVS compares it to. Stale .mag
# files would shadow the generated devices, so the folder starts empty.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: netlists build/layout/th_core.gds

build/layout/th_core.gds: layout/th_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1
	@test -s $@ || { echo "no GDS from $<, see build/layout/magic.log"; exit 1; }

# Extracted th_core for the channel benches: Magic's extraction as signoff makes it for the
# drawn core alone, with each transistor's fingers merged into one device (haylock/parallel.py)
extracted: build/extracted/th_core.merged.spice

build/extracted/th_core.merged.spice: build/layout/th_core.gds build/netlist/th_core.spice haylock/parallel.py
	signoff extract signoff/th_core.toml th_core
	python3 -m haylock.parallel build/extracted/th_core.spice $@

# The power-down controller compiled for ngspice's d_cosim (Icarus). The RTL sets no
# timescale and Icarus would take whole seconds, so picoseconds are given here.
controller: build/pdctl/pdctl.vvp

build/pdctl/pdctl.vvp: rtl/pdctl.sv Makefile
	@mkdir -p $(@D)
	echo '+timescale+1ps/1ps' > $(@D)/timescale.f
	iverilog -g2012 -c $(@D)/timescale.f -o $@ $<

# Picture of the drawn core for the docs, made by layout/plot.py from the GDS
PYTHON_EXE ?= python3

doc/th_core_layout.png: build/layout/th_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# Schematic pictures for the datasheet: xschem's SVG export under a virtual display,
# cropped by plots/schematic.py
SCHEMATIC_PNGS := doc/follower_schematic.png doc/bootswitch_schematic.png

schematic-pngs: $(SCHEMATIC_PNGS)

doc/%_schematic.png: xschem/%.sch plots/schematic.py
	@mkdir -p build/plots $(HOME)/.xschem
	xvfb-run -a xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' --svg \
		--plotfile $(abspath build/plots/$*.svg) $<
	python3 plots/schematic.py build/plots/$*.svg $@

# HD3 of the three followers against input frequency at the sign-off corners, outside CI
FOLLOWER_RUNS := build/signoff/sweeps.sim.follower_sweep/spec/follower_sweep

sweeps-follower: netlists
	signoff sim benches/sweeps.toml follower_sweep > build/follower_sweep.log 2>&1 || { cat build/follower_sweep.log; exit 1; }
	python3 plots/follower_sweep.py $(FOLLOWER_RUNS) doc/follower_sweep.csv doc/follower_hd3.png

# Track-mode response for the datasheet, from the track_bw runs of the last signoff run
SIGNOFF_RUNS := build/signoff/haylock/spec

track-response:
	@test -d $(SIGNOFF_RUNS)/track_bw || { echo "no track_bw runs in $(SIGNOFF_RUNS): run make signoff first"; exit 1; }
	PYTHONPATH=. python3 plots/track_response.py $(SIGNOFF_RUNS)/track_bw doc/track_response.csv doc/track_response.png

test: netlists
	python3 -m pytest -q tests

# Every configuration in signoff/, whole. Only SIGNOFF PASS is signed off.
signoff: netlists layout extracted controller
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; done; exit $$status

# The whole channel at the typical corner, both benches at once. signoff sim exits 1 for
# a missed row too, so a run counts as failed only where a row was not measured.
CHANNEL_BENCHES := channel_low channel_nyq

channel: netlists layout extracted controller
	@mkdir -p build/channel
	@for bench in $(CHANNEL_BENCHES); do \
		signoff sim signoff/haylock.toml $$bench --corner tt > build/channel/$$bench.log 2>&1 & done; wait
	@status=0; for bench in $(CHANNEL_BENCHES); do \
		log=build/channel/$$bench.log; cat $$log; \
		grep -q '^row ' $$log || { echo "$$bench: no row was judged"; status=1; }; \
		if grep '^row ' $$log | grep -qv ', \(met\|missed\) '; then echo "$$bench: a run failed"; status=1; fi; \
	done; \
	echo "missed at tt:"; grep -h '^row .*, missed ' $(CHANNEL_BENCHES:%=build/channel/%.log) || echo "  none"; \
	exit $$status

# Each block's shortest bench, and channel_nyq and channel_stress on the extracted core, at
# the corner crossings, outside CI: the benches side by side, the corners of each one after
# another, and a log, an exit status and the run folder each in build/crossings. signoff
# sim exits 1 for a missed row too, so a run fails where it exits non-zero with no row or a
# row that was not judged, and where its log has no figures.
CROSSING_BENCHES := clkgen bootswitch follower core_bw track_bw channel_nyq channel_stress
CROSSINGS := ff_cold_hv ff_hot_lv ss_cold_bcs ff_hot_wcs

crossings: netlists layout extracted
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
		( for corner in $(CROSSINGS); do \
			run=build/crossings/$$bench.$$corner; \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 > $$run.log 2>&1; \
			echo $$? > $$run.status; \
			cp -r build/signoff/crossings.sim.$$bench/spec $$run 2>/dev/null || true; \
		done ) & done; wait
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
		run=build/crossings/$$bench.$$corner; \
		grep -h -e '^[a-z_]* [a-z_]*: ' -e '^row ' $$run.log; \
		if ! grep -Eq "^$$bench $$corner: [a-z_][a-z0-9_]*=-?[0-9]" $$run.log; then \
			echo "$$bench at $$corner: no figures, see $$run.log"; status=1; \
		elif [ "$$(cat $$run.status)" != 0 ] && { ! grep -q '^row ' $$run.log || \
				grep '^row ' $$run.log | grep -qv ', \(met\|missed\)[ :]'; }; then \
			echo "$$bench at $$corner: signoff sim exited $$(cat $$run.status), see $$run.log"; status=1; \
		fi; \
	done; done; exit $$status

# Power-down controller: the Icarus benches against the reference model, and the
# OpenROAD flow into build/flow with its slack and route figures
logic:
	tests/logic/run

flow:
	flow/run

# The model's 4096-point sweeps at tt (doc/model_sweeps.rst), from the parameters that the
# model bench's block simulations leave. signoff sim exits 1 for a missed row too, so the
# run counts as failed only where it left no parameters. The transistor points on the
# plot are the recorded channel_low and channel_nyq runs at tt that doc/model_sweeps.rst names.
SWEEP_RUN := build/signoff/haylock.sim.model/spec/model/tt
TRANSISTOR_SFDR := 23.4375:72.55 242.1875:71.21

sweeps: netlists layout extracted
	@mkdir -p build/sweeps
	@rm -f $(SWEEP_RUN)/parameters.json
	-signoff sim signoff/haylock.toml model --corner tt > build/sweeps/model.log 2>&1
	@cat build/sweeps/model.log
	@test -s $(SWEEP_RUN)/parameters.json || { echo "the model bench left no parameters, see build/sweeps/model.log"; exit 1; }
	python3 -m haylock.model $(SWEEP_RUN)/parameters.json --csv doc/model_sweeps.csv --command "make sweeps"
	python3 -m haylock.plots doc/model_sweeps.csv --frequency-png doc/model_sweep_frequency.png \
		--amplitude-png doc/model_sweep_amplitude.png --transistor $(TRANSISTOR_SFDR) \
		--transistor-label "transistors, recorded runs"

check: test signoff

clean:
	rm -rf build
