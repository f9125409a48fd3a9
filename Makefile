SIGNOFF ?= signoff
CONFIG  := signoff/wairx.toml
CORNER  ?= tt
IVERILOG ?= iverilog

RTL := rtl/wairx_seq.sv rtl/wairx_seq_cosim.sv

.PHONY: all rtl test seq-test chain sim budget design signoff clean

# Design benches, config:bench, each run at the corners below one after another
DESIGN_BENCHES := det:det det:det_ac det:det_pd det:det_cap gain:stage gain:limiter \
                  loop:bias loop:loop_range
DESIGN_CORNERS ?= tt ss_hot ss_cold ff_cold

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

design:
	mkdir -p build
	for item in $(DESIGN_BENCHES); do \
	    for corner in $(DESIGN_CORNERS); do \
	        $(SIGNOFF) sim design/$${item%%:*}.toml $${item#*:} --corner $$corner | head -1; \
	    done; \
	done | tee build/design.log

budget:
	tclsh budget/error_budget.tcl budget/paper.txt

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
