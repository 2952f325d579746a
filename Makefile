# cuarta-ref: every view from source, the project's own tests and sign-off

PYTHON ?= python3
CONFIG := signoff/cuarta.toml
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: all check test signoff typical restc sim clean

all: test

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the macro at typical: wake from EN, VREF and IREF in both ranges
typical:
	signoff sim $(CONFIG) func --corner tt

# one bench at one corner while designing, e.g. make sim BENCH=wake CORNER=ss
BENCH ?= func
CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# resistor TC of the candidate segment shapes, from the kit's typical models
restc: build/restc/run.log
build/restc/run.log: benches/restc.sp
	mkdir -p build/restc
	{ sed -n 1p $<; echo ".lib $(MODELS) tt"; sed 1d $<; } > build/restc/restc.sp
	cd build/restc && printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit && \
		SPICE_USERINIT_DIR=$$PWD ngspice -b restc.sp > run.log 2>&1
	grep -E '^(tc|tc27|r27)_' $@

clean:
	rm -rf build spec
