PYTHON ?= python3
CORNER ?= tt

.PHONY: setup loop test unit signoff blocks plot

setup:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# closed transistor loop at one corner
loop: setup
	signoff sim signoff/pll.toml loop --corner $(CORNER)

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pll.toml

test: unit
	signoff run signoff/pll.toml

# block benches, each on its own at tt
blocks:
	mkdir -p build/blocks/run
	for deck in benches/blocks/*.spice; do \
		echo "== $$deck"; ngspice -b $$deck > build/blocks/run/$$(basename $$deck .spice).log 2>&1 || exit 1; \
		grep -E '^[a-z_0-9]+ *= ' build/blocks/run/$$(basename $$deck .spice).log; \
	done

plot:
	$(PYTHON) benches/plot_lock.py build/signoff/pll/spec/loop/tt/phase.csv doc/lock_tt.png
