# cuarta-ref: every view from source, the project's own tests and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/cuarta.toml
CORE_CONFIG := signoff/cuarta_core.toml
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: all check test signoff typical restc sim spread wake-split wake-step wake-hundred layout layout-png model fit trim-map duty plots clean

all: test

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# both configurations run whole, even when the first fails
signoff: layout model
	status=0; signoff run $(CORE_CONFIG) || status=1; signoff run $(CONFIG) || status=1; exit $$status

# the macro at typical: wake from EN, VREF and IREF in both ranges
typical: layout model
	signoff sim $(CONFIG) func --corner tt

# one bench at one corner while designing, e.g. make sim BENCH=wake CORNER=ss
BENCH ?= func
CORNER ?= tt
sim: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the untrimmed spread of IREF and VREF over 100 mismatch samples at tt, beside the rows' 20
spread: layout model
	rm -rf build/spread
	signoff sim $(CONFIG) func --corner tt --samples 100 --out build/spread > build/spread.log 2>&1; \
		status=$$?; grep -E '^row (iref|vref)_untrimmed_sigma' build/spread.log || status=1; exit $$status

# the wake-up over 100 mismatch samples at one corner and supply: start-ups still holding, late samples, the worst
# signoff sim also fails on a missed row, which is not judged here; a sample that left no figures fails the count
VDD ?= 1.8
JOBS ?= 2
HUNDRED_OUT ?= build/wake_hundred
wake-hundred: layout model
	rm -rf $(HUNDRED_OUT)
	signoff sim $(CONFIG) wake --corner $(CORNER) --at vdd=$(VDD) --samples 100 -j $(JOBS) --out $(HUNDRED_OUT) \
		> $(HUNDRED_OUT).log 2>&1; \
	$(PYTHON) -m cuarta.hundred $(HUNDRED_OUT)/spec/wake

# where the wake-up spends its time, at the nine corner and supply points and the three kicks (doc/wake.rst)
SPLIT_OUT ?= build/wake_split
wake-split: layout model
	signoff sim $(CONFIG) split --corner tt,ss,ff --at vdd=1.62,1.8,1.95 --out $(SPLIT_OUT)/wake
	signoff sim $(CONFIG) kick --corner tt,ss,ff --at vdd=1.8 --out $(SPLIT_OUT)/kick
	$(PYTHON) -m cuarta.split table $(SPLIT_OUT)/wake $(SPLIT_OUT)/kick

# the wake benches at their maximum step and at half of it, each corner and supply, to agree within 2%.
# signoff sim also fails on a missed row, which is not judged here; a run that failed leaves no figures,
# and the comparison fails on those.
WAKE_BENCHES := wake rewake
WAKE_STEP_OUT ?= build/wake_step
wake-step: layout model
	steps=$$($(PYTHON) -m cuarta.stepcheck steps $(WAKE_BENCHES:%=benches/%.sp)) || exit 1; \
	signoff sim $(CONFIG) $(WAKE_BENCHES) --corner tt,ss,ff --at vdd=1.62,1.8,1.95 \
		--at wake_step=$$steps --samples 0 --out $(WAKE_STEP_OUT); \
	$(PYTHON) -m cuarta.stepcheck compare $(WAKE_STEP_OUT)/spec $${steps%,*} $${steps#*,} $(WAKE_BENCHES)

# resistor TC of the candidate segment shapes, from the kit's typical models
restc: build/restc/run.log
build/restc/run.log: benches/restc.sp
	mkdir -p build/restc
	{ sed -n 1p $<; echo ".lib $(MODELS) tt"; sed 1d $<; } > build/restc/restc.sp
	cd build/restc && printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit && \
		SPICE_USERINIT_DIR=$$PWD ngspice -b restc.sp > run.log 2>&1
	grep -E '^(tc|tc27|r27)_' $@

# the Verilog-A model, compiled for ngspice's OSDI loader
model: build/model/cuarta.osdi
build/model/cuarta.osdi: model/cuarta.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; false; }

# records too long for CI, on the model fitted at one corner, e.g. make trim-map CORNER=ss
FIT := build/model/fit_$(CORNER)
FITTED := $(FIT)/spec/model/$(CORNER)
RECORD_INPUTS = --card $(FITTED)/cuarta_fitted.spice --header $(FITTED)/header.spice --osdi build/model/cuarta.osdi
fit: layout model
	rm -rf $(FIT)
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(FIT)
trim-map: fit
	$(PYTHON) -m cuarta.records trim-map $(RECORD_INPUTS) --out build/records/trim_map_$(CORNER) \
		> build/model/trim_map_$(CORNER).log 2>&1; status=$$?; cat build/model/trim_map_$(CORNER).log; exit $$status
duty: fit
	$(PYTHON) -m cuarta.records duty $(RECORD_INPUTS) --out build/records/duty_$(CORNER) \
		> build/model/duty_$(CORNER).log 2>&1; status=$$?; cat build/model/duty_$(CORNER).log; exit $$status

# the datasheet's curves from the last whole sign-off run, named by RUN_NAME at each plot's foot
RUN_NAME ?= signoff run signoff/cuarta.toml, extracted core with the other blocks as schematics
plots:
	$(PYTHON) doc/plot_curves.py build/signoff/cuarta/spec doc --run "$(RUN_NAME)"

# the core's layout from the kit's device generators, GDS and .mag under build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/cuarta_core.gds
build/layout/cuarta_core.gds: layout/cuarta_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > magic.log 2>&1 < /dev/null
	test -s $@ || { tail -20 build/layout/magic.log; false; }

# a small picture of it for the documents
layout-png: layout
	$(PYTHON_EXE) doc/plot_layout.py build/layout/cuarta_core.gds doc/cuarta_core_layout.png

clean:
	rm -rf build spec
