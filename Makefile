# HAMIC: the recording channel's jobs.
#   make sim    the channel's benches at tt (signoff sim, one bench a job), then the table of results
#   make test   pytest, the sequencer's Verilator bench, the whole sign-off run, each drawn leaf's run,
#               the curves of make plots from the whole run into build/plots, then signoff/pending
#   make gmid   regenerate the gm/ID tables (gmid/tables, committed) and print the OTA's sizes
#   make gds    the drawn leaves' layouts, build/gds/CELL.gds (layout/hamic_layout.py, gdstk)
#   make klvs   the kit's KLayout LVS deck on each drawn leaf; prints klvs_mismatches = N
#   make drawn  signoff run of each drawn leaf's own configuration (drc, lvs, pex, its row)
#   make plots-layout  docs/layout_CELL.png of each drawn leaf
#   make model  the Verilog-A channel model, build/model/hamic.osdi (OpenVAF)
#   make model-params  model/params_CORNER.txt from the netlists signed off (model/params.py)
#   make plots-seq  docs/seq_cosim.png, the sequencer driving the channel (the cosim bench at tt)
#   make cosim-lib  the sequencer's d_cosim library for bench/cosim.sp (build/cosim, Verilator)
#   make flow   the sequencer through OpenROAD-flow-scripts (flow/config.mk) into build/flow, the kit's
#               KLayout DRC and LVS decks on its GDS, then its slack, violations, area and mismatches
#   make plots  docs/ac_gain.png, noise_density.png, step.png, dac.png, modes.png (measure/plots.py) from
#               the run folders of RUN (default build/signoff/hamic/spec, the whole `signoff run`'s), into
#               PLOTS_OUT (default docs)
#   make datasheet  docs/datasheet.md (measure/datasheet.py) from RUN's values.csv and folders, the
#               schematic run SCHEM_RUN, build/gds and the PNGs in docs/. Neither target simulates.
#   make datasheet-schematic  the binding rows' benches on the schematics at the five corners (signoff
#               sim --schematic) into build/signoff/hamic.schematic, the datasheet's schematic column
#   make datasheet-runs  the benches that the plots and the datasheet read, at the five corners without
#               mismatch samples, into build/signoff/hamic.datasheet: RUN while no whole run exists
#               (make plots datasheet RUN=build/signoff/hamic.datasheet/spec); DS_FLAGS=--schematic
#               runs it on the schematics
# Tools: ngspice, Verilator, OpenVAF, signoff (the project's sign-off command) on PATH; python3 with
# numpy, pytest, gdstk, matplotlib; PYTHON_EXE, the kit's KLayout Python (it runs the kit's PCells
# and LVS).

SIGNOFF ?= signoff
CONFIG  := signoff/hamic.toml
BENCHES := noise ac loop step power power_split inl leak op modes electrode model cosim
BUILD   := build
SEQ_DIR := $(BUILD)/seq
JOBS    ?= 4
DRAWN   := hamic_caps hamic_tg_lk hamic_tg hamic_ota hamic_pr
# the kit's KLayout Python (the machine's, as the signoff notes name it); the layout script reads it too
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
GDS_DIR := $(BUILD)/gds
# the input switches (layout/switches.py)
DRAWN   += hamic_tgs hamic_tgt hamic_tgt_lk hamic_tgk

.PHONY: sim test pytest seq seq-test well pending gmid clean gds klvs drawn plots-layout \
	kit-python model model-params flow cosim-lib plots-seq plots datasheet datasheet-schematic \
	datasheet-runs \
	$(addprefix sim-,$(BENCHES)) $(addprefix drawn-,$(DRAWN))

sim: gds model cosim-lib
	@$(MAKE) -s -j$(JOBS) $(addprefix sim-,$(BENCHES))
	@python3 -m measure.table $(addprefix $(BUILD)/sim/,$(addsuffix .txt,$(BENCHES)))

$(addprefix sim-,$(BENCHES)): sim-%:
	@mkdir -p $(BUILD)/sim
	@$(SIGNOFF) sim $(CONFIG) $* --corner tt > $(BUILD)/sim/$*.txt 2>&1 || { cat $(BUILD)/sim/$*.txt; exit 1; }

# The sign-off runs' verdicts decide (the channel's, then each drawn leaf's); the pending list is
# printed whatever they are.
test: pytest seq-test well gds model cosim-lib
	@$(SIGNOFF) run $(CONFIG); rc=$$?; $(MAKE) -s drawn || rc=1; \
	$(MAKE) -s plots PLOTS_OUT=$(BUILD)/plots || rc=1; $(MAKE) -s pending; exit $$rc

pytest:
	python3 -m pytest -q tests

# The sequencer's cycle bench: builds with Verilator and prints 'seq_failures = N' (signoff judges N).
seq:
	@mkdir -p $(SEQ_DIR)
	@verilator --binary -Wall -Wno-DECLFILENAME --top-module hamic_seq_tb -Mdir $(SEQ_DIR)/obj \
		rtl/hamic_seq.sv tb/hamic_seq_tb.sv -o hamic_seq_tb > $(SEQ_DIR)/build.log 2>&1 \
		|| { cat $(SEQ_DIR)/build.log; exit 1; }
	@$(SEQ_DIR)/obj/hamic_seq_tb +verilator+quiet

# In make test the bench must also find no failure on its own.
seq-test:
	@mkdir -p $(BUILD)
	@$(MAKE) -s seq | tee $(BUILD)/seq.txt
	@grep -qx 'seq_failures = 0' $(BUILD)/seq.txt

# The sequencer's flow: ORFS at $FLOW_HOME on flow/config.mk, from scratch each time (about 2 minutes on
# 2 cores), with its minimal DRC deck (for the density rules) and its CDL; then the kit's DRC deck (main
# and extra rules, density left out: a block is filled at the chip's level) on 6_final.gds (about 2
# minutes) and the kit's LVS deck (flow/lvs.py: ORFS's `make lvs` runs none on ihp-sg13g2). Logs in
# build/flow; only the figures are printed.
FLOW_WORK := $(BUILD)/flow
FLOW_RES  := $(FLOW_WORK)/results/ihp-sg13g2/hamic_seq/base
FLOW_CDL  := $(FLOW_WORK)/objects/ihp-sg13g2/hamic_seq/base/6_final_concat.cdl
KIT_DRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
flow: kit-python
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME (OpenROAD-flow-scripts' flow folder) is not set" >&2; exit 1; }
	@rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	@env -u MAKEFLAGS -u MAKELEVEL -u PYTHON_EXE $(MAKE) -C $(FLOW_HOME) \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=2 \
		finish drc $(CURDIR)/$(FLOW_CDL) > $(FLOW_WORK)/flow.log 2>&1 \
		|| { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	@$(PYTHON_EXE) $(KIT_DRC) --path=$(CURDIR)/$(FLOW_RES)/6_final.gds --run_dir=$(CURDIR)/$(FLOW_WORK)/kit_drc \
		--no_density --mp=2 --density_thr=1 > $(FLOW_WORK)/kit_drc.log 2>&1 || { tail -20 $(FLOW_WORK)/kit_drc.log; exit 1; }
	@python3 -m measure.flow --work $(FLOW_WORK) --kit-db $(FLOW_WORK)/kit_drc/6_final_hamic_seq_full.lyrdb
	@$(PYTHON_EXE) flow/lvs.py --work $(FLOW_WORK)

# The sequencer as ngspice's d_cosim loads it (bench/cosim.sp): ngspice's vlnggen runs Verilator on the
# wrapper bench/hamic_seq_cosim.v and rtl/hamic_seq.sv into build/cosim/hamic_seq_cosim.so. vlnggen exits
# 0 whatever happens, so the library's presence is the test.
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/hamic_seq_cosim.so
cosim-lib: $(COSIM_LIB)

$(COSIM_LIB): bench/hamic_seq_cosim.v rtl/hamic_seq.sv
	@rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	@cd $(COSIM_DIR) && ngspice vlnggen -- --top-module hamic_seq_cosim $(CURDIR)/bench/hamic_seq_cosim.v \
		$(CURDIR)/rtl/hamic_seq.sv > vlnggen.log 2>&1; test -f hamic_seq_cosim.so \
		|| { cat vlnggen.log; echo "no $(COSIM_LIB): vlnggen failed" >&2; exit 1; }

# Stand-in for what the sign-off tool refuses (signoff/pending, pr_well_junction): the op bench at
# ff_hot with the pseudo-resistors' n-well junctions added (measure/well.py).
well:
	@python3 -m measure.well --out $(BUILD)/well

# The drawn leaves: the kit's PCells are made under the kit's KLayout Python, placed and wired by gdstk.
gds: kit-python
	@python3 layout/hamic_layout.py --out $(GDS_DIR) $(DRAWN)

# The kit's KLayout LVS deck against spice/CELL.spice (layout/klvs.py); signoff's klvs bench judges N.
klvs: gds
	@$(PYTHON_EXE) layout/klvs.py --gds $(GDS_DIR) --out $(BUILD)/klvs $(DRAWN)

# one job a leaf (JOBS at a time: each run's drc, lvs and pex are single-threaded); every leaf is run
# and its verdict printed, and one failure fails the target
drawn: gds
	@$(MAKE) -s -k -j$(DRAWN_JOBS) $(addprefix drawn-,$(DRAWN))

DRAWN_JOBS ?= 8
$(addprefix drawn-,$(DRAWN)): drawn-%:
	@$(SIGNOFF) run signoff/$*.toml > $(BUILD)/drawn_$*.txt 2>&1; rc=$$?; cat $(BUILD)/drawn_$*.txt; exit $$rc

# docs/seq_cosim.png: the sequencer driving the channel (measure/plot_cosim.py on the cosim bench's run)
plots-seq: cosim-lib
	@$(SIGNOFF) sim $(CONFIG) cosim --corner tt > $(BUILD)/cosim/sim.txt 2>&1 || { cat $(BUILD)/cosim/sim.txt; exit 1; }
	@python3 -m measure.plot_cosim $(BUILD)/signoff/hamic.sim.cosim/spec/cosim/tt/cosim.dat docs/seq_cosim.png

plots-layout: gds
	@for c in $(DRAWN); do python3 layout/plot.py $(GDS_DIR)/$$c.gds docs/layout_$$c.png || exit 1; done

kit-python:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (the kit's KLayout Python) is not set" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "$(PYTHON_EXE) has no klayout module" >&2; exit 1; }

# The channel's Verilog-A model; the model bench (measure/model_bench.py) loads it with pre_osdi.
model: $(BUILD)/model/hamic.osdi

$(BUILD)/model/hamic.osdi: model/hamic.va
	@mkdir -p $(BUILD)/model
	@openvaf $< -o $@ > $(BUILD)/model/openvaf.log 2>&1 || { cat $(BUILD)/model/openvaf.log; exit 1; }

# The model's parameter tables (committed): from the channel's operating point and devices held at it,
# on the netlists the sign-off simulates (the drawn leaves' extractions).
model-params: gds
	@for c in $(DRAWN); do $(SIGNOFF) extract signoff/$$c.toml $$c > /dev/null || exit 1; done
	@python3 model/params.py

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

gmid:
	python3 gmid/sweep.py
	python3 gmid/size_ota.py

clean:
	rm -rf $(BUILD)

# ---- the datasheet ----
# A run's name (measure/runs.py): a whole run's report.json checked against HEAD, or the provenance.txt
# that the two targets below write beside their spec folder: the command, and the commit the tree stood
# at when the run started (with a note when tracked files outside docs/ differed from it).
RUN       ?= $(BUILD)/signoff/hamic/spec
SCHEM_RUN ?= $(BUILD)/signoff/hamic.schematic/spec
DS_BENCHES := noise ac loop step power power_split inl leak modes electrode
SCHEM_CMD := $(SIGNOFF) sim $(CONFIG) noise ac loop step power --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic \
	--samples 0 -j 2 --out $(BUILD)/signoff/hamic.schematic
DS_FLAGS  ?=
DS_CMD    := $(SIGNOFF) sim $(CONFIG) $(DS_BENCHES) --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 $(DS_FLAGS) \
	-j 2 --out $(BUILD)/signoff/hamic.datasheet
# $(call run-named,COMMAND,FOLDER): run COMMAND, then write FOLDER/provenance.txt. A missed row does not
# fail the target (the datasheet states each row's status, and --corner runs the rows held at tt alone,
# el_i_*_tt and power, at every corner too); a run that leaves no values.csv does.
DIRTY := git diff --quiet HEAD -- . ':!docs' || echo ' with uncommitted changes'
define run-named
	@commit=$$(git rev-parse --short HEAD)$$($(DIRTY)); \
	$(1); test -f $(2)/spec/values.csv || { echo "$(2): the run left no values.csv" >&2; exit 1; }; \
	printf 'command = %s\ncommit = %s\n' "$(strip $(subst -j 2 ,,$(1)))" "$$commit" > $(2)/provenance.txt
endef

datasheet-schematic: gds
	$(call run-named,$(SCHEM_CMD),$(BUILD)/signoff/hamic.schematic)

datasheet-runs: gds
	$(call run-named,$(DS_CMD),$(BUILD)/signoff/hamic.datasheet)

PLOTS_OUT ?= docs
plots:
	@python3 -m measure.plots --run $(RUN) --out $(PLOTS_OUT)

datasheet:
	@python3 -m measure.datasheet --run $(RUN) --schematic-run $(SCHEM_RUN)
