SIGNOFF ?= signoff
CONFIG  := signoff/wairx.toml
CORNER  ?= tt
IVERILOG ?= iverilog
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

RTL := rtl/wairx_seq.sv rtl/wairx_seq_cosim.sv

.PHONY: all rtl model layout extract plots test seq-test flow flow-figures chain sim budget design mismatch crossings signoff clean

# Design benches, config:bench, each run at the corners below one after another
DESIGN_BENCHES := det:det det:det_wake det:det_ac det:det_pd det:det_cap \
                  gain:stage gain:limiter gain:amp_chain gain:amp_signal gain:bandwidth \
                  loop:bias loop:loop_parts loop:loop_range loop:loop_wake loop:loop_sleep
DESIGN_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot

# Offset under mismatch away from tt: the weakest loop gain (ff_hot) and the coldest slow corner
MISMATCH_CORNERS ?= ff_hot ss_cold
MISMATCH_SAMPLES ?= 60
# A tt run with 300 samples as well, because a 3 sigma from the locked row's 60 is good to only about 9%
MISMATCH_TT_SAMPLES ?= 300

# Crossings of the specification's ranges, corners of design/crossings.toml
CROSSING_BENCHES ?= det det_ac stage limiter bias loop bandwidth
CROSSING_CORNERS ?= ss_cold_hv ff_hot_lv ss_bcs ff_wcs

all: rtl model layout flow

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

# FLOW
# The sequencer through the stock ORFS flow on one core. Every source change
# reruns it from synthesis, so no stage keeps results of an older netlist. The
# figures are read from the routed design in a session of their own.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/wairx_seq/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/wairx_seq/base
FLOW_SOURCES := rtl/wairx_seq.sv flow/config.mk flow/wairx_seq.sdc flow/tracks.tcl flow/fastroute.tcl flow/post_cts.tcl

flow: $(FLOW_RESULTS)/6_final.odb build/flow/wairx_seq.spice

$(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: $(FLOW_SOURCES)
	rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results)
	mkdir -p $(FLOW_WORK)
	env -u MAKEFLAGS -u MAKEOVERRIDES -u MFLAGS make -C $(FLOW_HOME) \
	    DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
	    FLOW_HOME=$(FLOW_HOME) NUM_CORES=1 PYTHON_EXE=python3 finish \
	    > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }

# The gate-level sequencer as kit transistors, for the power-down bench
build/flow/wairx_seq.spice: $(FLOW_RESULTS)/6_final.v flow/spice.tcl
	tclsh flow/spice.tcl $< $@ 'clk en hold[4] hold[3] hold[2] hold[1] hold[0] bias_on fast ready'

flow-figures: $(FLOW_RESULTS)/6_final.odb
	rm -f $(FLOW_WORK)/figures.txt
	FLOW_HOME=$(FLOW_HOME) RESULTS_DIR=$(FLOW_RESULTS) REPORTS_DIR=$(FLOW_REPORTS) \
	    SDC=flow/wairx_seq.sdc FIGURES=$(FLOW_WORK)/figures.txt \
	    openroad -no_splash -no_init -exit flow/figures.tcl > $(FLOW_WORK)/figures.log 2>&1 \
	    || { tail -n 20 $(FLOW_WORK)/figures.log >&2; exit 1; }
	cat $(FLOW_WORK)/figures.txt

# MODEL
model: build/model/wairx.osdi

build/model/wairx.osdi: model/wairx.va
	mkdir -p build/model
	openvaf $< -o $@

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

# Datasheet plots for doc/ from a sign-off run. PLOT_LOOP takes the loop gain
# from another run, for runs made before bench/loop.sp wrote it.
PLOT_RUN ?= build/signoff/wairx
.PHONY: datasheet-plots
datasheet-plots:
	@command -v gnuplot >/dev/null || { echo "datasheet-plots: gnuplot is missing, install the Debian package gnuplot-nox"; exit 1; }
	tclsh doc/plots.tcl $(PLOT_RUN) $(if $(PLOT_LOOP),--loop $(PLOT_LOOP))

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

# DETECTOR BRACKET
# design/det.sp on three views of the detector: its schematic, its extraction
# as signoff extracts it (pre_layout=0) and the same extraction with the RF
# units at pre_layout=1. The stages come from their layout in both extractions.
BRACKET_VIEWS ?= schematic extracted bracket
BRACKET_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
BRACKET_JOBS ?= 3
BRACKET_FIGURES := step_mv gate_mv k_one cin_ff rin_ohm pole_ghz step_pole_mv_ghz

.PHONY: bracket-netlist bracket bracket-chain

# Extracted on every call, because the netlist follows the schematic and the
# configuration as well as the GDS
bracket-netlist: build/gds/wairx_det.gds $(GAIN_GDS)
	$(SIGNOFF) extract signoff/wairx_det.toml wairx_det
	mkdir -p build/bracket
	tclsh design/pre_layout.tcl build/extracted/wairx_det.spice build/bracket/wairx_det.spice

bracket: bracket-netlist
	rm -f build/bracket/det*.txt build/bracket/det*.rc
	printf '%s\n' $(foreach view,$(BRACKET_VIEWS),$(foreach corner,$(BRACKET_CORNERS),$(view):$(corner))) | \
	    xargs -P $(BRACKET_JOBS) -n 1 $(SHELL) -c ' \
	        view=$${1%%:*}; corner=$${1#*:}; \
	        case $$view in \
	            schematic) config="design/det.toml"; out=build/bracket/det_schematic.$$corner ;; \
	            extracted) config="design/bracket.toml -D rf_netlist="; out=build/bracket/det_extracted.$$corner ;; \
	            bracket) config="design/bracket.toml"; out=build/bracket/det.$$corner ;; \
	            *) echo "bracket: unknown view $$view" > build/bracket/det_$$view.$$corner.txt; exit 0 ;; \
	        esac; \
	        $(SIGNOFF) sim $$config det --corner $$corner --out $$out > $$out.txt 2>&1; \
	        echo $$? > $$out.rc' run
	for view in $(BRACKET_VIEWS); do \
	    for corner in $(BRACKET_CORNERS); do \
	        out=build/bracket/det_$$view.$$corner; \
	        [ $$view = bracket ] && out=build/bracket/det.$$corner; \
	        log=$$out/spec/det/$$corner/run.log; \
	        echo "det $$view $$corner: $$(grep -hE '^[a-z_0-9]+ = ' $$log 2>/dev/null | \
	            awk '{printf "%s=%.4g ", $$1, $$3}')"; \
	        [ "$$(cat $$out.rc 2>/dev/null)" = 0 ] || echo "det $$view $$corner: run failed, see $$out.txt"; \
	        grep -hE 'runs failed|not measured|gave no value|unknown view' $$out.txt 2>/dev/null; \
	        for figure in $(BRACKET_FIGURES); do \
	            grep -qE "^$$figure = -?[0-9]" $$log 2>/dev/null || echo "det $$view $$corner: $$figure not measured"; \
	        done; \
	    done; \
	done | tee build/bracket/det.log
	! grep -Eq 'run failed|runs failed|not measured|gave no value|unknown view' build/bracket/det.log

# The chain with the detector at the bracket's low end, one corner a call.
# Not run by bracket: a run costs 20 to 46 CPU-minutes.
bracket-chain: rtl bracket-netlist
	$(SIGNOFF) sim design/bracket_chain.toml chain --corner $(CORNER) --out build/bracket/chain.$(CORNER)

# The budget with this chain's sigma_int and a2, as the model bench wrote them
# at tt in the last sign-off run
BUDGET_RUN ?= build/signoff/wairx/spec/model/tt
budget:
	tclsh budget/error_budget.tcl $(BUDGET_RUN)/budget.txt

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
