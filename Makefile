# Deskim: the track-and-hold from Magic layout through sign-off to post-layout figures.
#   make all    layout, Magic and KLayout DRC, LVS, extraction, benches on the schematic
#               and the extracted netlist at every corner run, figure table, unmet list
#   make test   make all, then every test (tests/all.tcl), closing "N passed, N failed"
# Outputs go to build/. Needs $PDK_ROOT (sky130A) and magic, netgen, klayout, ngspice.
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS     ?= 2
B        := build
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_SRC := tech/rules.tcl $(wildcard primitives/*.tcl) cells/tah_layout.tcl cells/tah_params.tcl flow/layout.tcl
CORNERS    := $(shell tclsh flow/corners.tcl)

.PHONY: all layout drc lvs extract figures report test clean
all: report

layout: $(B)/layout/tah.gds
$(B)/layout/tah.gds: $(LAYOUT_SRC)
	mkdir -p $(B)/layout
	$(MAGIC) flow/layout.tcl > $(B)/layout/layout.log 2>&1 || { tail -20 $(B)/layout/layout.log; exit 1; }
	test -s $@

drc: $(B)/drc/magic.rpt $(B)/drc/klayout.lyrdb
	tclsh checks/gate.tcl magic-drc $(B)/drc/magic.rpt
	tclsh checks/gate.tcl klayout-drc $(B)/drc/klayout.lyrdb
$(B)/drc/magic.rpt: $(B)/layout/tah.gds flow/drc_magic.tcl
	mkdir -p $(B)/drc
	$(MAGIC) flow/drc_magic.tcl > $(B)/drc/magic.log 2>&1 || { tail -20 $(B)/drc/magic.log; exit 1; }
$(B)/drc/klayout.lyrdb: $(B)/layout/tah.gds flow/drc_klayout.sh
	mkdir -p $(B)/drc
	bash flow/drc_klayout.sh $(B)/layout/tah.gds $@

lvs: $(B)/lvs/tah.json
	tclsh checks/gate.tcl lvs $(B)/lvs/tah.json tah_pos
	tclsh checks/gate.tcl port-order $(B)/lvs/tah_lvs.spice cells/tah.spice tah
$(B)/lvs/tah.json: $(B)/layout/tah.gds cells/tah.spice flow/lvs.sh flow/extract_lvs.tcl
	bash flow/lvs.sh

extract: $(B)/extract/tah_rc.spice
$(B)/extract/tah_rc.spice: $(B)/layout/tah.gds flow/extract.tcl
	mkdir -p $(B)/extract
	$(MAGIC) flow/extract.tcl > $(B)/extract/extract.log 2>&1 || { tail -20 $(B)/extract/extract.log; exit 1; }
	test -s $@

# One figure file per netlist and corner (docs/conventions.md).
FIGS := $(foreach c,$(CORNERS),$(B)/figures/schematic/$(c).fig $(B)/figures/extracted/$(c).fig)
figures: $(FIGS)
$(B)/figures/schematic/%.fig: cells/tah.spice $(wildcard benches/*)
	tclsh benches/run.tcl -netlist cells/tah.spice -name schematic -corner $*
$(B)/figures/extracted/%.fig: $(B)/extract/tah_rc.spice $(wildcard benches/*)
	tclsh benches/run.tcl -netlist $(B)/extract/tah_rc.spice -name extracted -corner $*

report: drc lvs
	-$(MAKE) -k -j$(JOBS) figures
	-tclsh checks/figures.tcl
	tclsh checks/unmet.tcl

test:
	-$(MAKE) -k all
	tclsh tests/all.tcl

clean:
	rm -rf $(B)
