# ---------------------------------------------------------------------------
# Makefile  Tank core netlist and block benches
# ---------------------------------------------------------------------------
# make -C characterize BUILD=/path/to/run/folder CORNER=tt [bench name]

BUILD    ?= ../build/characterize
CORNER   ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
RUN      := $(abspath $(BUILD))/$(CORNER)
BENCHES  := varactor_cv varactor_bank capunit core_ac core_tran

.PHONY: all netlist $(BENCHES)

all: $(BENCHES)

$(BENCHES): %: $(RUN)/%.log
	@grep -E '^(CV|UNIT|SETTLE|code|coil|[0-9])' $< || true

netlist: $(RUN)/vco_core.spice

# xschem writes the core and every child cell into one netlist
$(RUN)/vco_core.spice: $(wildcard ../xschem/vco_*.sch ../xschem/vco_*.sym)
	mkdir -p $(@D) $(HOME)/.xschem
	cd ../xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) vco_core.sch
	test -s $@

$(RUN)/corner.lib:
	mkdir -p $(@D)
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(CORNER)" > $@

$(RUN)/%.log: %.sp $(RUN)/vco_core.spice $(RUN)/corner.lib
	cd $(@D) && ngspice -b $(abspath $<) > $(notdir $@) 2>&1
	! grep -q -i -E 'error|no such vector' $@
