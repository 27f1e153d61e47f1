SHELL := /bin/bash
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
GENERATED := spice/gc_column.spice spice/gc_column_est.spice spice/hilgem_core.spice spice/hilgem.spice benches/checkerboard_ic.spice benches/latch_ic_function.spice benches/latch_ic_host.spice benches/power_macro.spice

include synth/synth.mk
include layout/layout.mk
include crossings/crossings.mk
include flow/flow.mk
include model/model.mk

.PHONY: all build generated check-generated sim test unit signoff clean datasheet-plots

all: build

build: check-generated synth cosim layout

# committed netlists typed out by the generator must match it
check-generated:
	mkdir -p build/generated
	python3 scripts/gen_netlists.py build/generated
	for file in $(GENERATED); do diff -u $$file build/generated/$$(basename $$file); done

generated:
	python3 scripts/gen_netlists.py spice benches

# checkerboard and inverse on the whole macro, typical corner
sim: build
	signoff sim signoff/hilgem.toml function --corner tt

unit:
	python3 -m pytest tests -q

signoff: build
	for config in $(SIGNOFF_CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    TIMEFORMAT="$$config: %R s wall, %U s user CPU, %S s system CPU"; \
	    time signoff run $$config || exit 1; \
	done

# the bench times and the open items are printed whether or not the sign-off passed
test: unit
	status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	python3 scripts/bench_times.py build/signoff/hilgem/spec || status=1; \
	cat signoff/pending; \
	exit $$status

# access waveform at slow and a held 1 at fast, for the datasheet
datasheet-plots: build
	signoff sim signoff/hilgem.toml access --corner slow -j 1 --out build/datasheet/access
	python3 scripts/plot_datasheet.py access build/datasheet/access/spec/access/slow/access.raw doc/access_slow.png
	signoff sim signoff/hilgem.toml retention --corner fast --samples 0 -j 1 --out build/datasheet/retention
	python3 scripts/plot_datasheet.py held-one build/datasheet/retention/spec/retention/fast_temp_85/probes.txt doc/held_one_fast.png

clean:
	rm -rf build
