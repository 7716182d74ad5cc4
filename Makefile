PYTHON ?= python3
CONFIG := signoff/mdll.toml
SIM := build/signoff/mdll.sim
PLOTS := doc/plots

.PHONY: setup kit test line loop plots crossings signoff clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# MODEL HEADERS AND START-UP FILE FOR THE BLOCK TESTBENCHES
kit:
	bash scripts/kit.sh

test: setup
	$(PYTHON) -m pytest -q tests

# LINE SWEEP AT THE TYPICAL CORNER
line: setup
	signoff sim $(CONFIG) blocks --corner tt_27C
	$(PYTHON) -m mdllclock.plots tuning $(SIM).blocks/spec/blocks/tt_27C/tuning.csv $(PLOTS)/tuning_tt_27C.png

# CLOSED LOOP AT THE TYPICAL CORNER
loop: setup
	signoff sim $(CONFIG) loop --corner tt_27C
	$(PYTHON) -m mdllclock.plots lock $(SIM).loop/spec/loop/tt_27C/loop.txt $(PLOTS)/lock_tt_27C.png --n 8 --edge fall --lag 1.0417e-10 --start 9e-9

plots: line loop

# EACH BLOCK'S SHORTEST BENCH AT THE CROSSINGS, OUTSIDE CI
crossings: setup kit
	$(PYTHON) -m mdllclock.crossings --jobs 4

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
