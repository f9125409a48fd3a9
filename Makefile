SIGNOFF ?= signoff
CONFIG  := signoff/wairx.toml
CORNER  ?= tt
IVERILOG ?= iverilog
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

RTL := rtl/wairx_seq.sv rtl/wairx_seq_cosim.sv

.PHONY: all rtl test seq-test chain sim budget design mismatch crossings signoff clean

# Design benches, config:bench, each run at the corners below one after another
DESIGN_BENCHES := det:det det:det_wake det:det_ac det:det_pd det:det_cap \
                  gain:stage gain:limiter gain:amp_chain gain:amp_signal gain:bandwidth \
                  loop:bias loop:loop_parts loop:loop_range loop:loop_wake
DESIGN_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot

# Offset under mismatch away from tt: the weakest loop gain (ff_hot) and the coldest slow corner
MISMATCH_CORNERS ?= ff_hot ss_cold
MISMATCH_SAMPLES ?= 60

# Crossings of the specification's ranges, corners of design/crossings.toml
CROSSING_BENCHES ?= det det_ac stage limiter bias loop bandwidth
CROSSING_CORNERS ?= ss_cold_hv ff_hot_lv ss_bcs ff_wcs

all: rtl

# LOGIC
rtl: build/rtl/wairx_seq_cosim.vvp

build/rtl/wairx_seq_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ -s wairx_seq_cosim $(RTL)

build/rtl/wairx_seq_tb.vvp: rtl/wairx_seq.sv tests/wairx_seq_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ -s wairx_seq_tb $^

seq-test: build/rtl/wairx_seq_tb.vvp
	vvp -n $<

# TESTS
test: rtl seq-test
	tclsh tests/all.tcl

# BENCHES
chain: rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner $(CORNER)

sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each line is one bench at one corner, with every figure its deck printed.
design:
	mkdir -p build/design
	for item in $(DESIGN_BENCHES); do \
	    config=$${item%%:*}; bench=$${item#*:}; \
	    for corner in $(DESIGN_CORNERS); do \
	        out=build/design/$$config.$$bench.$$corner; \
	        $(SIGNOFF) sim design/$$config.toml $$bench --corner $$corner --out $$out > $$out.txt 2>&1 || true; \
	        echo "$$bench $$corner: $$(grep -hE '^[a-z_0-9]+ = ' $$out/spec/$$bench/$$corner/run.log 2>/dev/null | \
	            awk '{printf "%s=%.4g ", $$1, $$3}')"; \
	        grep -hE 'runs failed|not measured|gave no value' $$out.txt || true; \
	    done; \
	done | tee build/design.log
	! grep -Eq 'runs failed|not measured|gave no value' build/design.log

# A missed locked row at a crossing is a finding to record, so the loop goes
# on; a bench that cannot run still fails the target.
crossings: rtl
	mkdir -p build
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        $(SIGNOFF) sim design/crossings.toml $$bench --corner $$corner \
	            --out build/crossings/$$bench.$$corner | sed -n '1,2p' || true; \
	    done; \
	done | tee build/crossings.log
	! grep -Eq 'runs failed|not measured|gave no value' build/crossings.log

mismatch: rtl
	mkdir -p build
	for corner in $(MISMATCH_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples $(MISMATCH_SAMPLES) -j 2 \
	        --out build/mismatch/$$corner | sed -n '1,2p' || true; \
	done | tee build/mismatch.log
	! grep -Eq 'runs failed|not measured|gave no value' build/mismatch.log

budget:
	tclsh budget/error_budget.tcl budget/paper.txt

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
