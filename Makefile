# Deskim: the track-and-hold from Magic layout through sign-off to post-layout figures.
#   make all    a fresh run: deletes the last run's outputs and verdicts, then the stages
#               (STAGES) layout, Magic and KLayout DRC, LVS, ring check, primitives,
#               extraction with the MiM counted once (gate mim), and the report: benches
#               on the schematic and the extracted netlist at every corner run, figure
#               table, summary, unmet list; prints the time of each stage, and last
#               `make gates`: every gate's verdict, exit 1 unless all are PASS
#   make test   make all, then every test (tests/all.tcl), closing "N passed, N failed";
#               exit 1 when make all or a test failed
# Outputs go to build/, gate verdicts to build/gates/<gate>.verdict. Needs $PDK_ROOT
# holding the kit $(PDK) (default sky130A) and magic, netgen, klayout, ngspice.
SHELL    := /bin/bash
.DELETE_ON_ERROR:
ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
# The kit, checked by name before anything runs: the rule table (tech/rules.tcl) is
# sky130A's, so PDK must be one of KITS, and $(PDK_ROOT)/$(PDK) must hold the files
# the flow reads (Magic rcfile, netgen setup, KLayout deck, combined model library).
# Otherwise make stops here with a message naming the kit, and writes nothing.
PDK      ?= sky130A
KITS     := sky130A
KIT      := $(PDK_ROOT)/$(PDK)
KIT_FILES := $(KIT)/libs.tech/magic/$(PDK).magicrc $(KIT)/libs.tech/netgen/$(PDK)_setup.tcl \
             $(KIT)/libs.tech/klayout/drc/$(PDK)_mr.drc $(KIT)/libs.tech/combined/sky130.lib.spice
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(filter $(PDK),$(KITS)),)
$(error kit '$(PDK)' is not a kit of this project (PDK must be one of: $(KITS)); nothing was run)
endif
KIT_MISSING := $(foreach f,$(KIT_FILES),$(if $(wildcard $(f)),,$(f)))
ifneq ($(strip $(KIT_MISSING)),)
$(error kit $(PDK) not found under PDK_ROOT=$(PDK_ROOT) (missing $(KIT_MISSING)); nothing was run)
endif
endif
export PDK_ROOT PDK
JOBS     ?= 2
B        := build
# gate verdicts of this run (checks/gate.tcl and checks/figures.tcl write them)
G        := $(B)/gates
GATES    := magic-drc klayout-drc lvs port-order ring primitives mim figures
# the stages of make all, in order (each runs whatever the one before it left)
STAGES   := layout drc lvs ring primitives extract benches mc seq cond noise judge
# The Monte Carlo of the pedestal (spec/mc.tcl): samples and seed. MC_SAMPLES may be
# given on the command line for a short form with the same seed (the figure table
# then says how many samples it judged); the main job runs spec/mc.tcl's count.
MC_SAMPLES ?= $(shell echo 'source spec/mc.tcl; puts [dict get $$mc samples]' | tclsh)
MC_SEED    := $(shell echo 'source spec/mc.tcl; puts [dict get $$mc seed]' | tclsh)
MAGIC    := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/$(PDK).magicrc

LAYOUT_SRC := tech/rules.tcl $(wildcard primitives/*.tcl) cells/tah_layout.tcl cells/tah_params.tcl flow/layout.tcl flow/kit.tcl
CORNERS    := $(shell tclsh flow/corners.tcl)

.PHONY: all layout drc drc-magic drc-klayout lvs ring extract figures benches mc seq cond noise judge report gates hand test clean

# Each step runs whatever the one before it said (a failed step is printed, then the
# next one runs); the verdict of the run is the closing `make gates`, from the verdict
# files that this run's gates wrote (deleted first, with every report of the last run).
all:
	rm -rf $(G) $(B)/layout $(B)/drc $(B)/lvs $(B)/ring $(B)/extract $(B)/figures $(B)/report $(B)/primitives
	mkdir -p $(G) $(B)
	@rm -f $(B)/stages.txt; for s in $(STAGES); do \
	    t=$$(date +%s); \
	    $(MAKE) --no-print-directory $$s || echo "make all: stage $$s failed (its gate says so below)"; \
	    echo "stage $$s $$(( $$(date +%s) - t )) s" >> $(B)/stages.txt; \
	done; echo "Time per stage (s, JOBS=$(JOBS)):"; cat $(B)/stages.txt
	@$(MAKE) --no-print-directory gates

# flow/layout.tcl deletes the old pair first and writes both files only on success.
layout: $(B)/layout/tah.gds
$(B)/layout/tah.gds: $(LAYOUT_SRC)
	rm -f $(B)/layout/tah.gds $(B)/layout/tah.mag
	mkdir -p $(B)/layout
	$(MAGIC) flow/layout.tcl > $(B)/layout/layout.log 2>&1 || { tail -20 $(B)/layout/layout.log; exit 1; }
	test -s $@ && test -s $(B)/layout/tah.mag

# Each gate deletes its report and verdict of the last run before it runs; its
# verdict comes from checks/gate.tcl reading the report this run wrote.
drc: drc-magic drc-klayout
drc-magic: $(B)/layout/tah.gds
	rm -f $(B)/drc/magic.rpt $(G)/magic-drc.verdict
	mkdir -p $(B)/drc $(G)
	$(MAGIC) flow/drc_magic.tcl > $(B)/drc/magic.log 2>&1 || tail -5 $(B)/drc/magic.log; \
	tclsh checks/gate.tcl -gates $(G) magic-drc $(B)/drc/magic.rpt
drc-klayout: $(B)/layout/tah.gds
	rm -f $(B)/drc/klayout.lyrdb $(G)/klayout-drc.verdict
	mkdir -p $(B)/drc $(G)
	DESKIM_GATES=$(CURDIR)/$(G) sh flow/drc_klayout.sh $(B)/layout/tah.gds $(B)/drc/klayout.lyrdb tah

lvs: $(B)/layout/tah.gds
	rm -f $(B)/lvs/tah_lvs.spice $(B)/lvs/tah.json $(B)/lvs/tah.out $(G)/lvs.verdict $(G)/port-order.verdict
	mkdir -p $(G)
	DESKIM_GATES=$(CURDIR)/$(G) sh flow/lvs.sh

# The ring check of the track-and-hold: every MOS device in a closed, contacted ring
# of its kind (checks/ringcheck.sh); the verdict from checks/ringread.tcl through gate.tcl.
ring: $(B)/layout/tah.gds
	rm -f $(B)/ring/tah.txt $(G)/ring.verdict
	mkdir -p $(B)/ring $(G)
	sh checks/ringcheck.sh $(B)/layout/tah.gds tah $(B)/ring/tah.txt > $(B)/ring/ringcheck.out 2>&1; \
	rc=$$?; cat $(B)/ring/ringcheck.out; \
	tclsh checks/gate.tcl -gates $(G) ring $(B)/ring/tah.txt $$([ $$rc -le 1 ] && echo $$rc || echo 2)

# Extraction, and the check that the MiM is counted once (checks/mimcheck.tcl, gate
# mim). flow/extract.tcl replaces tah_rc.spice only when its content changed, so
# that make does not rerun the extracted benches for an unchanged netlist; on an
# error it leaves no netlist behind.
extract:
	rm -f $(G)/mim.verdict $(B)/extract/mimcheck.txt
	mkdir -p $(G)
	-$(MAKE) --no-print-directory $(B)/extract/tah_rc.spice
	tclsh checks/mimcheck.tcl -gates $(G)
$(B)/extract/tah_rc.spice: $(B)/layout/tah.gds flow/extract.tcl flow/kit.tcl flow/mimbare.tcl flow/mimfix.tcl primitives/mimcap.tcl
	mkdir -p $(B)/extract
	$(MAGIC) flow/extract.tcl > $(B)/extract/extract.log 2>&1 || { tail -20 $(B)/extract/extract.log; exit 1; }
	test -s $@

# One figure file per netlist and corner (docs/conventions.md); benches/run.tcl
# deletes the old file first and writes a new one only from a clean ngspice run.
# The extracted benches (the longer runs) come first in the list, so that with -j they
# start first and the short schematic runs fill in beside them.
FIGS := $(foreach c,$(CORNERS),$(B)/figures/extracted/$(c).fig) $(foreach c,$(CORNERS),$(B)/figures/schematic/$(c).fig)
figures: $(FIGS)
$(B)/figures/schematic/%.fig: cells/tah.spice benches/run.tcl benches/benchlib.tcl benches/tah_bench.spice
	tclsh benches/run.tcl -netlist cells/tah.spice -name schematic -corner $*
$(B)/figures/extracted/%.fig: $(B)/extract/tah_rc.spice benches/run.tcl benches/benchlib.tcl benches/tah_bench.spice
	tclsh benches/run.tcl -netlist $(B)/extract/tah_rc.spice -name extracted -corner $*

# The figures gate, in four stages of make all (`make report` runs the four):
#   benches  every corner bench run afresh (the schematic ones also when extraction
#            failed); the last run's figure files and build/report are deleted first
#   mc       the Monte Carlo of the pedestal on the extracted netlist, at the corners of
#            spec/mc.tcl (`worst`: where this run's extracted pedestal is worst,
#            checks/mc_corners.tcl), all samples of a corner in one ngspice process
#   judge    the table against the specification (the Monte Carlo rows judged over
#            every sample and level, the sequence's over every hold), the summary and
#            the unmet list, from this run
report: benches mc seq cond noise judge
benches:
	rm -rf $(B)/figures $(B)/report
	rm -f $(G)/figures.verdict
	-$(MAKE) --no-print-directory -k -j$(JOBS) figures
mc:
	rm -rf $(B)/figures/mc
	@cs=$$(tclsh checks/mc_corners.tcl) || echo "mc: the worst-pedestal corner is not known: its Monte Carlo does not run (the figure gate says ERROR)"; \
	echo "mc: $(MC_SAMPLES) samples, seed $(MC_SEED), at" $$cs; \
	$(MAKE) --no-print-directory -k -j$(JOBS) $$(for c in $$cs; do printf '%s ' $(B)/figures/mc/extracted/$$c.mc; done) || true
$(B)/figures/mc/extracted/%.mc: $(B)/extract/tah_rc.spice benches/mc.tcl benches/benchlib.tcl benches/mc_bench.spice
	tclsh benches/mc.tcl -netlist $(B)/extract/tah_rc.spice -name extracted -corner $* \
	    -samples $(MC_SAMPLES) -seed $(MC_SEED)
#   seq      the clocked sampling sequence (spec/seq.tcl, benches/seq.tcl) on the extracted
#            netlist at tt and at the two pedestal extremes of this run's corner benches
#            (checks/seq_corners.tcl), one ngspice process each
seq:
	rm -rf $(B)/figures/seq
	@cs=$$(tclsh checks/seq_corners.tcl) || echo "seq: the pedestal extremes are not known: their sequences do not run (the figure gate says ERROR)"; \
	echo "seq: at" $$cs; \
	$(MAKE) --no-print-directory -k -j$(JOBS) $$(for c in $$cs; do printf '%s ' $(B)/figures/seq/extracted/$$c.seq; done) || true
$(B)/figures/seq/extracted/%.seq: $(B)/extract/tah_rc.spice benches/seq.tcl benches/benchlib.tcl checks/seqlib.tcl spec/seq.tcl
	tclsh benches/seq.tcl -netlist $(B)/extract/tah_rc.spice -name extracted -corner $*
#   cond     the conditions of use on the extracted netlist at every corner (benches/cond.tcl:
#            pedestal against source resistance and clock fall, feedthrough, supply
#            coupling, acquisition time, clk capacitance and energy, droop), one ngspice
#            process a corner; characterisation, printed by the figure table
cond:
	rm -rf $(B)/figures/cond
	-$(MAKE) --no-print-directory -k -j$(JOBS) $(CONDS)
CONDS := $(foreach c,$(CORNERS),$(B)/figures/cond/extracted/$(c).cond)
$(B)/figures/cond/extracted/%.cond: $(B)/extract/tah_rc.spice benches/cond.tcl benches/benchlib.tcl checks/condlib.tcl spec/cond.tcl
	tclsh benches/cond.tcl -netlist $(B)/extract/tah_rc.spice -name extracted -corner $*
#   noise    the sampled noise on the extracted netlist at every corner (benches/noise.tcl:
#            the kit's .noise as it is, a thermal twin, and trnoise sized from it)
noise:
	rm -rf $(B)/figures/noise
	-$(MAKE) --no-print-directory -k -j$(JOBS) $(NOISES)
NOISES := $(foreach c,$(CORNERS),$(B)/figures/noise/extracted/$(c).noise)
$(B)/figures/noise/extracted/%.noise: $(B)/extract/tah_rc.spice benches/noise.tcl benches/benchlib.tcl
	tclsh benches/noise.tcl -netlist $(B)/extract/tah_rc.spice -name extracted -corner $*
judge:
	rm -rf $(B)/report
	rm -f $(G)/figures.verdict
	mkdir -p $(G)
	-tclsh checks/figures.tcl -gates $(G) -mc-samples $(MC_SAMPLES)
	-tclsh checks/summary.tcl -run "make all, commit $$(git rev-parse --short HEAD 2>/dev/null || echo none), $$(date -u +%Y-%m-%d)"
	-tclsh checks/unmet.tcl
	tclsh checks/verdicts.tcl -dir $(G) figures

# The closing step: every gate's verdict of this run; exit 1 unless all are PASS
# (a missing verdict file is a gate that did not run).
gates:
	tclsh checks/verdicts.tcl -dir $(G) $(GATES)

# The hand relations beside the bench figures at tt: rewrites docs/hand-vs-sim.md.
hand: $(B)/figures/schematic/tt_3v3_27.fig
	tclsh hand/relations.tcl
	tclsh hand/report.tcl

# The tests run also when make all failed; the exit status is 1 when either failed.
test:
	@rc=0; $(MAKE) --no-print-directory -k all || { rc=1; echo "make test: make all failed (gates above); the tests run all the same"; }; \
	tclsh tests/all.tcl || rc=1; exit $$rc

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
	rm -f $(G)/primitives.verdict
	mkdir -p $(G)
	-tclsh flow/primitives.tcl
	@echo "Primitive sign-off table (build/primitives/signoff.txt):"; cat $(B)/primitives/signoff.txt 2>/dev/null || echo "  (no table)"
	tclsh checks/gate.tcl -gates $(G) primitives $(B)/primitives/signoff.txt

ringcheck:
	sh checks/ringcheck.sh $(GDS) $(TOP) $(REPORT)
