# Akerail build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
KLAYOUT ?= klayout
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: sim model gds netlist rules rules-record test pytest signoff pending crossings frame bank plots small-signal clean

# Run the gray-level sequence at the typical corner
# The leaves are simulated from their extracted layout, so the blocks are drawn first.
sim: gds
	signoff sim signoff/akerail.toml function --corner tt

# Compile the behavioural model
model: build/model/akerail.osdi

build/model/akerail.osdi: model/akerail.va
	@mkdir -p build/model
	openvaf model/akerail.va -o $@

# Draw every leaf and the buffer, then picture the buffer
# The kit's PCell library writes preprocessed modules into the temporary folder and deletes
# them after loading, so two copies of the project drawing at once need folders of their own.
DRAW := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r

gds:
	@mkdir -p build/tmp
	$(DRAW) layout/draw.py
	$(DRAW) layout/picture.py

# Netlist the symbol's testbench for signoff
# xschem exits 0 when it can't find a symbol, so the netlist is checked for the buffer.
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

netlist: build/xschem/akerail_tb.spice

build/xschem/akerail_tb.spice: xschem/akerail_tb.sch xschem/akerail.sym
	@mkdir -p build/xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x -o build/xschem --rcfile $(XSCHEM_RC) \
		xschem/akerail_tb.sch </dev/null
	@grep -q '^xdut ' $@ && ! grep -q 'IS MISSING' $@ || { echo "error: $@ lacks the buffer" >&2; rm -f $@; exit 1; }

# Measure LU.b and the wide-metal spacing rules on the drawn buffer
RULES := $(PYTHON) layout/rules.py build/gds/akerail.gds

rules:
	@mkdir -p build
	@{ echo "make rules at revision $$(git describe --always --dirty 2>/dev/null || echo unknown)"; \
	   echo "$$ $(RULES)"; } > build/rules.log
	@$(RULES) >> build/rules.log 2>&1 || { cat build/rules.log; exit 1; }
	@cat build/rules.log

# Keep the rules log under doc/
# The rules run takes the revision before the copy, because the copy makes the tree dirty.
rules-record: rules
	cp build/rules.log doc/rules.log

# Build the model and the layout, run the measurement tests, every sign-off configuration, then list what is open
test: model gds netlist rules pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

# Run the configurations side by side, each into its own log
# The faults and the model bench leave cores idle near the end of the blocks run, which
# the whole-buffer run fills.
signoff:
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config > build/signoff-$$name.log"; \
		signoff run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat build/signoff-$$name.log; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*$$' signoff/pending

# Run each block's shortest bench at the crossings of the ranges (outside CI)
CROSSINGS := signoff sim records/crossings.toml static_error handover slew stability wake \
	--corner ss_cold_high,ff_hot_low,ss_bcs_hot_low,ff_wcs_cold_high --samples 0 -j 2 --out build/crossings
CROSSINGS_MISMATCH := signoff sim records/crossings.toml handover --corner ss_cold --samples 20 \
	-j 2 --out build/crossings_mismatch

crossings: gds
	@{ echo "make crossings at revision $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"; \
	   echo "$$ $(CROSSINGS)"; $(CROSSINGS); echo "exit status $$?"; \
	   echo "$$ $(CROSSINGS_MISMATCH)"; $(CROSSINGS_MISMATCH); echo "exit status $$?"; \
	} 2>&1 | tee build/crossings.log
	cp build/crossings.log doc/crossings.log

# Run one panel frame on ten models, with parameters from the extracted leaves at three corners (outside CI)
FRAME_CARDS := signoff sim signoff/akerail.toml model --corner tt,ss_hot,ff_hot -j 3 --out build/frame/cards
FRAME := $(PYTHON) model/frame.py --cards build/frame/cards/spec/model --corners tt,ss_hot,ff_hot \
	--out build/frame/runs --plot doc/frame.png

frame: model gds
	@mkdir -p build/frame
	@{ echo "make frame at revision $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"; \
	   echo "$$ $(FRAME_CARDS)"; $(FRAME_CARDS); echo "exit status $$?"; \
	   echo "$$ $(FRAME)"; $(FRAME); echo "exit status $$?"; \
	} 2>&1 | tee build/frame.log
	cp build/frame.log doc/frame.log

# Run two frames of opposite polarity on ten models with the offsets of ten mismatch samples (outside CI)
# The nominal offset run gives the offsets that the model has of its own, which come off each sample's.
BANK_CARDS := signoff sim signoff/akerail.toml model --corner tt,ss_hot,ff_hot -j 1 --out build/bank/cards
BANK_OFFSETS := signoff sim signoff/akerail.toml offset --corner tt --samples 10 --at temp=125 -j 2 \
	--out build/bank/offset
BANK_NOMINAL := signoff sim signoff/akerail.toml offset --corner tt --samples 0 --at temp=125 --out build/bank/nominal
BANK := $(PYTHON) model/bank.py --cards build/bank/cards/spec/model --corners tt,ss_hot,ff_hot \
	--nominal build/bank/nominal/spec/offset --samples build/bank/offset/spec/offset \
	--out build/bank/runs --plot doc/bank.png --record doc/bank.rst

# The revision is read before the run, because the records written make the tree dirty.
bank: model gds
	@mkdir -p build/bank
	@revision=$$(git describe --always --dirty); \
	{ echo "make bank at revision $$revision, $$(date -u +%Y-%m-%d)"; \
	   echo "$$ $(BANK_CARDS)"; $(BANK_CARDS); echo "exit status $$?"; \
	   echo "$$ $(BANK_OFFSETS)"; $(BANK_OFFSETS); echo "exit status $$?"; \
	   echo "$$ $(BANK_NOMINAL)"; $(BANK_NOMINAL); echo "exit status $$?"; \
	   echo "$$ $(BANK) --revision $$revision"; $(BANK) --revision $$revision; echo "exit status $$?"; \
	} 2>&1 | tee build/bank.log
	cp build/bank.log doc/bank.log

# Simulate the datasheet curves on the extracted buffer and draw them into doc/plots
plots: gds
	$(PYTHON) measure/plots.py

# Run the small-signal bench on both views at every corner, then tabulate it in doc/small_signal.rst (outside CI)
# The two views run side by side with one ngspice run each, and the revision is read before
# the runs, because the records written make the tree dirty.
SMALL_SIGNAL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
SMALL_SIGNAL_BLOCKS := signoff sim signoff/akerail.toml small_signal --corner $(SMALL_SIGNAL_CORNERS) -j 1 \
	--out build/small_signal/blocks
SMALL_SIGNAL_TOP := signoff sim signoff/akerail_top.toml small_signal --corner $(SMALL_SIGNAL_CORNERS) -j 1 \
	--out build/small_signal/top
SMALL_SIGNAL_TABLE := $(PYTHON) measure/small_signal_table.py --blocks build/small_signal/blocks \
	--top build/small_signal/top --table doc/small_signal.rst --plot doc/small_signal.png

small-signal: gds
	@mkdir -p build/small_signal
	@revision=$$(git describe --always --dirty); \
	echo "make small-signal at revision $$revision"; \
	echo "$$ $(SMALL_SIGNAL_BLOCKS) > build/small_signal/blocks.log"; \
	$(SMALL_SIGNAL_BLOCKS) > build/small_signal/blocks.log 2>&1 & blocks=$$!; \
	echo "$$ $(SMALL_SIGNAL_TOP) > build/small_signal/top.log"; \
	$(SMALL_SIGNAL_TOP) > build/small_signal/top.log 2>&1 & top=$$!; \
	wait $$blocks; echo "blocks: exit status $$?"; wait $$top; echo "top: exit status $$?"; \
	cat build/small_signal/blocks.log build/small_signal/top.log; \
	echo "$$ $(SMALL_SIGNAL_TABLE) --revision $$revision"; \
	$(SMALL_SIGNAL_TABLE) --revision $$revision

clean:
	rm -rf build
