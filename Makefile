# HAMIC: the recording channel's jobs.
#   make sim    the channel's benches at tt (signoff sim, one bench a job), then the table of results
#   make test   pytest, the decode logic's Verilator bench, the whole sign-off run, then signoff/pending
#   make gmid   regenerate the gm/ID tables (gmid/tables, committed) and print the OTA's sizes
# Tools: ngspice, Verilator, signoff (the project's sign-off command) on PATH; python3 with numpy, pytest.

SIGNOFF ?= signoff
CONFIG  := signoff/hamic.toml
BENCHES := noise ac loop step power inl leak op modes electrode
BUILD   := build
SEQ_DIR := $(BUILD)/seq
JOBS    ?= 4

.PHONY: sim test pytest seq seq-test well pending gmid clean $(addprefix sim-,$(BENCHES))

sim:
	@$(MAKE) -s -j$(JOBS) $(addprefix sim-,$(BENCHES))
	@python3 -m measure.table $(addprefix $(BUILD)/sim/,$(addsuffix .txt,$(BENCHES)))

$(addprefix sim-,$(BENCHES)): sim-%:
	@mkdir -p $(BUILD)/sim
	@$(SIGNOFF) sim $(CONFIG) $* --corner tt > $(BUILD)/sim/$*.txt 2>&1 || { cat $(BUILD)/sim/$*.txt; exit 1; }

# The sign-off run's verdict decides; the pending list is printed whatever it is.
test: pytest seq-test well
	@$(SIGNOFF) run $(CONFIG); rc=$$?; $(MAKE) -s pending; exit $$rc

pytest:
	python3 -m pytest -q tests

# The decode logic's bench: builds with Verilator and prints 'seq_failures = N' (signoff judges N).
seq:
	@mkdir -p $(SEQ_DIR)
	@verilator --binary -Wall -Wno-DECLFILENAME --top-module hamic_seq_tb -Mdir $(SEQ_DIR)/obj \
		rtl/hamic_seq.sv tb/hamic_seq_tb.sv -o hamic_seq_tb > $(SEQ_DIR)/build.log 2>&1 \
		|| { cat $(SEQ_DIR)/build.log; exit 1; }
	@$(SEQ_DIR)/obj/hamic_seq_tb

# In make test the bench must also find no failure on its own.
seq-test:
	@mkdir -p $(BUILD)
	@$(MAKE) -s seq | tee $(BUILD)/seq.txt
	@grep -qx 'seq_failures = 0' $(BUILD)/seq.txt

# Stand-in for what the sign-off tool refuses (signoff/pending, hamic_pr:well_junction): the op bench at
# ff_hot with the pseudo-resistors' n-well junctions added (measure/well.py).
well:
	@python3 -m measure.well --out $(BUILD)/well

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

gmid:
	python3 gmid/sweep.py
	python3 gmid/size_ota.py

clean:
	rm -rf $(BUILD)
