# Temra receiver element

SIGNOFF ?= signoff
CONFIG  := signoff/temra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conv law sixteen s11 powerdown bandwidth stability startup noise iip3 model decoder flow

CROSSING_CONFIG  := crossings/temra_crossings.toml
CROSSING_CORNERS := ss_cold_rc_high ss_low_hot ff_low_hot ff_high_cold sf fs
CROSSING_BENCHES := s11 startup bandwidth conv stability
CROSSING_LOGS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(corner)/$(bench).log))
comma := ,
empty :=
space := $(empty) $(empty)
DECODER := build/rtl/temra_decoder_cosim.vvp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ARRAY   := build/layout/temra_array.gds
PYTHON_EXE ?= python3

.PHONY: element rtl layout wiring layout-png test unit crossings s11-sweep plots typical-params model-sixteen clean

# element at tt
# The benches run side by side, each prints its figures as it finishes, and the table of all of
# them comes last.
element: rtl layout
	@rm -rf build/typical && mkdir -p build/typical
	@echo "element at tt: $(BENCHES), with the array extracted"
	@for bench in $(BENCHES); do \
	    ( $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --out build/typical/$$bench \
	        > build/typical/$$bench.log 2>&1; \
	      echo $$? > build/typical/$$bench.status; \
	      grep -v '^Not a sign-off' build/typical/$$bench.log ) & \
	done; wait
	@echo
	@awk 'FNR <= 2 && NR > 2 { next } { print }' $(BENCHES:%=build/typical/%/spec/table.md)
	@! grep -qv '^0$$' $(BENCHES:%=build/typical/%.status)

rtl: $(DECODER)

$(DECODER): benches/cosim/temra_decoder_cosim.sv rtl/temra_decoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^ > $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }
	@cat $@.log
	@# Icarus exits with 0 after a "sorry" about a construct it left out, so its output is searched.
	@if grep -qi 'sorry' $@.log; then rm -f $@; echo "rtl: Icarus left out a construct"; exit 1; fi

# Magic ends a script at its first error and still exits with 0, so the
# log and the written GDS are checked instead. The drawing also writes the
# records of its supply and RF wiring, which the budgets below are worked from.
layout:
	mkdir -p $(dir $(ARRAY))
	rm -f $(ARRAY) build/layout/temra_array.wiring
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/temra_array.tcl < /dev/null > build/layout/temra_array.log 2>&1
	@if grep -q '^Error' build/layout/temra_array.log || ! test -s $(ARRAY) || ! test -s build/layout/temra_array.wiring; then \
		tail -20 build/layout/temra_array.log; echo "layout: $(ARRAY) not written"; exit 1; fi
	$(MAKE) --no-print-directory wiring

# Wiring budgets of the drawn array (supply drop and current density, rf_fb
# resistance, rf_g delay), from the drawing's records and one slice's supply
# current and gate load at each corner. The extraction carries no resistance,
# so this calculation is the check of it, and a missed budget fails.
SLICE_CORNERS := tt slow_cold fast_hot
SLICE_LOGS    := $(SLICE_CORNERS:%=build/slice_load/%/run.log)
# process, temperature, supply, resistor and capacitor corner, as in signoff/temra.limits.toml
CORNER_tt        := tt 27 1.8 nom nom typical typical
CORNER_slow_cold := ss -40 1.62 low low low low
CORNER_fast_hot  := ff 125 1.98 high high high high
KIT := $(PDK_ROOT)/sky130A/libs.tech/combined

wiring: $(SLICE_LOGS)
	tclsh layout/wiring.tcl build/layout/temra_array.wiring $(SLICE_LOGS)

build/slice_load/%/run.log: layout/slice_load.sp spice/temra_gm_slice.sp
	@mkdir -p $(dir $@)
	@set -- $(CORNER_$*); { \
	    echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	    for name in parameters_fet_$$1 parameters_res_$$4 parameters_cap_$$5 models_global models_fet \
	        models_resistors models_capacitors; do echo ".include $(KIT)/continuous/$$name.spice"; done; \
	    echo ".include $(KIT)/corners/$$1.spice"; \
	    echo ".include $(KIT)/rescap/res_$$6__cap_$$7.spice"; \
	    echo ".temp $$2"; echo ".param vdd=$$3"; } > $(dir $@)corner.inc
	cd $(dir $@) && ngspice -b ../../../layout/slice_load.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }

# picture of the drawn array for the documents
layout-png: layout
	$(PYTHON_EXE) layout/temra_array_png.py $(ARRAY) doc/temra_array.png

# Every configuration runs whatever the verdict of the one before. The pending list is printed
# at the end, and the worst exit status is kept.
test: unit rtl layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit:
	tclsh tests/trim.test
	tclsh tests/measure_terms.test
	tclsh tests/measure_input.test
	tclsh tests/measure_conv.test
	tclsh tests/measure_law.test
	tclsh tests/measure_s11.test
	tclsh tests/measure_bandwidth.test
	tclsh tests/measure_startup.test
	tclsh tests/measure_stability.test
	tclsh tests/measure_noise.test
	tclsh tests/measure_iip3.test
	tclsh tests/measure_agreement.test
	tclsh tests/measure_powerdown.test
	tclsh tests/crossings.test
	tclsh tests/model.test
	tclsh tests/model_params.test
	tclsh tests/decoder.test
	tclsh tests/flow.test
	tclsh tests/bench.test
	tclsh tests/wiring.test

# S11 at tt from 0.9 to 1.6 GHz, all sixteen codes a frequency, for the datasheet's plot.
# About 20 CPU-minutes a frequency on the extracted array, two at a time. Kept out of CI.
S11_SWEEP := 0.9e9,1.0e9,1.1e9,1.2e9,1.3e9,1.4e9,1.5e9,1.6e9

s11-sweep: rtl layout
	rm -rf build/s11_sweep
	$(SIGNOFF) sim $(CONFIG) s11 --corner tt --samples 0 --at f_rf=$(S11_SWEEP) -j 2 --out build/s11_sweep
	echo "make s11-sweep at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes'), array extracted" \
	  > build/s11_sweep/run.txt

# The datasheet's plots from a sign-off run, the S11 sweep and the model's parameter file at tt, for
# example: make plots SIGNOFF_RUN=build/signoff/temra SIGNOFF_LABEL="the sign-off run of 1234abc"
PLOT_PYTHON := build/venv/bin/python

$(PLOT_PYTHON): doc/plots_requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r doc/plots_requirements.txt

plots: $(PLOT_PYTHON) layout-png
	@test -n "$(SIGNOFF_RUN)" -a -n "$(SIGNOFF_LABEL)" || { echo "plots: set SIGNOFF_RUN and SIGNOFF_LABEL"; exit 1; }
	@test -s build/s11_sweep/run.txt || { echo "plots: run make s11-sweep first"; exit 1; }
	$(PLOT_PYTHON) doc/plots.py --signoff $(SIGNOFF_RUN) --signoff-label "$(SIGNOFF_LABEL)" \
	  --s11 build/s11_sweep --s11-label "$$(cat build/s11_sweep/run.txt)" \
	  --params tests/cases/temra_model_tt.params --out doc


# Each block's shortest bench at the crossed corners, one ngspice run a core on three cores,
# then the table. Kept out of test, so out of CI.
crossings: rtl layout
	rm -rf build/crossings
	mkdir -p build/crossings
	{ echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with changes')"; \
	  echo "started $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "processor $$(sed -n 's/^model name[[:space:]]*: //p' /proc/cpuinfo | head -1), $$(nproc) cores"; } \
	  > build/crossings/run.txt
	/usr/bin/time -a -o build/crossings/run.txt -f "ngspice and signoff: %e s wall, %U s user, %S s system" \
	  $(MAKE) --no-print-directory -j 3 $(CROSSING_LOGS)
	status=0; tclsh tcl/temra_crossings.tcl $(CROSSING_CONFIG) \
	  --corners $(subst $(space),$(comma),$(CROSSING_CORNERS)) \
	  --benches $(subst $(space),$(comma),$(CROSSING_BENCHES)) \
	  $(CROSSING_LOGS) > build/crossings/table.md || status=$$?; \
	cat build/crossings/run.txt build/crossings/table.md; exit $$status

# signoff sim exits 1 on a missed row, which the table reports, so the run goes on. A run that
# stops early leaves no closing line, and the table fails on it.
build/crossings/%.log:
	mkdir -p $(@D)
	-$(SIGNOFF) sim $(CROSSING_CONFIG) $(notdir $*) --corner $(notdir $(@D)) --samples 0 -j 1 \
	  $(if $(filter s11,$(notdir $*)),--at f_rf=1.5e9) --out build/crossings/$* > $@ 2>&1

# model parameters at tt for the decoder's bench
# signoff hands a command bench its corner's netlist only inside a run, so the whole model bench
# runs and its parameter file is kept with a header. A missed agreement row still leaves the
# file, which is checked instead of the exit status.
TYPICAL_PARAMS := tests/cases/temra_model_tt.params

typical-params: rtl layout
	rm -rf build/typical-params
	@# The commit is read before the run, because the redirection below empties the tracked file
	@# and would always read as a change.
	mkdir -p build
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with changes')" > build/typical-params.commit
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/typical-params > build/typical-params.log 2>&1
	@grep '=' build/typical-params.log | grep -v '^Not a sign-off' || true
	test -s build/typical-params/spec/model/tt/temra_model.params
	{ echo "# Generated by make typical-params (signoff sim $(CONFIG) model --corner tt, block runs of benches/model.tcl)"; \
	  echo "# from commit $$(cat build/typical-params.commit), array extracted"; \
	  grep -v '^#' build/typical-params/spec/model/tt/temra_model.params; } > $(TYPICAL_PARAMS)

# model against the transistors at all 16 codes, tt, trim word 7
# Outside CI. The sixteen bench takes about 40 minutes of one core. Each run is kept until
# something it reads changes, so remove build/model_sixteen to start afresh.
MODEL_SIXTEEN := build/model_sixteen
SIXTEEN_PARAMS := $(MODEL_SIXTEEN)/model/spec/model/tt/temra_model.params
SIXTEEN_TABLE := $(MODEL_SIXTEEN)/sixteen/spec/sixteen/tt/sixteen.txt

# what both signoff runs read: the decoder image for d_cosim, the drawn array that signoff
# extracts, the element's netlists and the configuration
SIXTEEN_INPUTS := $(DECODER) $(ARRAY) $(CONFIG) signoff/temra.limits.toml $(wildcard spice/*.sp) \
  benches/element.inc benches/cosim/temra_decoder.inc tcl/temra_measure.tcl \
  $(wildcard tcl/measure/*.tcl)
MODEL_INPUTS := benches/model.tcl benches/model_array.sp benches/model_load.sp benches/conv.sp \
  benches/model/temra_model_tb.sv rtl/temra_model.sv rtl/temra_decoder.sv tcl/temra_bench.tcl \
  tcl/temra_model_params.tcl tcl/temra_model_run.tcl

model-sixteen: $(SIXTEEN_PARAMS) $(SIXTEEN_TABLE)
	tclsh benches/model.tcl sixteen $(SIXTEEN_PARAMS) $(SIXTEEN_TABLE) $(MODEL_SIXTEEN)/runs

# The phony layout target redraws the array every time, which would make both runs stale,
# so the runs depend on the GDS as a file, drawn again only when its script changes.
$(ARRAY): layout/temra_array.tcl
	$(MAKE) --no-print-directory layout

$(SIXTEEN_PARAMS): $(SIXTEEN_INPUTS) $(MODEL_INPUTS)
	mkdir -p $(MODEL_SIXTEEN)
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(MODEL_SIXTEEN)/model > $(MODEL_SIXTEEN)/model.log 2>&1
	test -s $@

$(SIXTEEN_TABLE): $(SIXTEEN_INPUTS) benches/sixteen.sp
	mkdir -p $(MODEL_SIXTEEN)
	-$(SIGNOFF) sim $(CONFIG) sixteen --corner tt --samples 0 -j 1 --out $(MODEL_SIXTEEN)/sixteen > $(MODEL_SIXTEEN)/sixteen.log 2>&1
	test -s $@

clean:
	rm -rf build
