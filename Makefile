PYTHON ?= python3
XSCHEM ?= xschem
CELLS := ronsel_array ronsel_bias ronsel_latch ronsel_latch_lsb1 ronsel_latch_lsb2 ronsel_latch_lsb4 ronsel_osc ronsel_load
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists kit cosim test pytest signoff demo count-record agree-record crossed-corners clean

all: netlists kit cosim

netlists: $(NETLISTS)

# The top cell is netlisted as a real subcircuit, so that decks can call it by name.
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@grep -qi '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

build/netlist/ronsel_array.spice build/netlist/ronsel_bias.spice: xschem/ronsel_atom.sch xschem/ronsel_atom.sym

# Front end as the decks run it, inside ngspice through d_cosim
cosim: build/cosim/ronsel_drive.vvp

# The front end's clock gates are kit cells, simulated from the kit's own functional models.
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build/cosim/ronsel_drive.vvp: rtl/ronsel_fe.sv benches/hdl/ronsel_drive.sv
	@mkdir -p $(@D)
	@test -n "$(PDK_ROOT)" && test -f $(KIT_VERILOG)/sky130_fd_sc_hd.v || { echo "no kit cell models under PDK_ROOT" >&2; exit 1; }
	iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY= -o $@ $^ -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v

# Model cards for block decks run outside signoff
CORNERS := tt ss_cold ff_hot
HEADERS := $(CORNERS:%=build/models/%.spice) $(CORNERS:%=build/models/%_mm.spice)
kit: $(HEADERS)

build/models/%_mm.spice: scripts/model_header.sh
	@mkdir -p $(@D)
	sh $< $* mm > $@

build/models/%.spice: scripts/model_header.sh
	@mkdir -p $(@D)
	sh $< $* > $@

# CHECKS
pytest:
	$(PYTHON) -m pytest -q tests

CONFIGS := signoff/ronsel_array.toml signoff/ronsel_bias.toml signoff/ronsel_latch.toml signoff/ronsel.toml

signoff: netlists cosim
	status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

# Unit tests, then every row of the specification through signoff; the pending list is printed either way.
test: netlists cosim
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# The whole circuit at tt: measure every half-unit, sort them and convert a sine with the map
demo: netlists cosim
	$(PYTHON) -m ronsel.demo

# Transistor counts at a gate of 2^9 on two seeds, for the count path's unit test (about an hour a seed)
count-record: netlists cosim
	$(PYTHON) scripts/record_counts.py

# Model DNL against transistor DNL at all 255 transitions of one seed (about 40 CPU minutes)
agree-record: netlists cosim
	$(PYTHON) scripts/agree_record.py

# Each block deck at the crossings of the specification's ranges, recorded in doc/records
CROSSED := ss_cold ff_hot_low ss_cold_rc_low ff_hot_rc_high
CROSSED_DECKS := benches/blocks/ronsel_array_dc.sp benches/blocks/ronsel_latch_static.sp \
  benches/blocks/ronsel_latch_rail_tt.sp benches/blocks/ronsel_osc_tran.sp benches/blocks/ronsel_load_dc.sp
crossed-corners: netlists $(CROSSED:%=build/models/%.spice)
	$(PYTHON) scripts/crossed_corners.py $(CROSSED_DECKS)

# The switch cell's crossing time in each direction and the driver rails at the three corners, recorded in doc/records
.PHONY: latch-record
latch-record: netlists $(CORNERS:%=build/models/%.spice)
	$(PYTHON) scripts/crossed_corners.py --corners tt,ss_cold,ff_hot --output doc/records/latch_crossing.txt \
	  --title "Switch cell crossing and driver rails at the three corners" --target latch-record \
	  benches/blocks/ronsel_latch_tran.sp benches/blocks/ronsel_latch_rail_tt.sp

# Samples after test mode at ss_cold, whole circuit (about 10 CPU minutes)
.PHONY: test-exit-record
test-exit-record: netlists cosim
	$(PYTHON) scripts/leave_record.py

clean:
	rm -rf build

# SOURCE ARRAY LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LATCH_LAYOUTS := ronsel_latch ronsel_latch_lsb1 ronsel_latch_lsb2 ronsel_latch_lsb4
.PHONY: layout layout-plot
layout: build/layout/ronsel_array.gds build/layout/ronsel_bias.gds $(LATCH_LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@

# one script draws the half-unit cell and its three binary variants
$(LATCH_LAYOUTS:%=build/layout/%.gds) &: layout/ronsel_latch.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > ronsel_latch.log 2>&1 || { tail -20 ronsel_latch.log; exit 1; }
	@for cell in $(LATCH_LAYOUTS); do test -s build/layout/$$cell.gds || { echo "no layout of $$cell"; exit 1; }; done

# Plots for the documents, committed
PYTHON_EXE ?= python3
layout-plot: layout layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py build/layout/ronsel_array.gds doc/ronsel_array_layout.png --size 360x900
	$(PYTHON_EXE) layout/layout_png.py build/layout/ronsel_bias.gds doc/ronsel_bias_layout.png --size 640x348
	$(PYTHON_EXE) layout/layout_png.py build/layout/ronsel_latch.gds doc/ronsel_latch_layout.png --size 300x464

test signoff: layout

# TEST PATH RECORD
# One settled transient park of the whole core at ss_cold beside its operating point (about 15 CPU minutes)
.PHONY: park-record
park-record: netlists kit
	$(PYTHON) -m ronsel.benches.park_record

# DATASHEET
# doc/datasheet.md and doc/plots from a sign-off run's folder, e.g. RUN=build/signoff COMMIT=b1feb2b DATE=2026-12-20
.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" && test -n "$(COMMIT)" && test -n "$(DATE)" || { echo "make datasheet needs RUN, COMMIT and DATE" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py $(RUN) --commit $(COMMIT) --date $(DATE) $(LEAVE_OUT:%=--leave-out %)

# FRONT END FLOW
# The front end through the kit's stock OpenROAD flow in build/flow; renews its power record
.PHONY: flow
flow:
	rm -rf build/flow
	$(PYTHON) -m ronsel.benches.flow --folder build/flow --record doc/records/front_end_power.txt

# DNL SPREAD RECORD
# The dnl bench's unit DNL and the model bench's parameters, read from a whole run (RUN=build/signoff) or from
# signoff sim folders, into tests/cases/dnl_record.json for the model's spread test. Reading takes a second. The
# 18 dnl samples and 3 model runs that it reads took 58 CPU minutes as signoff sim runs (2026-12-21), and about
# twice that inside a whole sign-off run.
.PHONY: dnl-record
dnl-record:
	@test -n "$(RUN)" && test -n "$(COMMIT)" || { echo "make dnl-record needs RUN and COMMIT" >&2; exit 1; }
	$(PYTHON) scripts/dnl_record.py $(RUN) --commit $(COMMIT)

# COUNT CLOCK
# The oscillator's block deck at the count condition, with the count clock that each crossing's ring gets
COUNT_CONDITION := tt ss_count_rc_low ss_count_rc_high ff_count_rc_low ff_count_rc_high
.PHONY: count-clock-record
count-clock-record: netlists $(COUNT_CONDITION:%=build/models/%.spice)
	$(PYTHON) scripts/count_clock_record.py
