# ---------------------------------------------------------------------------
# Makefile  Netlists, tests and sign-off of the VCO
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD     = build
NETLISTS  = $(BUILD)/xschem

CELLS     = vco_core vco_bias vco_drive vco_buffer vco_div2
SOURCES   = $(wildcard xschem/*.sch xschem/*.sym)

# xschem exits 1 without a netlist when several start at once and share a
# HOME, so each run gets its own HOME under build/.
XSCHEM    = xschem -n -s -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists test unit signoff crossings clean

all: netlists

netlists: $(CELLS:%=$(NETLISTS)/%.spice)

$(NETLISTS)/%.spice: xschem/%.sch $(SOURCES)
	@mkdir -p $(NETLISTS) $(BUILD)/home/$*/.xschem
	cd xschem && HOME=$(abspath $(BUILD)/home/$*) $(XSCHEM) -o $(abspath $(NETLISTS)) $*.sch
	@test -s $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: unit signoff

unit:
	python3 -m unittest discover -s tests -v

signoff: netlists
	signoff run signoff/vco.toml

# Band plan at slow MOS with low MIM and fast MOS with high MIM, outside CI.
# About 40 minutes on two cores; the result is recorded in the design notes.
crossings: netlists
	signoff run characterize/crossings.toml

clean:
	rm -rf $(BUILD)
