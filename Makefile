# ============================================================================
# Makefile: HUAB netlists, main simulation, tests and sign-off
# ============================================================================

CELLS      := balpair preamp gainamp gainreplica gainfb loopgm gatecm bias bias_loops
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
SIGNOFF    ?= signoff

.PHONY: all setup netlist schematics layout straps sim crossings model-sweeps noise-table noise-check characteristics \
        plots offset-budget test test-measure signoff clean

all: netlist

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

setup:
	bash tools/setup.sh

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# xschem runs one after another, since several at once can exit with no
# netlist.

netlist: $(NETLISTS) schematics

# The generated schematics are typed out again under build/schematics, and
# sign-off compares them with the committed ones.
schematics:
	@mkdir -p build/schematics
	python3 xschem/gen/gainstage.py build/schematics
	python3 xschem/gen/loop.py build/schematics
	python3 xschem/gen/bias.py build/schematics/bias.sch

build/netlist/%.spice: xschem/%.sch | setup
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' </dev/null \
	    -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

.NOTPARALLEL: netlist

# ----------------------------------------------------------------------------
# Layout of the core
# ----------------------------------------------------------------------------
# Magic draws huab_core from its script into build/layout. The old views
# are removed first, so that a failed run leaves nothing to sign off.

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS   := build/layout/huab_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/huab_core.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >magic.log
	@test -s $@ || { echo "magic wrote no layout for huab_core"; exit 1; }

# ----------------------------------------------------------------------------
# Strap resistance of the balancing pair, run outside CI
# ----------------------------------------------------------------------------
# A flat copy of the core is extracted with resistance in its own folder,
# so that the views in build/layout stay as sign-off reads them.

STRAPS     := build/straps

straps: $(CORE_GDS)
	@test -r $(MAGICRC) || { echo "no $(MAGICRC)"; exit 1; }
	rm -rf $(STRAPS)
	mkdir -p $(STRAPS)
	cp build/layout/*.mag $(STRAPS)/
	cd $(STRAPS) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/straps.tcl) </dev/null >magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	tclsh layout/strap_resistance.tcl $(STRAPS)

# ----------------------------------------------------------------------------
# Main simulation: whole channel at the typical corner
# ----------------------------------------------------------------------------

sim: setup netlist layout
	$(SIGNOFF) sim signoff/huab.toml function --corner tt
	tclsh tcl/plot_function.tcl build/signoff/huab.sim.function/spec/function doc/function_tt.png

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges, run once outside CI
# ----------------------------------------------------------------------------

CROSSINGS := ss_cold_high_supply_low_rc ss_cold_high_supply ss_cold_low_rc ss_hot_low_supply ss_hot_low_supply_low_rc \
             ff_hot_low_supply ff_hot_low_supply_high_rc ff_hot_high_rc ff_cold_high_supply_low_rc ff_cold_high_supply \
             tt_low_rc tt_high_rc \
             fs_cold_low_supply fs_hot_high_supply fs_hot_low_supply fs_hot_low_supply_high_rc fs_cold_high_supply \
             sf_cold_low_supply sf_hot_high_supply sf_hot_low_supply sf_cold_high_supply \
             fs_cold_low_supply_res_high fs_cold_high_supply_res_high ff_cold_low_supply_low_rc \
             sf_hot_high_supply_low_rc ss_hot_high_supply ss_cold_low_supply_res_low

SKEWED    := $(filter fs_% sf_%,$(CROSSINGS))

crossings: netlist layout
	$(SIGNOFF) sim sweeps/crossings.toml gain thd noise psr loop stability bias_loops startup power function bias_start \
	    --corner $$(echo $(CROSSINGS) | tr ' ' ,) --samples 0 -j 3
	$(SIGNOFF) sim sweeps/crossings.toml psr --corner $$(echo $(SKEWED) | tr ' ' ,) --samples 30 -j 7 \
	    --out build/signoff/crossings.psr
	$(SIGNOFF) sim sweeps/crossings.toml thd --corner $$(echo $(SKEWED) | tr ' ' ,) --samples 30 -j 7 \
	    --out build/signoff/crossings.thd
	$(SIGNOFF) sim sweeps/crossings.toml loop --corner $$(echo $(CROSSINGS) | tr ' ' ,) --samples 30 \
	    --at imbalance=0.01 -j 7 --out build/signoff/crossings.loop

# ----------------------------------------------------------------------------
# Model sweeps, run outside CI
# ----------------------------------------------------------------------------
# The model bench writes the tt parameters, and the sweeps run the model
# with them. Their tables and plots go into doc/.

MODEL_RUNS := build/model_sweeps

model-sweeps: netlist layout
	rm -rf $(MODEL_RUNS)
	$(SIGNOFF) sim signoff/huab.toml model --corner tt --out $(MODEL_RUNS)/bench
	tclsh tcl/model_sweeps.tcl $(MODEL_RUNS)/bench/spec/model/tt doc

# ----------------------------------------------------------------------------
# Datasheet curves, run outside CI
# ----------------------------------------------------------------------------

PLOT_RUNS := build/plots

plots: netlist layout
	rm -rf $(PLOT_RUNS)
	$(SIGNOFF) sim sweeps/plots.toml gain_curve psr_curve psr_bridge_curve noise_curve loop_curve \
	    startup_curve --corner tt --samples 0 -j 3 --out $(PLOT_RUNS)
	tclsh tcl/plot_curves.tcl $(PLOT_RUNS)/spec doc

# ----------------------------------------------------------------------------
# Noise budget
# ----------------------------------------------------------------------------
# The run folders are removed first, since stale sample folders would enter
# the worst psr sample. The psr bench runs its row's 30 mismatch samples at
# each imbalance sign, with sign-off's own seeds (no --seed), and the supply
# row takes the worst of them. CI writes the table into build/doc, and
# sign-off compares it with the committed one.

NOISE_TABLE ?= doc/noise_table.rst
NOISE_RUNS  ?= build/noise_budget

noise-table: netlist layout
	rm -rf $(NOISE_RUNS)
	$(SIGNOFF) sim signoff/huab.toml noise --corner tt --out $(NOISE_RUNS)/noise
	$(SIGNOFF) sim signoff/huab.toml psr --corner tt -j 8 --out $(NOISE_RUNS)/psr
	tclsh tcl/noise_budget.tcl $(NOISE_RUNS)/noise/spec/noise/tt \
	    $(NOISE_RUNS)/psr/spec/psr $(NOISE_TABLE)

# ----------------------------------------------------------------------------
# Offset budget, run outside CI
# ----------------------------------------------------------------------------
# The psr row's 30 samples at both signs on the schematic, then copies of
# the worst sample's deck at each corner with mismatch on in one source at
# a time. The spread of each share is taken over the slow_cold samples.

OFFSET_RUNS    ?= build/offset_budget
OFFSET_CORNERS := tt slow_cold fast_hot

offset-budget: netlist
	rm -rf $(OFFSET_RUNS)
	$(SIGNOFF) sim signoff/huab.toml psr --corner $$(echo $(OFFSET_CORNERS) | tr ' ' ,) --schematic \
	    -D core_wires=core_wires --at imbalance=0.01,-0.01 -j 2 --out $(OFFSET_RUNS)/psr
	tclsh tcl/offset_budget.tcl -spread slow_cold $(OFFSET_RUNS)/psr/spec/psr $(OFFSET_RUNS) $(OFFSET_CORNERS)

# ----------------------------------------------------------------------------
# Datasheet characteristics
# ----------------------------------------------------------------------------
# Written from the values of the last `make signoff`.

characteristics:
	tclsh tcl/characteristics.tcl build/signoff/huab/spec/values.csv doc/characteristics.rst

noise-check:
	@mkdir -p build/doc
	$(MAKE) noise-table NOISE_TABLE=build/doc/noise_table.rst

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: setup netlist layout test-measure noise-check signoff

test-measure:
	tclsh tests/all.tcl

# The configurations run side by side, so that the long runs of one fill
# the cores that the other's last runs leave idle. Each log is printed
# whole once all have ended.
signoff: netlist layout
	@mkdir -p build/signoff
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    cat build/signoff/$$name.log; echo; \
	    test "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

clean:
	rm -rf build
