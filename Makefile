PYTHON ?= python3
CORNER ?= tt
JOBS ?= 4
LOOP_RUNS ?= build/signoff/pll.sim.loop/spec/loop
MODEL_RUN ?= model

.PHONY: setup loop loop-full tune model logic vco-start sampler deadzone test unit blocks crossings model-crossings plot

setup:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# one bench of the sign-off configuration at one corner, with no mismatch samples
loop model vco-start sampler deadzone: setup
	signoff sim signoff/pll.toml $(subst -,_,$@) --corner $(CORNER) --samples 0

# the tuning runs of bench model alone
tune: setup
	MODEL_RUN=tune signoff sim signoff/pll.toml model --corner $(CORNER)

logic: setup
	signoff sim signoff/pll.toml logic

# whole transistor loop at one corner in place of the split run, outside CI
loop-full: setup
	LOOP_RUN=full signoff sim signoff/pll.toml loop --corner $(CORNER)

unit: setup
	$(PYTHON) -m pytest -q tests

test: unit
	signoff run signoff/pll.toml

# block benches at tt, logs in build/blocks/run
blocks:
	mkdir -p build/blocks/run
	ls benches/blocks/*.spice | xargs -P $(JOBS) -I{} sh -c \
		'log=build/blocks/run/$$(basename {} .spice).log; ngspice -b {} > $$log 2>&1 || { echo "failed: {}"; exit 255; }'
	grep -H -E '^[a-z_0-9]+ = ' build/blocks/run/*.log

# every block bench at the crossings of supply, temperature and process, outside CI
crossings:
	$(PYTHON) benches/crossings.py --out build/crossings/all --jobs $(JOBS)

# the whole of bench model at the four crossings, one crossing at a time, outside CI
model-crossings:
	$(PYTHON) benches/crossings.py --bench model --crossing ss_cold --crossing ff_hot \
		--crossing ss_rescap_low --crossing ff_rescap_high --jobs 1 --out build/crossings/$(MODEL_RUN)

# lock transients of the last loop runs at every corner, model against transistors
plot:
	$(PYTHON) benches/plot_lock.py doc/lock_corners.png tt=$(LOOP_RUNS)/tt ss=$(LOOP_RUNS)/ss ff=$(LOOP_RUNS)/ff
