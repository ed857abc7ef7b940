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

.PHONY: all netlists layout extracted test unit signoff crossings wake-pulses clean

all: netlists

netlists: $(CELLS:%=$(NETLISTS)/%.spice)

$(NETLISTS)/%.spice: xschem/%.sch $(SOURCES)
	@mkdir -p $(NETLISTS) $(BUILD)/home/$*/.xschem
	cd xschem && HOME=$(abspath $(BUILD)/home/$*) $(XSCHEM) -o $(abspath $(NETLISTS)) $*.sch
	@test -s $@

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------
# Magic reports a script error and still exits 0, so the GDS is removed
# first and its absence fails the target.
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT    = $(BUILD)/layout

layout: $(LAYOUT)/vco_core.gds

$(LAYOUT)/vco_core.gds: layout/vco_core.tcl $(NETLISTS)/vco_core.spice
	@mkdir -p $(LAYOUT)
	@rm -f $@
	LAYOUT_OUT=$(LAYOUT) NETLIST=$(NETLISTS)/vco_core.spice \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl > $(LAYOUT)/magic.log 2>&1
	@test -s $@ || { grep -i error $(LAYOUT)/magic.log; exit 1; }

# Magic's flat extraction with parallel fingers merged, which the sign-off
# of the core simulates in place of the finger-by-finger netlist. signoff
# extract refuses to run while the configuration names a merged netlist that
# is missing or stale, so it runs on a copy without that key.
EXTRACTED = $(BUILD)/extracted

extracted: $(EXTRACTED)/vco_core_merged.spice

$(EXTRACTED)/vco_core_merged.spice: $(LAYOUT)/vco_core.gds $(NETLISTS)/vco_core.spice \
                                    signoff/vco_core.toml layout/merge_fingers.py
	@mkdir -p $(EXTRACTED)
	@rm -f $(EXTRACTED)/vco_core.spice $@
	sed '/^extracted *=/d' signoff/vco_core.toml > $(EXTRACTED)/vco_core_magic.toml
	signoff extract --out $(BUILD)/signoff/vco_core_magic.extract $(EXTRACTED)/vco_core_magic.toml vco_core
	python3 layout/merge_fingers.py $(EXTRACTED)/vco_core.spice $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: unit signoff

unit:
	python3 -m unittest discover -s tests -v

# The four configurations run side by side, each into its own log, and the
# logs are printed whole at the end so that their verdict lines stay apart.
# Every deck bench runs one ngspice process and the model bench, which starts
# last, three for each corner. The jobs (five for vco, two each for the wake
# pulses and the crossings, one for the core) follow each configuration's
# share of the work, so that the configurations end at about the same time;
# more processes than that only slow each run down. A line is printed as
# each configuration ends, with its exit code and time.
LOGS = $(BUILD)/logs

signoff: netlists layout extracted
	@mkdir -p $(LOGS)
	@start=$$(date +%s); \
	run() { signoff run -j $$2 signoff/$$1.toml > $(LOGS)/$$1.log 2>&1; code=$$?; \
	        echo "$$1 ended with exit code $$code after $$(( $$(date +%s) - start )) s: $$(tail -n 1 $(LOGS)/$$1.log)"; \
	        return $$code; }; \
	run vco_core 1 & core=$$!; \
	run crossings 2 & crossings=$$!; \
	run wake_pulses 2 & pulses=$$!; \
	run vco 5; vco=$$?; \
	wait $$core; core=$$?; wait $$crossings; crossings=$$?; wait $$pulses; pulses=$$?; \
	cat $(LOGS)/vco_core.log $(LOGS)/crossings.log $(LOGS)/wake_pulses.log $(LOGS)/vco.log; \
	echo "exit codes: vco_core $$core, crossings $$crossings, wake_pulses $$pulses, vco $$vco"; \
	test $$core -eq 0 && test $$crossings -eq 0 && test $$pulses -eq 0 && test $$vco -eq 0

# Band ends and device voltages at the process crossings alone
crossings: netlists layout extracted
	signoff run signoff/crossings.toml

# Wake-up after power-down pulses of 4 to 30 ns, a longer sweep than the
# sign-off's; its rows' figures land in $(BUILD)/signoff/wake_pulses_sweep/spec
wake-pulses: netlists layout extracted
	signoff sim -j 4 --out $(BUILD)/signoff/wake_pulses_sweep signoff/wake_pulses.toml wake \
	  --at pulse_ns=4,10,20,30

clean:
	rm -rf $(BUILD)
