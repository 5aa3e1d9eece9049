.PHONY: all rtl seq-netlist lint test check blocks mismatch crossed burst gaussian accuracy layout layout-png datasheet clean

all: rtl seq-netlist

rtl: build/rtl/amrix_seq.vvp

build/rtl/amrix_seq.vvp: rtl/amrix_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the sequencer synthesised by the flow's own synthesis step, as a spice subcircuit of kit cells
SEQ_WORK = $(CURDIR)/build/seq/flow
SEQ_SYNTH = $(SEQ_WORK)/results/ihp-sg13g2/amrix_seq/base/1_2_yosys.v
KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

seq-netlist: build/seq/amrix_seq.spice

build/seq/amrix_seq.spice: rtl/amrix_seq.sv flow/config.mk flow/constraint.sdc flow/cells_dff.v flow/seq_spice.tcl
	rm -rf $(SEQ_WORK) $@
	mkdir -p $(@D)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(SEQ_WORK) $(SEQ_SYNTH) \
	    > build/seq/synth.log 2>&1 || { tail -20 build/seq/synth.log; exit 1; }
	KIT_SPICE=$(KIT_SPICE) NETLIST=$(SEQ_SYNTH) OUTPUT=$@ TMPDIR=/tmp yosys -q -c flow/seq_spice.tcl

lint:
	verilator --lint-only -Wall rtl/amrix_seq.sv
	TMPDIR=/tmp yosys -q -p 'read_slang rtl/amrix_seq.sv; synth -top amrix_seq'

test:
	python3 -m pytest -q tests

# Every configuration is run whole, all at once, so that the short ones and their serial
# layout checks fill the cores that the burst runs leave idle; a failed one fails the target
# after the others ran. Each log is printed whole once its run has ended.
check: rtl seq-netlist layout test
	mkdir -p build/check
	status=0; pids=""; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/check/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; \
	    echo "== signoff run signoff/$${entry#*:}.toml"; cat build/check/$${entry#*:}.log; \
	done; \
	exit $$status

# block benches at every corner, recorded in runs/blocks.txt
blocks: rtl layout
	benches/blocks/run_all.sh

# simulator options against a fine run on the same samples at every corner, recorded in runs/accuracy.txt
accuracy: rtl layout
	python3 benches/accuracy.py

# leg-to-leg skew of each block, 30 mismatch samples at every corner, recorded in runs/mismatch.txt
mismatch: rtl layout
	benches/blocks/mismatch.sh

# block benches at the crossed corners of benches/blocks/crossed.toml, recorded in runs/crossed.txt
crossed: rtl layout
	CONFIG=benches/blocks/crossed.toml OUT=runs/crossed.txt \
	    CORNERS="slow_cold fast_hot slow_bcs slow_cold_bcs fast_wcs" benches/blocks/run_all.sh

# the standard burst at typical
burst: rtl layout
	signoff sim signoff/amrix.toml burst --corner tt --samples 0

# long Gaussian bursts through the sequencer and the model, recorded in runs/gaussian.txt
gaussian:
	python3 benches/logic/run.py gaussian --out build/logic

# the matched core, drawn from the kit's PCells; rebuilt every time, since a fault patches its script
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT) -r layout/amrix_core.py -rd output=build/layout/amrix_core.gds

layout-png: layout
	$(KLAYOUT) -r layout/plot.py -rd gds=build/layout/amrix_core.gds -rd png=doc/amrix_core.png

# the datasheet's electrical table and plots from the folder of one whole signoff run
RUN ?= build/signoff/amrix
CORE_RUN ?= build/signoff/amrix_core
RUN_NAME ?= signoff run signoff/amrix.toml, folder $(RUN)
datasheet:
	python3 doc/datasheet_table.py $(RUN)/spec/values.csv $(CORE_RUN)/spec/values.csv --folder $(RUN) --run "$(RUN_NAME)"
	python3 doc/plots.py $(RUN) --gaussian runs/gaussian.txt --name "$(RUN_NAME)"

clean:
	rm -rf build/rtl build/seq build/layout
