.PHONY: all rtl lint test check blocks mismatch crossed burst clean

all: rtl

rtl: build/rtl/amrix_seq.vvp

build/rtl/amrix_seq.vvp: rtl/amrix_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

lint:
	verilator --lint-only -Wall rtl/amrix_seq.sv
	TMPDIR=/tmp yosys -q -p 'read_slang rtl/amrix_seq.sv; synth -top amrix_seq'

test:
	python3 -m pytest -q tests

# every configuration is run whole, and a failed one fails the target after the others ran
check: rtl test
	status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# block benches at every corner, recorded in runs/blocks.txt
blocks: rtl
	benches/blocks/run_all.sh

# leg-to-leg skew of each block, 30 mismatch samples at every corner, recorded in runs/mismatch.txt
mismatch: rtl
	benches/blocks/mismatch.sh

# block benches at the crossed corners of benches/blocks/crossed.toml, recorded in runs/crossed.txt
crossed: rtl
	benches/blocks/crossed.sh

# the standard burst at typical
burst: rtl
	signoff sim signoff/amrix.toml burst --corner tt --samples 0

clean:
	rm -rf build/rtl
