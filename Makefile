# Deskim: the track-and-hold from Magic layout through sign-off to post-layout figures.
#   make all    layout, Magic and KLayout DRC, LVS, extraction, benches on the schematic
#               and the extracted netlist at every corner run, figure table, unmet list
#   make test   make all, then every test (tests/all.tcl), closing "N passed, N failed"
# Outputs go to build/. Needs $PDK_ROOT (sky130A) and magic, netgen, klayout, ngspice.
SHELL    := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
export PDK_ROOT
JOBS     ?= 2
B        := build
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_SRC := tech/rules.tcl $(wildcard primitives/*.tcl) cells/tah_layout.tcl cells/tah_params.tcl flow/layout.tcl
CORNERS    := $(shell tclsh flow/corners.tcl)

.PHONY: all layout drc lvs extract figures report hand test clean
all: drc lvs report

layout: $(B)/layout/tah.gds
$(B)/layout/tah.gds: $(LAYOUT_SRC)
	mkdir -p $(B)/layout
	$(MAGIC) flow/layout.tcl > $(B)/layout/layout.log 2>&1 || { tail -20 $(B)/layout/layout.log; exit 1; }
	test -s $@

# Each gate runs every time it is asked for; its verdict comes from checks/gate.tcl.
drc: $(B)/layout/tah.gds
	mkdir -p $(B)/drc
	$(MAGIC) flow/drc_magic.tcl > $(B)/drc/magic.log 2>&1; tclsh checks/gate.tcl magic-drc $(B)/drc/magic.rpt
	sh flow/drc_klayout.sh $(B)/layout/tah.gds $(B)/drc/klayout.lyrdb

lvs: $(B)/layout/tah.gds
	sh flow/lvs.sh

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

# The figures, their table against the specification, the summary and the unmet list.
report: $(B)/extract/tah_rc.spice
	-$(MAKE) -k -j$(JOBS) figures
	-tclsh checks/figures.tcl
	tclsh checks/summary.tcl -run "make all, commit $$(git rev-parse --short HEAD 2>/dev/null || echo none), $$(date -u +%Y-%m-%d)"
	tclsh checks/unmet.tcl

# The hand relations beside the bench figures at tt: rewrites docs/hand-vs-sim.md.
hand: $(B)/figures/schematic/tt_3v3_27.fig
	tclsh hand/relations.tcl
	tclsh hand/report.tcl

test:
	-$(MAKE) -k all
	tclsh tests/all.tcl

clean:
	rm -rf $(B)

# ---- primitives ----
# make primitives   every point of the primitive sweep (spec/primitives.tcl) built by one
#                   Magic run, each signed off by Magic drc(full), the kit's KLayout deck
#                   (feol beol offgrid seal floating_met), netgen LVS with sizes and the
#                   ring check; the table build/primitives/signoff.txt, written whole;
#                   non-zero exit when any verdict is not PASS (flow/primitives.tcl)
# make ringcheck GDS=FILE TOP=CELL [REPORT=OUT]
#                   the ring check of any GDS (checks/ringcheck.sh; exit 0 PASS, 1 FAIL, 2 ERROR)
.PHONY: primitives ringcheck
primitives:
	tclsh flow/primitives.tcl

ringcheck:
	sh checks/ringcheck.sh $(GDS) $(TOP) $(REPORT)
