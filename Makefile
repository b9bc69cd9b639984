# HAALD build and checks; run from the repository root

CELLS := haald_mirror haald_ladder haald_swdrv haald_regcas haald_bias haald_ioutb
CORNERS := tt ss_cold ss_hot ff_hot
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all netlists layout ladder-netlist ctrl flow models test typical offset wires wires-record blocks slew crossings plots layout-image clean

all: netlists layout ladder-netlist ctrl models tb/codes_gray.spice

# leaf cells
xschem/haald_ladder.sch: xschem/gen_ladder.py
	python3 xschem/gen_ladder.py $@

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

netlists: $(CELLS:%=build/xschem/%.spice)

# drawn ladder; the script prints its route resistances and stops on one over budget
build/layout/haald_ladder.gds: layout/haald_ladder.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/haald_ladder.tcl < /dev/null
	@test -s $@

layout: build/layout/haald_ladder.gds

# the DAC benches simulate Magic's extraction with each unit's fingers joined and the
# shorted dummies dropped, which ran about three times faster than the 656 fingers
build/extracted/haald_ladder_merged.spice: build/layout/haald_ladder.gds build/xschem/haald_ladder.spice layout/merge_fingers.py
	signoff extract signoff/ladder.toml haald_ladder
	python3 layout/merge_fingers.py build/extracted/haald_ladder.spice $@

ladder-netlist: build/extracted/haald_ladder_merged.spice

# register
build/ctrl/haald_ctrl.v: rtl/haald_ctrl.sv rtl/synth.tcl
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl

spice/haald_ctrl.spice: build/ctrl/haald_ctrl.v spice/gen_haald_ctrl.py
	python3 spice/gen_haald_ctrl.py $< $@

ctrl: spice/haald_ctrl.spice

# the register through the stock OpenROAD flow, into build/flow; prints its violations and slack
flow:
	bash flow/run.sh

# code staircase of the linearity and offset benches
tb/codes_gray.spice: tb/gen_codes_gray.py
	python3 tb/gen_codes_gray.py $@

# kit models for decks run by hand
build/models/%.inc: tb/models.sh
	@mkdir -p build/models
	sh tb/models.sh $* > $@

models: $(CORNERS:%=build/models/%.inc)

# unit tests, then sign-off of every configuration
test: all
	PYTHONPATH=python python3 -m pytest -q tests
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# the whole DAC at the typical corner
typical: all
	signoff sim signoff/haald.toml function --corner tt
	signoff sim signoff/haald.toml linearity --corner tt --samples 0

# DNL and INL at tt with the dump loop's reference offset by -0.5, 0 and +0.5 mV
offset: all
	sh tb/run_offset.sh tt

# DNL and INL of the whole DAC with the ladder's wire resistance, beside capacitance only, outside CI:
# make wires WIRES_OUT=DIR; both columns run on Magic's own netlist of the ladder, 656 fingers.
# signoff sim also exits 1 on a missed row, which still gives its figures, so the runs go on
# and tb/wires_record.sh stops on any run that gave none
WIRE_CORNERS ?= tt ff_hot
WIRES_OUT ?= build/wires
wires: all
	@for corner in $(WIRE_CORNERS); do \
	  for wires in c rc; do \
	    signoff sim signoff/records/haald_wires.toml linearity --corner $$corner --samples 0 -j 1 \
	      -D wires=$$wires -D ladder_netlist= --out $(WIRES_OUT)/$$wires/$$corner || true; \
	  done; \
	done
	@$(MAKE) --no-print-directory wires-record

# the table alone, from runs already in WIRES_OUT
wires-record:
	sh tb/wires_record.sh $(WIRES_OUT) $(WIRE_CORNERS)

clean:
	rm -rf build

# block benches of the leaf cells, by hand at one corner: make blocks CORNER=tt
# (offset benches always run on the mismatch models at tt_mismatch)
CORNER ?= tt
blocks: all
	@for deck in tb/blocks/*.spice; do \
	  name=$$(basename $$deck .spice); corner=$(CORNER); \
	  case $$name in *_offset) corner=tt_mismatch ;; esac; \
	  sh tb/run_deck.sh $$deck $$corner build/blocks/$$corner/$$name || exit 1; \
	  echo "== $$name $$corner"; grep -E '^[a-z_0-9]+ += ' build/blocks/$$corner/$$name/run.log; \
	done

# gate slew of the regulated cascode at the four corners, before any run of the whole DAC
slew: netlists models
	@for corner in $(CORNERS); do \
	  sh tb/run_deck.sh tb/blocks/regcas_slew.spice $$corner build/blocks/$$corner/regcas_slew || exit 1; \
	  echo "== regcas_slew $$corner"; grep -E '^[a-z_0-9]+ += ' build/blocks/$$corner/regcas_slew/run.log; \
	done

# each block's shortest bench and the DAC's linearity, settling and loop margins at the crossings
# of the specification's ranges, outside CI: the record is in doc/crossings.rst
CROSSINGS := ss_cold_hv ff_hot_lv ff_cold ss_hot_bcs ss_cold_bcs ff_hot_wcs ff_cold_wcs sf_cold sf_hot fs_cold fs_hot
CROSSING_DECKS := tb/blocks/regcas_dc.spice tb/blocks/bias_op.spice tb/linearity.spice tb/settling.spice tb/loop.spice tb/loop_inner.spice
crossings: all
	sh tb/run_crossings.sh "$(CROSSINGS)" $(CROSSING_DECKS)

# datasheet figures, outside CI: the model bench at tt (with the transistors' staircase and
# the full-scale step), the model's own bench at the other corners and the ripple sweep at tt,
# each on the extracted ladder; doc/linearity.png, doc/settling.png and doc/ripple.png
PLOTS_OUT ?= build/plots
PLOT_CORNERS := ss_cold ss_hot ff_hot
plots: all
	signoff sim signoff/haald.toml model --corner tt --samples 0 -j 1 --out $(PLOTS_OUT)/model/tt
	@for corner in $(PLOT_CORNERS); do \
	  signoff sim signoff/haald.toml model_corners --corner $$corner --samples 0 -j 1 --out $(PLOTS_OUT)/model/$$corner || exit 1; \
	done
	signoff sim signoff/records/haald_plots.toml ripple_sweep --corner tt --samples 0 -j 1 --out $(PLOTS_OUT)/ripple
	python3 doc/plots.py $(PLOTS_OUT) doc

# picture of the drawn ladder for the datasheet
doc/ladder_layout.png: build/layout/haald_ladder.gds doc/ladder_layout.py
	klayout -zz -r doc/ladder_layout.py -rd gds=build/layout/haald_ladder.gds -rd png=$@

layout-image: doc/ladder_layout.png
