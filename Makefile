PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl seqtest system test check signoff clean

all: netlist rtl

# LEAF NETLISTS
# xschem wants a writable ~/.xschem, so it gets a home of its own under build/; parallel runs
# keep their undo buffer in memory.
netlist: $(NETLISTS) build/cells/lna_rf.spice

build/cells/%.spice: cells/%.sch xschemrc
	@mkdir -p build/cells build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ has no .subckt $*" >&2; exit 1; }

# The drawn block's schematic: the hand-written lna_rf level over its two leaves.
build/cells/lna_rf.spice: spice/lna_rf.sp build/cells/lna_core.spice build/cells/lna_follower.spice
	{ echo '* lna_rf schematic, written by make netlist from spice/lna_rf.sp and its leaves'; cat $^; } > $@

# LAYOUT OF lna_rf (batch Magic, then EXTBlock over the rppd that Magic leaves out)
# Every run redraws the cell; a Magic error, a message on its error stream, or an empty GDS fails.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout extract layout_plot

layout:
	@mkdir -p build/layout
	rm -f build/layout/lna_rf.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_rf.tcl </dev/null \
	  >build/layout/magic.log 2>build/layout/magic.err \
	  || { cat build/layout/magic.err >&2; rm -f build/layout/lna_rf.gds; exit 1; }
	@if [ -s build/layout/magic.err ]; then cat build/layout/magic.err >&2; \
	  rm -f build/layout/lna_rf.gds; echo "Magic reported errors" >&2; exit 1; fi
	@test -s build/layout/lna_rf.gds || { echo "Magic wrote no build/layout/lna_rf.gds" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/lna_rf.gds lna_rf

# EXTRACTION: Magic's netlist (one device per finger, -D folded= leaves the project's out), its
# fingers folded back with each device's gate resistance from the drawn poly of the GDS, then
# signoff's match of the folded netlist against the schematic
# crossings, rfbound and model_params each run it first: start them one at a time, because
# signoff refuses a second extraction in its folder while one is running.
extract: build/cells/lna_rf.spice
	signoff extract signoff/lna_rf.toml lna_rf -D folded= --to build/extracted/magic
	$(PYTHON) layout/fold_fingers.py build/extracted/magic/lna_rf.spice build/extracted/lna_rf_folded.spice \
	  --gds build/layout/lna_rf.gds --cell lna_rf
	signoff extract signoff/lna_rf.toml lna_rf

# LAYOUT PLOT (committed)
layout_plot:
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/lna_rf.gds doc/lna_rf_layout.png

# MAIN JOB: whole circuit at typical
system: all layout extract
	signoff sim signoff/mekra.toml system --corner tt --samples 0

# TESTS (what CI runs)
test: all seqtest
	$(PYTHON) -m pytest -q tests

signoff: all layout extract
	signoff run signoff/lna_rf.toml
	signoff run signoff/mekra.toml

# CI: own tests, the open items, then the drawn block's verdict and the whole circuit's, last
check: test layout extract
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run signoff/lna_rf.toml
	signoff run signoff/mekra.toml

clean:
	rm -rf build

# CROSSINGS OF THE SPECIFICATION'S RANGES (outside CI)
# The short benches at the locked corners and every crossing, the system bench at the crossings
# where the detector reads least and most, then doc/crossings.md from their logs. A failed run is
# written down and fails the target once the document is written.
.PHONY: crossings
CROSSINGS_SHORT := tt,ss_hot,ss_cold,ff_cold,ff_hot_low,ss_cold_high,ss_hot_high,ff_hot_high,ff_cold_low,sf_cold_low,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_high,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_wcs
CROSSINGS_SYSTEM := ss_hot_bcs,ss_cold_high,ff_hot_wcs
CROSSINGS_SHORT_RUN := signoff sim crossings/mekra.toml ac noise sparam startup biasloop --corner $(CROSSINGS_SHORT) --samples 0 -j 3 --out build/crossings/short
CROSSINGS_SYSTEM_RUN := signoff sim crossings/mekra.toml system --corner $(CROSSINGS_SYSTEM) --samples 0 -j 3 --out build/crossings/system
CROSSINGS_DATE := $(shell date -u '+%Y-%m-%d')

crossings: all layout extract
	signoff validate crossings/mekra.toml
	-$(CROSSINGS_SHORT_RUN)
	@mkdir -p build/crossings/short
	@printf '%s\n%s\n' '$(CROSSINGS_SHORT_RUN)' '$(CROSSINGS_DATE)' > build/crossings/short/command.txt
	-$(CROSSINGS_SYSTEM_RUN)
	@mkdir -p build/crossings/system
	@printf '%s\n%s\n' '$(CROSSINGS_SYSTEM_RUN)' '$(CROSSINGS_DATE)' > build/crossings/system/command.txt
	$(PYTHON) crossings/report.py crossings/mekra.toml build/crossings/short build/crossings/system \
	  $(CROSSINGS_SHORT) $(CROSSINGS_SYSTEM) doc/crossings.md

# READ-CHAIN HEADROOM AND THE TESTER'S WINDOWS (outside CI)
# lna_det alone from an ideal idet at the locked corners and every crossing: the self-test's steps,
# the level where the output step compresses by 0.1 dB (readchain/chain.sp), and the tester
# procedure's baseline floor and read-headroom level against the chain's own error in the estimate
# (readchain/window.py). signoff prints each corner's figures and the rows; a corner with no figure
# fails its row and the target.
.PHONY: readchain
READCHAIN_RUN := signoff sim readchain/mekra.toml chain --corner $(CROSSINGS_SHORT) --samples 0 -j 3 --out build/readchain

readchain: all
	signoff validate readchain/mekra.toml
	@mkdir -p build
	$(READCHAIN_RUN) > build/readchain.txt; status=$$?; cat build/readchain.txt; test $$status -eq 0
	@for row in readchain_chain_headroom readchain_floor_margin readchain_top_margin; do \
	  grep -q "^row $$row, met on" build/readchain.txt || \
	  { echo "readchain: $$row is not met at every corner, or a corner gave no figure" >&2; exit 1; }; done

# RF MODEL BOUND (outside CI)
# The ac, noise and sparam benches at the five CI corners on the signed-off extraction, then on
# the same folded instances with rfmode=1 on every MOS (the kit's RF model, which carries its own
# gate resistance, so no drawn gate resistor), then doc/rf_bound.md from their logs. A run that
# gives no figure is written down and fails the target once the document is written.
.PHONY: rfbound
RFBOUND_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot_low
RFBOUND_NETLIST := build/rfbound/lna_rf_rfmode.spice
RFBOUND_SIGNED_RUN := signoff sim rfbound/mekra.toml ac noise sparam --corner $(RFBOUND_CORNERS) --samples 0 -j 2 --out build/rfbound/signed
RFBOUND_BOUND_RUN := signoff sim rfbound/mekra.toml ac noise sparam --corner $(RFBOUND_CORNERS) --samples 0 -j 2 -D lna_rf_extracted=$(RFBOUND_NETLIST) --out build/rfbound/bound
RFBOUND_DATE := $(shell date -u '+%Y-%m-%d')
RFBOUND_COMMIT := $(shell git describe --always --dirty)

rfbound: all layout extract
	signoff validate rfbound/mekra.toml
	@mkdir -p build/rfbound
	$(PYTHON) layout/fold_fingers.py build/extracted/magic/lna_rf.spice $(RFBOUND_NETLIST) --rfmode
	rm -rf build/rfbound/signed build/rfbound/bound
	-$(RFBOUND_SIGNED_RUN)
	@mkdir -p build/rfbound/signed
	@printf '%s\n%s\n%s\n' '$(RFBOUND_SIGNED_RUN)' '$(RFBOUND_DATE)' '$(RFBOUND_COMMIT)' > build/rfbound/signed/command.txt
	-$(RFBOUND_BOUND_RUN)
	@mkdir -p build/rfbound/bound
	@printf '%s\n%s\n%s\n' '$(RFBOUND_BOUND_RUN)' '$(RFBOUND_DATE)' '$(RFBOUND_COMMIT)' > build/rfbound/bound/command.txt
	$(PYTHON) rfbound/report.py build/rfbound/signed build/rfbound/bound $(RFBOUND_CORNERS) \
	  build/extracted/lna_rf_folded.spice doc/rf_bound.md

# STATISTICS RUN (outside CI)
# Mismatch draws at tt with a seed that CI does not use: the short benches, then the system bench,
# each with the rows of montecarlo/mekra.toml, then the document from both run folders. A draw
# that gives no figure is listed in the document with its reason; a bench that cannot run at all,
# or a named figure that no draw prints, fails the target once the document is written.
# A shorter trial: make montecarlo MONTECARLO_SHORT_DRAWS=5 MONTECARLO_SYSTEM_DRAWS=2
.PHONY: montecarlo montecarlo_report
MONTECARLO_SHORT_DRAWS = 50
MONTECARLO_SYSTEM_DRAWS = 40
MONTECARLO_SEED = 2027
MONTECARLO_JOBS = 2
MONTECARLO_DOC = doc/montecarlo.md
MONTECARLO_SHORT_RUN = signoff sim montecarlo/mekra.toml ac noise sparam startup --corner tt --samples $(MONTECARLO_SHORT_DRAWS) --seed $(MONTECARLO_SEED) -j $(MONTECARLO_JOBS) --out build/montecarlo/short
MONTECARLO_SYSTEM_RUN = signoff sim montecarlo/mekra.toml system --corner tt --samples $(MONTECARLO_SYSTEM_DRAWS) --seed $(MONTECARLO_SEED) -j $(MONTECARLO_JOBS) --out build/montecarlo/system
MONTECARLO_DATE := $(shell date -u '+%Y-%m-%d')
MONTECARLO_COMMIT := $(shell git describe --always --dirty)

# Each run folder gets command.txt: the command, its date, the commit, its exit status and seconds.
define montecarlo_part
	rm -rf build/montecarlo/$(1)
	@start=$$(date +%s); $(2); status=$$?; \
	  mkdir -p build/montecarlo/$(1); \
	  printf '%s\n%s\n%s\n%s\n%s\n' '$(2)' '$(MONTECARLO_DATE)' '$(MONTECARLO_COMMIT)' "$$status" "$$(( $$(date +%s) - start ))" \
	  > build/montecarlo/$(1)/command.txt
endef

montecarlo: all layout extract
	signoff validate montecarlo/mekra.toml
	$(call montecarlo_part,short,$(MONTECARLO_SHORT_RUN))
	$(call montecarlo_part,system,$(MONTECARLO_SYSTEM_RUN))
	$(MAKE) --no-print-directory montecarlo_report

montecarlo_report:
	$(PYTHON) montecarlo/report.py montecarlo/mekra.toml build/montecarlo/short build/montecarlo/system \
	  $(MONTECARLO_SEED) $(MONTECARLO_DOC)

# MODEL
# model/params_tt.txt is written from the model bench's own fit at tt (signoff sim, extracted
# lna_rf) and committed for the sequencer bench; its header names this target and the run.
.PHONY: model_params linearity ceiling
MODEL_OUT := build/model
MODEL_RUN := signoff sim signoff/mekra.toml model --corner tt --samples 0 -j 1 --out $(MODEL_OUT)/tt

model_params: all layout extract
	$(MODEL_RUN)
	@test -s $(MODEL_OUT)/tt/spec/model/tt/params.txt || { echo "the model bench wrote no parameters" >&2; exit 1; }
	{ echo '# Generated by make model_params: do not edit.'; \
	  echo '# Run: $(MODEL_RUN), $(shell date -u +%Y-%m-%d)'; \
	  cat $(MODEL_OUT)/tt/spec/model/tt/params.txt; } > model/params_tt.txt
	$(PYTHON) -c 'import sys; sys.path.insert(0, "model"); import fit; fit.read_params("model/params_tt.txt")'

# DATASHEET
# The results table in doc/datasheet.md and the plots in doc/plots/ from a signoff run's folder.
# RUN_NAME is how the datasheet names that run. CURVES is a run folder with the benches' curve
# files, when RUN has none (a run of an older commit).
.PHONY: datasheet
RUN ?= build/signoff/mekra
RUN_NAME ?= the signoff run in $(RUN)
CURVES ?= $(RUN)
CURVES_NAME ?= $(RUN_NAME)

datasheet:
	$(PYTHON) doc/plots/datasheet.py --run '$(RUN)' --run-name '$(RUN_NAME)' \
	  --curves '$(CURVES)' --curves-name '$(CURVES_NAME)'

# LINEARITY RECORD (outside CI)
# The model's gain and IM3 over input power against lna_rf's single-tone sweep, at LINEARITY_CORNER;
# the tables land in build/linearity/spec/linearity/CORNER/ (linearity.csv, im3.csv).
LINEARITY_CORNER ?= tt

linearity: all layout extract
	signoff sim model/records.toml linearity --corner $(LINEARITY_CORNER) --samples 0 -j 1 --out build/linearity

# CEILING RECORD (outside CI)
# The self-test's steps at -30 dBm and at -10 dBm, whole circuit against the model, at the
# corners of CEILING_CORNERS; figures in build/ceiling/spec/values.csv.
CEILING_CORNERS ?= tt,ff_hot_low

ceiling: all layout extract
	signoff sim model/records.toml ceiling --corner $(CEILING_CORNERS) --samples 0 -j 2 --out build/ceiling

# LOGIC: the self-test sequencer, its benches and its OpenROAD flow
.PHONY: seqbench flow

# SEQUENCER FOR D_COSIM (benches/system.sp)
rtl: build/rtl/mekra_seq.vvp

build/rtl/mekra_seq.vvp: rtl/mekra_seq.sv tb/mekra_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s mekra_seq_cosim -o $@ rtl/mekra_seq.sv tb/mekra_seq_cosim.sv

# SEQUENCER BENCH AROUND THE MODEL, AND THE RESET TEST (seqbench, in build/seqbench)
seqbench:
	$(PYTHON) tb/seqbench.py

seqtest: seqbench

# FLOW: the kit's stock OpenROAD flow in build/flow, then its slack and violations (seqflow)
flow:
	sh flow/run.sh
	$(PYTHON) flow/seqflow.py build/flow
