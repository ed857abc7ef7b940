# ---------------------------------------------------------------------------
# Makefile  Tank core netlist and block benches
# ---------------------------------------------------------------------------
# make -C characterize BUILD=/path/to/run/folder CORNER=tt [bench name]

BUILD    ?= ../build/characterize
CORNER   ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined
RUN      := $(abspath $(BUILD))/$(CORNER)
BENCHES  := varactor_cv varactor_bank capunit core_ac core_tran bias_wake drive_edges

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
#                      process  vdd   temp  res   cap
corner_tt           := tt       1.80  27    nom   nom
corner_ss_cold      := ss       1.62  -40   high  high
corner_ff_hot       := ff       1.98  85    low   low
corner_fs_low_cold  := fs       1.62  -40   low   low
corner_sf_low_cold  := sf       1.62  -40   low   low
corner_sf_high_hot  := sf       1.98  85    high  high
corner_fs_high_hot  := fs       1.98  85    high  high
corner_ss_high_cold := ss       1.98  -40   nom   nom
corner_ff_low_hot   := ff       1.62  85    low   low
corner_ss_low_cold  := ss       1.62  -40   high  high

# Any other CORNER is taken as a section of the kit's sky130.lib.spice at
# 1.8 V and 27 C.
SETTINGS := $(corner_$(CORNER))
PROCESS  := $(word 1,$(SETTINGS))
VDD      := $(or $(word 2,$(SETTINGS)),1.80)
TEMP     := $(or $(word 3,$(SETTINGS)),27)
RES      := $(word 4,$(SETTINGS))
CAP      := $(word 5,$(SETTINGS))
RESCAP   := res_$(subst nom,typical,$(RES))__cap_$(subst nom,typical,$(CAP))

# Core test bias: mid, lvl0 to lvl3 and voff in volts, for example as read
# from the bias_wake log of the same corner. Empty keeps the decks' own.
LEVELS   ?=
LEVEL_PARAMS := $(if $(LEVELS),.param $(join mid_level= lvl0_level= lvl1_level= lvl2_level= lvl3_level= voff_level=,$(LEVELS)))

# Cell netlists come from xschem unless NETLISTS names a folder of them.
NETLISTS ?=

.PHONY: all netlist $(BENCHES) FORCE

all: $(BENCHES)

$(BENCHES): %: $(RUN)/%.log
	@grep -E '^(CV|UNIT|SETTLE|LEVELS|CURRENT|code|coil|[0-9])|^[a-z0-9_]+ = ' $< || true

netlist: $(RUN)/vco_core.spice

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
ifeq ($(NETLISTS),)
# xschem writes the cell and every child cell into one netlist
$(RUN)/%.spice: $(wildcard ../xschem/vco_*.sch ../xschem/vco_*.sym)
	mkdir -p $(@D) $(HOME)/.xschem
	cd ../xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $*.sch
	test -s $@
else
$(RUN)/%.spice: $(NETLISTS)/%.spice
	mkdir -p $(@D)
	cp $< $@
endif

# ---------------------------------------------------------------------------
# Corner and test bias
# ---------------------------------------------------------------------------
ifeq ($(SETTINGS),)
$(RUN)/corner.lib: Makefile
	mkdir -p $(@D)
	printf '%s\n' ".lib $(COMBINED)/sky130.lib.spice $(CORNER)" \
	  ".temp $(TEMP)" ".param vdd=$(VDD)" > $@
else
$(RUN)/corner.lib: Makefile
	mkdir -p $(@D)
	printf '%s\n' "* $(CORNER): $(PROCESS), $(VDD) V, $(TEMP) C, res $(RES), cap $(CAP)" \
	  ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
	  ".param process_mc_factor=1" ".param mismatch_factor=1" \
	  ".include $(COMBINED)/continuous/parameters_fet_$(PROCESS).spice" \
	  ".include $(COMBINED)/continuous/parameters_res_$(RES).spice" \
	  ".include $(COMBINED)/continuous/parameters_cap_$(CAP).spice" \
	  $(foreach part,global fet bjt diodes resistors capacitors, \
	    ".include $(COMBINED)/continuous/models_$(part).spice") \
	  ".include $(COMBINED)/corners/$(PROCESS).spice" \
	  ".include $(COMBINED)/corners/$(PROCESS)/specialized_cells.spice" \
	  ".include $(COMBINED)/rescap/$(RESCAP).spice" \
	  ".include $(COMBINED)/rescap/$(RESCAP)__lin.spice" \
	  ".temp $(TEMP)" ".param vdd=$(VDD)" > $@
endif

# Rewritten only when LEVELS changes, so that the core logs follow it
$(RUN)/bias.lib: FORCE
	@mkdir -p $(@D)
	@printf '%s\n' "* core test bias" "$(LEVEL_PARAMS)" | cmp -s - $@ || \
	  printf '%s\n' "* core test bias" "$(LEVEL_PARAMS)" > $@

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
$(RUN)/core_ac.log $(RUN)/core_tran.log: $(RUN)/bias.lib
$(RUN)/bias_wake.log: $(RUN)/vco_bias.spice
$(RUN)/drive_edges.log: $(RUN)/vco_bias.spice $(RUN)/vco_drive.spice

$(RUN)/%.log: %.sp $(RUN)/vco_core.spice $(RUN)/corner.lib
	cd $(@D) && ngspice -b $(abspath $<) > $(notdir $@) 2>&1
	! grep -q -i -E 'error|no such vector' $@
