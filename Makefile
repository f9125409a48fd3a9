SIGNOFF ?= signoff
CONFIG  := signoff/wairx.toml
CORNER  ?= tt
IVERILOG ?= iverilog
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

RTL := rtl/wairx_seq.sv rtl/wairx_seq_cosim.sv

.PHONY: all rtl layout extract plots test seq-test chain sim budget design mismatch crossings signoff clean

# Design benches, config:bench, each run at the corners below one after another
DESIGN_BENCHES := det:det det:det_wake det:det_ac det:det_pd det:det_cap \
                  gain:stage gain:limiter gain:amp_chain gain:amp_signal gain:bandwidth \
                  loop:bias loop:loop_parts loop:loop_range loop:loop_wake
DESIGN_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot

# Offset under mismatch away from tt: the weakest loop gain (ff_hot) and the coldest slow corner
MISMATCH_CORNERS ?= ff_hot ss_cold
MISMATCH_SAMPLES ?= 60
# A tt run with 300 samples as well, because a 3 sigma from the locked row's 60 is good to only about 9%
MISMATCH_TT_SAMPLES ?= 300

# Crossings of the specification's ranges, corners of design/crossings.toml
CROSSING_BENCHES ?= det det_ac stage limiter bias loop bandwidth
CROSSING_CORNERS ?= ss_cold_hv ff_hot_lv ss_bcs ff_wcs

all: rtl layout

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

# LAYOUT
# Magic draws each cell from the kit's device generators into build/gds; the
# GDS then gets the EXTBlock marker over each rppd, which Magic leaves out.
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := wairx_det wairx_gain1 wairx_gain2 wairx_gain3 wairx_gain4
GAIN_GDS := $(foreach n,1 2 3 4,build/gds/wairx_gain$(n).gds)

layout: build/gds/wairx_det.gds $(GAIN_GDS)

# Magic exits 0 after a script error, so its log is searched as well.
build/gds/wairx_det.gds: layout/wairx_det.tcl layout/extblock.py
	mkdir -p build/gds/magic
	rm -f build/gds/magic/wairx_det.gds
	cd build/gds/magic && $(MAGIC) ../../../layout/wairx_det.tcl </dev/null > wairx_det.log 2>&1
	! grep -E '^Error' build/gds/magic/wairx_det.log
	$(PYTHON_EXE) layout/extblock.py build/gds/magic/wairx_det.gds $@

$(GAIN_GDS) &: layout/wairx_gain.tcl layout/extblock.py
	mkdir -p build/gds/magic
	rm -f build/gds/magic/wairx_gain?.gds
	cd build/gds/magic && $(MAGIC) ../../../layout/wairx_gain.tcl </dev/null > wairx_gain.log 2>&1
	! grep -E '^Error' build/gds/magic/wairx_gain.log
	for cell in $(basename $(notdir $(GAIN_GDS))); do \
	    $(PYTHON_EXE) layout/extblock.py build/gds/magic/$$cell.gds build/gds/$$cell.gds || exit 1; \
	done

# Layout plots for doc/, made from the GDS that make builds
plots: layout
	$(PYTHON_EXE) layout/plot.py $(foreach cell,$(DRAWN),build/gds/$(cell).gds doc/layout_$(cell).png)

# Extracted netlists of the drawn cells, for design iterations
extract: layout
	for cell in $(DRAWN); do $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; done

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
	for run in $(MISMATCH_CORNERS:%=%:$(MISMATCH_SAMPLES)) tt:$(MISMATCH_TT_SAMPLES); do \
	    corner=$${run%%:*}; samples=$${run#*:}; \
	    $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples $$samples -j 2 \
	        --out build/mismatch/$$corner | sed -n '1,2p' || true; \
	done | tee build/mismatch.log
	! grep -Eq 'runs failed|not measured|gave no value' build/mismatch.log

budget:
	tclsh budget/error_budget.tcl budget/paper.txt

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
