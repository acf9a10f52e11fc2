# ============================================================================
# Makefile: HUAB netlists, main simulation, tests and sign-off
# ============================================================================

CELLS      := balpair preamp gainamp gainfb loopgm gatecm bias
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
SIGNOFF    ?= signoff

.PHONY: all setup netlist schematics layout sim crossings test test-measure signoff clean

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
             fs_cold_low_supply fs_hot_high_supply fs_hot_low_supply fs_cold_high_supply \
             sf_cold_low_supply sf_hot_high_supply sf_hot_low_supply sf_cold_high_supply

crossings: netlist layout
	$(SIGNOFF) sim sweeps/crossings.toml gain thd noise loop stability startup power function bias_start \
	    --corner $$(echo $(CROSSINGS) | tr ' ' ,) --samples 0 -j 3

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: setup netlist layout test-measure signoff

test-measure:
	tclsh tests/all.tcl

signoff: netlist layout
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
