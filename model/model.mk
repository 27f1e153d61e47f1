MODEL_CORNERS := tt slow fast sf fs
MODEL_TEMPS := 0,27,55,85
MODEL_JOBS ?= 2
MODEL_SWEEP := build/model/sweep
MODEL_SOURCES := $(wildcard model/*.py model/*.sp) benches/column_rig.spice $(wildcard benches/*.ctl) \
	$(wildcard spice/*.spice) signoff/hilgem.toml

.PHONY: model-temperature model-refresh model-plots model-lognormal

# The model's block simulations at every corner and four temperatures, without the retention deck.
# model_agreement is not measured then and sim exits 1, so its status is not used; report.py refuses
# a run folder whose tables are missing.
$(MODEL_SWEEP)/done: $(MODEL_SOURCES) build/gds/gc_column.gds
	for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/hilgem.toml model --corner $$corner --at temp=$(MODEL_TEMPS) \
	        -D model_transistors=skip -j $(MODEL_JOBS) --out $(MODEL_SWEEP)/$$corner || true; \
	done
	python3 model/report.py temperature $(MODEL_SWEEP) > /dev/null
	touch $@

# retention against temperature at each corner
model-temperature: $(MODEL_SWEEP)/done
	python3 model/report.py temperature $(MODEL_SWEEP)

# read-error probability against refresh interval at each corner's own temperature
model-refresh: $(MODEL_SWEEP)/done
	python3 model/report.py refresh $(MODEL_SWEEP)

model-plots: $(MODEL_SWEEP)/done
	@python3 -c "import matplotlib" 2>/dev/null || { echo "model-plots needs matplotlib for python3"; exit 1; }
	python3 model/report.py plots $(MODEL_SWEEP) --out doc --command "make model-plots"

# 30 mismatch runs of the retention deck at fast against the model's bits, about two CPU-hours.
# As in the sweep, the exit status of sim is not used, and report.py refuses missing values.
model-lognormal: build/gds/gc_column.gds
	signoff sim signoff/hilgem.toml retention --corner fast -j $(MODEL_JOBS) --out build/model/lognormal || true
	signoff sim signoff/hilgem.toml model --corner fast -D model_transistors=skip -j 1 \
	    --out build/model/lognormal_model || true
	python3 model/report.py lognormal build/model/lognormal_model \
	    --values build/model/lognormal/spec/values.csv --out doc --command "make model-lognormal"
