PYTHON ?= python3
XSCHEM ?= xschem
CELLS := ronsel_array ronsel_bias ronsel_latch ronsel_osc ronsel_load
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists kit cosim test pytest signoff demo clean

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

build/cosim/ronsel_drive.vvp: rtl/ronsel_fe.sv benches/hdl/ronsel_drive.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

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

signoff: netlists cosim
	signoff run signoff/ronsel.toml

# Unit tests, then every row of the specification through signoff; the pending list is printed either way.
test: netlists cosim
	$(PYTHON) -m pytest -q tests
	status=0; signoff run signoff/ronsel.toml || status=$$?; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# The whole circuit at tt: measure every half-unit, sort them and convert a sine with the map
demo: netlists cosim
	$(PYTHON) -m ronsel.demo

clean:
	rm -rf build
