PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_RTL := rtl/squelch_seq.sv rtl/squelch_seq_cosim.sv
SEQ := build/seq
LAYOUT := build/layout
DRAWN := gm_cmfb gm_in gm_q trim_array bias_gen out_buffer vcm_gen
DRAWN_GDS := $(foreach cell,$(DRAWN),$(LAYOUT)/$(cell).gds)
MACRO := $(LAYOUT)/squelch_core.gds $(LAYOUT)/squelch_core.lef
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all check demo sim seq seq-cosim seq-gl seq-check layout macro layout-png flow-png test clean mismatch-ss op-check \
  crossings datasheet-plots trim model-defaults model-linearity model-spectrum results-table

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= ac
CORNER ?= tt

all: seq layout macro

# CI
# The tests and the operating-point check run side by side, since the tests use one core and the
# check four. Every configuration is then run whole, and signoff exits non-zero on FAIL or ERROR.
# The main configuration takes most of the run and each drawn block's own under a minute, so
# four run at once, the main one first.
MAIN_CONFIG := signoff/squelch_biquad.toml
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-run-%,$(MAIN_CONFIG) $(filter-out $(MAIN_CONFIG),$(CONFIGS)))

check: seq layout macro seq-check
	$(MAKE) --no-print-directory -j2 --output-sync=target test op-check
	$(MAKE) --no-print-directory -j4 --output-sync=target $(SIGNOFF_RUNS)
	@echo "== signoff/pending"
	@cat signoff/pending

signoff-run-%:
	@echo "== signoff run signoff/$*.toml"
	@signoff run signoff/$*.toml

# WHOLE CIRCUIT AT TYPICAL
demo: seq layout
	signoff sim signoff/squelch_biquad.toml system --corner tt --samples 0

# ONE BENCH AT ONE CORNER
sim: seq layout
	signoff sim signoff/squelch_biquad.toml $(BENCH) --corner $(CORNER) --samples 0

# MISMATCH AT SS_COLD, OUTSIDE CI
# The ac and hd3 benches over the mismatch samples at ss_cold, in three tables: band 0 with the
# input at 0.55 VDD (doc/mismatch_ss.rst) and at the low end of its range
# (doc/mismatch_ss_low.rst), and band 1 (doc/mismatch_ss_band1.rst). make mismatch-ss-low
# runs one of them. A failed run still gets its line in the table, and the target then fails.
MISMATCH ?= build/mismatch_ss
MISMATCH_SAMPLES ?= 16
MISMATCH_JOBS ?= 2
MISMATCH_SETS := nominal low band1
MISMATCH_DOC_nominal := doc/mismatch_ss.rst
MISMATCH_DOC_low := doc/mismatch_ss_low.rst
MISMATCH_DOC_band1 := doc/mismatch_ss_band1.rst

# Every parameter is pinned, because signoff sim would otherwise add the points of the
# band-1 and input-range rows to each set.
MISMATCH_AT_nominal := band=0 vin_shift=0
MISMATCH_AT_low := band=0 vin_shift=-0.1
MISMATCH_AT_band1 := band=1 vin_shift=0
MISMATCH_SIM = signoff sim signoff/squelch_biquad.toml $(1) --corner ss_cold $(addprefix --at ,$(MISMATCH_AT_$(2))) \
  --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH)/$(2)/$(1)

mismatch-ss: layout
	status=0; \
	for set in $(MISMATCH_SETS); do $(MAKE) --no-print-directory mismatch-ss-$$set || status=1; done; \
	exit $$status

mismatch-ss-%: layout
	mkdir -p $(MISMATCH)/$*
	status=0; \
	$(call MISMATCH_SIM,ac,$*) > $(MISMATCH)/$*/ac.log 2>&1 || status=1; \
	$(call MISMATCH_SIM,hd3,$*) > $(MISMATCH)/$*/hd3.log 2>&1 || status=1; \
	python3 scripts/mismatch_table.py $(MISMATCH)/$*/ac $(MISMATCH)/$*/hd3 $(MISMATCH_DOC_$*) --corner ss_cold \
	  $(addprefix --at ,$(MISMATCH_AT_$*)) --command "$(call MISMATCH_SIM,ac,$*)" \
	  --command "$(call MISMATCH_SIM,hd3,$*)" || status=1; \
	exit $$status

# OPERATING POINT WITHOUT STORED HINTS
# The ac bench at ss_cold with the input 0.1 V low, in both bands, in the project and in a copy
# under build/ whose decks have every stored .nodeset line taken out. Both runs must choose the
# same code and f0 within 0.1 % without a transient operating point. The four runs go at once.
OP_CHECK := build/op_check
OP_CHECK_COPY := $(OP_CHECK)/copy
OP_CHECK_SIM = signoff sim signoff/squelch_biquad.toml ac --corner ss_cold --at band=$(2) --at vin_shift=-0.1 \
  --samples 0 --out $(abspath $(OP_CHECK))/$(1)_band$(2) > $(abspath $(OP_CHECK))/$(1)_band$(2).txt 2>&1
OP_CHECK_LOG = $(OP_CHECK)/$(1)_band$(2)/spec/ac/ss_cold_band_$(2).0_vin_shift_-0.1/command.log

op-check: seq layout
	rm -rf $(OP_CHECK)
	mkdir -p $(OP_CHECK_COPY)/build
	git ls-files -z | xargs -0 cp --parents -t $(OP_CHECK_COPY)
	cp -r $(SEQ) $(LAYOUT) $(OP_CHECK_COPY)/build/
	cd $(OP_CHECK_COPY) && { grep -rnI '^[[:space:]]*\.nodeset' benches spice cells > ../removed_hints.txt; [ $$? -le 1 ]; }
	cd $(OP_CHECK_COPY) && find benches spice cells -type f -exec sed -i '/^[[:space:]]*\.nodeset/Id' {} +
	status=0; \
	$(call OP_CHECK_SIM,project,0) & project0=$$!; \
	$(call OP_CHECK_SIM,project,1) & project1=$$!; \
	(cd $(OP_CHECK_COPY) && $(call OP_CHECK_SIM,copy,0)) & copy0=$$!; \
	(cd $(OP_CHECK_COPY) && $(call OP_CHECK_SIM,copy,1)) & copy1=$$!; \
	for run in project0 project1 copy0 copy1; do \
	  eval pid=\$$$$run; wait $$pid || { echo "op-check: the run $$run failed"; status=1; }; \
	done; \
	python3 benches/op_compare.py --removed $(OP_CHECK)/removed_hints.txt \
	  --pair "band 0" $(call OP_CHECK_LOG,project,0) $(call OP_CHECK_LOG,copy,0) \
	  --pair "band 1" $(call OP_CHECK_LOG,project,1) $(call OP_CHECK_LOG,copy,1) || status=1; \
	exit $$status

# CROSSINGS
# Each block's shortest bench once at every crossing of the specification's ranges, outside
# CI. A missed row is recorded in the table, and only a run that signoff cannot finish stops it.
CROSSINGS := build/crossings
CROSSING_CONFIG := crossings/squelch_biquad_crossings.toml
CROSSING_BENCHES := ac cmfb_loop buffer_loop startup pd power
CROSSING_RUNS := ss_cold:ss_cold ff_hot_vdd_1.62:ff_hot:vdd=1.62 ss_passive_low:ss_passive_low \
  ff_passive_high:ff_passive_high

# Band 0 at the nominal input level, since the project's rows would add their own runs.
# signoff refuses a parameter that a deck never reads, so each bench is pinned on its own.
crossings: seq layout
	rm -rf $(CROSSINGS)
	@for bench in $(CROSSING_BENCHES); do \
	  for run in $(CROSSING_RUNS); do \
	    crossing=$${run%%:*}; rest=$${run#*:}; corner=$${rest%%:*}; at=$${rest#$$corner}; \
	    case $$bench in cmfb_loop) pinned="--at band=0";; buffer_loop|startup) pinned="";; \
	      *) pinned="--at band=0 --at vin_shift=0";; esac; \
	    mkdir -p $(CROSSINGS)/$$crossing; \
	    echo "== $$bench at $$crossing"; \
	    signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner $${at:+--at $${at#:}} $$pinned --samples 0 \
	      --out $(CROSSINGS)/$$crossing/$$bench > $(CROSSINGS)/$$crossing/$$bench.txt 2>&1; \
	    head -n 1 $(CROSSINGS)/$$crossing/$$bench.txt; \
	  done; \
	done
	python3 scripts/crossings_table.py $(CROSSINGS) signoff/squelch_biquad.toml doc/crossings.rst

# TRIM ON THE MODEL AND ON TRANSISTORS
# At each corner and in each band the model bench searches the code on the model and confirms it
# on the whole core, and the ac bench finds the transistors' own best code. A failed run still
# gets its line in doc/trim.rst, and the target then fails.
TRIM := build/trim
TRIM_CORNERS := tt ss_cold ff_hot
TRIM_BANDS := 0 1
TRIM_SIM = signoff sim signoff/squelch_biquad.toml model ac --corner $(1) $(if $(filter 1,$(2)),--at band=1 )--samples 0 \
  --out $(TRIM)/band$(2)/$(1)

trim: seq layout
	rm -rf $(TRIM)
	mkdir -p $(foreach band,$(TRIM_BANDS),$(TRIM)/band$(band))
	status=0; \
	$(foreach band,$(TRIM_BANDS),for corner in $(TRIM_CORNERS); do \
	  echo "== model and ac at $$corner in band $(band)"; \
	  $(call TRIM_SIM,$$corner,$(band)) > $(TRIM)/band$(band)/$$corner.txt 2>&1 || status=1; \
	  head -n 2 $(TRIM)/band$(band)/$$corner.txt; \
	done; ) \
	python3 scripts/trim_table.py $(TRIM) doc/trim.rst \
	  $(foreach band,$(TRIM_BANDS),$(foreach corner,$(TRIM_CORNERS),--command "$(call TRIM_SIM,$(corner),$(band))")) \
	  || status=1; \
	exit $$status

# MODEL DEFAULTS
# The model bench at tt in each band, whose fits are written into the model's default parameters.
# The stamp stands for the refit, so the records below rerun it after any change of the circuit.
DEFAULTS := build/model_defaults
DEFAULTS_STAMP := $(DEFAULTS)/fitted
DEFAULTS_SIM = signoff sim signoff/squelch_biquad.toml model --corner tt $(if $(filter 1,$(1)),--at band=1 )--samples 0 \
  --out $(DEFAULTS)/band$(1)

model-defaults:
	rm -f $(DEFAULTS_STAMP)
	$(MAKE) --no-print-directory $(DEFAULTS_STAMP)

$(DEFAULTS_STAMP): $(SEQ)/squelch_seq_cosim.so $(SEQ)/squelch_seq_gl.spice $(DRAWN_GDS) $(wildcard cells/*) \
  $(wildcard spice/*.spice) $(wildcard model/*) benches/res_tc.py
	rm -rf $(DEFAULTS)
	mkdir -p $(DEFAULTS)
	$(call DEFAULTS_SIM,0) > $(DEFAULTS)/band0.txt 2>&1 || { cat $(DEFAULTS)/band0.txt; exit 1; }
	$(call DEFAULTS_SIM,1) > $(DEFAULTS)/band1.txt 2>&1 || { cat $(DEFAULTS)/band1.txt; exit 1; }
	python3 model/model_defaults.py $(DEFAULTS)/band0/spec/model/tt/command.log \
	  $(DEFAULTS)/band1/spec/model/tt_band_1.0/command.log rtl/squelch_model.sv
	touch $@

# RECORDS ON THE MODEL, OUTSIDE CI
# Both run the model at its defaults, which are the tt fit. The linearity record also runs the
# hd3 bench at tt, for the comparison at 50 mVpp. Failures are written into the record.
RECORDS := build/model_records
RECORD_HD3 = signoff sim signoff/squelch_biquad.toml hd3 --corner tt --samples 0 --out $(RECORDS)/hd3

model-linearity: layout $(DEFAULTS_STAMP)
	rm -rf $(RECORDS)/linearity $(RECORDS)/hd3
	mkdir -p $(RECORDS)
	status=0; \
	$(RECORD_HD3) > $(RECORDS)/hd3.txt 2>&1 || status=1; \
	python3 model/model_records.py linearity $(RECORDS)/linearity doc/model_linearity.rst \
	  --hd3-log $(RECORDS)/hd3/spec/hd3/tt/command.log --command "$(RECORD_HD3)" \
	  --command "python3 model/model_records.py linearity $(RECORDS)/linearity doc/model_linearity.rst" || status=1; \
	exit $$status

model-spectrum: $(DEFAULTS_STAMP)
	rm -rf $(RECORDS)/spectrum
	python3 model/model_records.py spectrum $(RECORDS)/spectrum doc/model_spectrum.rst \
	  --command "python3 model/model_records.py spectrum $(RECORDS)/spectrum doc/model_spectrum.rst"

seq: seq-cosim seq-gl

# SEQUENCER FOR D_COSIM
seq-cosim: $(SEQ)/squelch_seq_cosim.so

# vlnggen names the library after its first .v argument, so SystemVerilog sources give a bare ".so".
$(SEQ)/squelch_seq_cosim.so: $(SEQ_RTL)
	rm -rf $(SEQ)/cosim
	mkdir -p $(SEQ)/cosim
	cd $(SEQ)/cosim && ngspice vlnggen -- --top-module squelch_seq_cosim $(abspath $(SEQ_RTL))
	mv $(SEQ)/cosim/.so $@

# GATE-LEVEL SEQUENCER
seq-gl: $(SEQ)/squelch_seq_gl.spice

$(SEQ)/squelch_seq_gl.json: rtl/squelch_seq.sv flow/synth_seq.tcl flow/seq_cells.v
	mkdir -p $(SEQ)
	yosys -q -l $(SEQ)/synth.log -c flow/synth_seq.tcl

$(SEQ)/squelch_seq_gl.v: $(SEQ)/squelch_seq_gl.json

$(SEQ)/squelch_seq_gl.spice: $(SEQ)/squelch_seq_gl.json flow/seq_gl_spice.py
	python3 flow/seq_gl_spice.py $< $(KIT_SPICE) $@

# DRAWN BLOCKS
# The layout scripts need a Python with the klayout module ($(PYTHON_EXE)).

layout: $(DRAWN_GDS)

$(LAYOUT)/%.gds: layout/%.py layout/rows.py cells/netlists.py
	$(PYTHON_EXE) layout/$*.py $@

# bias_gen, the buffer and vcm_gen are drawn from their hand-written schematics.
$(LAYOUT)/bias_gen.gds: cells/bias_gen.spice
$(LAYOUT)/out_buffer.gds: cells/out_buffer.spice
$(LAYOUT)/vcm_gen.gds: cells/vcm_gen.spice

# DRAWN MACRO
# layout/squelch_core.py places the drawn cells and the kit's drivers and straps them, and Magic
# writes the LEF abstract from that GDS with the kit's technology.
macro: $(MACRO)

$(LAYOUT)/squelch_core.gds: layout/squelch_core.py layout/rows.py $(DRAWN_GDS) spice/squelch_core.spice \
  spice/biquad.spice
	$(PYTHON_EXE) layout/squelch_core.py $@

$(LAYOUT)/squelch_core.lef: $(LAYOUT)/squelch_core.gds layout/squelch_core_lef.tcl
	rm -f $@
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/squelch_core_lef.tcl) > squelch_core_lef.log 2>&1
	test -s $@ || { cat $(LAYOUT)/squelch_core_lef.log; exit 1; }

layout-png: $(foreach cell,$(DRAWN) squelch_core,doc/$(cell)_layout.png)

doc/%_layout.png: $(LAYOUT)/%.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

# DATASHEET PLOTS
# The ac bench at three corners and the system bench at typical, each run into its own folder
# under build/datasheet, then the plots of doc/datasheet.rst from those folders. Each run is a
# file target, so make -j2 runs two at once and a failed run stops the plots.
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_SIM = signoff sim signoff/squelch_biquad.toml $(1) --corner $(2) --samples 0 --out $(DATASHEET)/$(1)_$(2)
DATASHEET_PLOTS := doc/plot_response_tt.png doc/plot_f0_trim.png doc/plot_wake_tt.png

datasheet-plots: $(DATASHEET_PLOTS)

$(DATASHEET)/ac_%.log: $(DRAWN_GDS)
	mkdir -p $(DATASHEET)
	$(call DATASHEET_SIM,ac,$*) > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

$(DATASHEET)/system_tt.log: $(DRAWN_GDS) $(SEQ)/squelch_seq_cosim.so
	mkdir -p $(DATASHEET)
	$(call DATASHEET_SIM,system,tt) > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

$(DATASHEET_PLOTS) &: $(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET)/ac_$(corner).log) \
  $(DATASHEET)/system_tt.log scripts/datasheet_plots.py scripts/datasheet_data.py
	python3 scripts/datasheet_plots.py $(DATASHEET) doc \
	  $(foreach corner,$(DATASHEET_CORNERS),--command "$(call DATASHEET_SIM,ac,$(corner))") \
	  --command "$(call DATASHEET_SIM,system,tt)"

# ROUTED SEQUENCER
# The flow bench's own script, run outside signoff, keeps its folder and the flow's picture.
FLOW_RUN := build/flow

flow-png: $(SEQ)/squelch_seq_gl.v
	rm -rf $(FLOW_RUN)
	python3 flow/seq_flow.py --work $(FLOW_RUN) --picture doc/squelch_seq_routed.png

# CHECKS
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

seq-check: $(SEQ)/squelch_seq_gl.v
	mkdir -p $(SEQ)/tb
	iverilog -g2012 -o $(SEQ)/tb/rtl tb/squelch_seq_tb.sv rtl/squelch_seq.sv
	vvp -n $(SEQ)/tb/rtl | tee $(SEQ)/tb/rtl.log
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(SEQ)/tb/gl tb/squelch_seq_tb.sv $< \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n $(SEQ)/tb/gl | tee $(SEQ)/tb/gl.log
	grep -q "failures = 0" $(SEQ)/tb/rtl.log
	grep -q "failures = 0" $(SEQ)/tb/gl.log

test:
	python3 -m pytest -q tests

clean:
	rm -rf build/seq build/layout build/flow

# RESULTS TABLE
# After a whole run, the rows of both configurations into the project overview and the datasheet.
results-table:
	python3 scripts/results_table.py build/signoff \
	  --config squelch_biquad=signoff/squelch_biquad.toml --config gm_cmfb=signoff/gm_cmfb.toml \
	  --config gm_in=signoff/gm_in.toml --config gm_q=signoff/gm_q.toml --config trim_array=signoff/trim_array.toml \
	  --config bias_gen=signoff/bias_gen.toml --config out_buffer=signoff/out_buffer.toml \
	  --config vcm_gen=signoff/vcm_gen.toml --config squelch_core=signoff/squelch_core.toml \
	  --markdown README.md --rst doc/datasheet.rst
