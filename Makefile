# ------------------------------------------------------------------------------------------------
# Makefile: chargetileclock's builds, main job and tests
# ------------------------------------------------------------------------------------------------
SHELL := bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pfd cp lpf ring_core ldo d2s div2 retime vwin
CONFIG := signoff/chargetileclock.toml
CONFIGS := signoff/ring_core.toml $(CONFIG)

.PHONY: all netlists rtl layout loop test pytest signoff pending plots model-params lpf-cases clean
all: netlists rtl layout

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem writes the top cell with its .subckt line commented out; signoff and spice/ read it so.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem gave no subcircuit $* in $@"; rm -f $@; exit 1; }

# Magic leaves a failed script at its prompt, so stdin is closed and the GDS must be new.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ring_core.gds build/layout/ring_core.spice

build/layout/ring_core.gds: layout/ring_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; echo "magic wrote no $@"; exit 1; }

# the benches' netlist of the drawn core: its ports must be the schematic's, in its order; a merged
# device carries mult as well as M, since the kit's models scale its mismatch by 1 / sqrt(l w mult);
# capacitors sorted, since Magic writes them in a new order each run and ngspice's sums then round apart
build/layout/ring_core.spice: build/layout/ring_core.gds layout/ring_core_pex.tcl build/xschem/ring_core.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring_core_pex.tcl < /dev/null > $(@D)/pex.log 2>&1
	@test -s $@ || { tail -20 $(@D)/pex.log; echo "magic wrote no $@"; exit 1; }
	sed -i -E 's/ M=([0-9]+)$$/ M=\1 mult=\1/' $@
	{ grep -v -e '^C' -e '^\.ends' $@; grep '^C' $@ | cut -d' ' -f2- | LC_ALL=C sort | awk '{print "C" NR - 1, $$0}'; echo .ends; } > $@.tmp
	mv $@.tmp $@
	@python3 -c 'import re, sys; ports = lambda f: re.search(r"^\**\.subckt ring_core (.*(?:\n\+.*)*)", open(f).read(), re.M).group(1).replace("\n+", " ").split(); a, b = ports(sys.argv[1]), ports(sys.argv[2]); sys.exit(0 if a == b else f"ports {a} against the schematic {b}")' $@ build/xschem/ring_core.spice || { rm -f $@; exit 1; }

rtl: build/rtl/fbdiv.spice build/rtl/pll_ctrl.stat

# yosys scripts expand no environment variables: the kit's tt Liberty is linked beside the output.
build/rtl/fbdiv.spice: rtl/fbdiv.sv rtl/fbdiv.ys
	@mkdir -p $(@D)
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(@D)/hd_tt.lib
	TMPDIR=/tmp yosys -q -l $(@D)/fbdiv.log -s rtl/fbdiv.ys

build/rtl/pll_ctrl.stat: $(wildcard rtl/pll_*.sv) rtl/pll_ctrl.ys
	@mkdir -p $(@D)
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(@D)/hd_tt.lib
	TMPDIR=/tmp yosys -q -l $(@D)/pll_ctrl.log -s rtl/pll_ctrl.ys
	@! grep -v '^ABC: ' $(@D)/pll_ctrl.log | grep 'Warning:'

# signoff sim writes a command bench's output to its run folder and prints only the figures at the
# end, so the bench also appends a line to $BENCH_PROGRESS as each ngspice run ends, and the target
# follows that file
loop: all
	@: > build/loop.progress
	@tail -s 0.2 -n +1 -f --pid=$$$$ build/loop.progress & follow=$$!; \
	  BENCH_PROGRESS=$(abspath build/loop.progress) signoff sim $(CONFIG) loop --corner tt; status=$$?; \
	  sleep 0.5; kill $$follow; exit $$status

pytest: all
	python3 -m pytest tests -q

# every configuration runs, and the target fails if any of them fails
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test: pytest signoff pending

plots: all
	klayout -zz -rd gds=build/layout/ring_core.gds -rd png=doc/ring_core_layout.png -r doc/layout_png.py
	signoff sim bench/dev/plots.toml tuning --corner tt
	python3 doc/plots.py tuning build/signoff/plots.sim.tuning/spec/tuning/tt
	signoff sim $(CONFIG) loop --corner tt
	python3 doc/plots.py lock build/signoff/chargetileclock.sim.loop/spec/loop/tt
	signoff sim $(CONFIG) model --corner tt
	python3 doc/plot_noise.py build/signoff/chargetileclock.sim.model/spec/model/tt/noise_tt.json doc/noise_tt.png --run "signoff sim $(CONFIG) model --corner tt, $$(date -u +%F)"

# pll_logic through the kit's stock OpenROAD flow, timed at the slow and fast views (bench flow)
.PHONY: flow
flow:
	python3 flow/run.py

model-params: all
	signoff sim $(CONFIG) model --corner tt,ss,ff -j 3 --out build/model-params || \
	  echo 'model-params: a model row missed (above); the fitted files are copied all the same'
	for c in tt ss ff; do \
	  printf '%s\n' "// Generated by make model-params: the model bench's fit at this corner (signoff sim" \
	    "// $(CONFIG) model --corner $$c), run of $$(date -u +%F)." \
	    "// A test input: bench/logic.py reads it for its cases at this corner." | \
	  sed '3r /dev/stdin' build/model-params/spec/model/$$c/corner_$$c.svh \
	    > tests/cases/logic/corner_$$c.svh || exit 1; \
	done

# the typical corner's loop cases that bench/lpf_budget.py puts the built filter into (outside CI)
lpf-cases: all
	signoff sim $(CONFIG) model --corner tt --out build/lpf-cases
	python3 bench/lpf_budget.py --take build/lpf-cases/spec/model/tt/loop_cases.json --date "$$(date -u +%F)"

clean:
	rm -rf build
