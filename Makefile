PYTHON ?= python3
CONFIG := signoff/mdll.toml
SIM := build/signoff/mdll.sim
PLOTS := doc/plots

.PHONY: setup kit test line loop agreement logic plots lock-plots jitter crossings drift tables signoff clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# MODEL HEADERS AND START-UP FILE FOR THE BLOCK TESTBENCHES
kit:
	bash scripts/kit.sh

test: setup
	$(PYTHON) -m pytest -q tests

# THE BLOCKS BENCH AT THE TYPICAL CORNER, WITH THE MODEL RUNS, AND ITS TUNING PLOT
line: setup
	signoff sim $(CONFIG) blocks --corner tt_27C
	$(PYTHON) -m mdllclock.plots tuning $(SIM).blocks/spec/blocks/tt_27C/tuning.csv $(PLOTS)/tuning_tt_27C.png

# CLOSED LOOP AT THE TYPICAL CORNER
# The plot is drawn whatever the rows say. The last lines say whether the loop locked and which rows
# the sign-off command found met, and the exit status is that of the lock.
loop: setup
	mkdir -p build
	signoff sim $(CONFIG) loop --corner tt_27C 2>&1 | tee build/loop_tt_27C.log
	@status=0; \
	$(PYTHON) -m mdllclock.plots lock $(SIM).loop/spec/loop/tt_27C/loop.txt $(PLOTS)/lock_tt_27C.png \
		$(LOCK_OPTIONS) --require-lock || status=$$?; \
	$(PYTHON) -m mdllclock.summary build/loop_tt_27C.log; \
	exit $$status

# AGREEMENT OF MODEL AND TRANSISTORS AFTER A PHASE STEP, OUTSIDE CI
AGREEMENT_CORNER := ss_125C
agreement: setup
	MDLL_AGREEMENT=1 signoff sim $(CONFIG) loop --corner $(AGREEMENT_CORNER) \
		--out build/signoff/agreement_$(AGREEMENT_CORNER) 2>&1 | tee build/agreement_$(AGREEMENT_CORNER).log

# LOGIC: RESET TEST IN ICARUS AND THE COCOTB BENCH AROUND THE TYPICAL MODEL
logic: setup
	$(PYTHON) -m mdllclock.logic all

plots: line loop

# LOCK TRANSIENT OF EVERY CORNER FROM THE LAST WHOLE SIGN-OFF RUN
RUN := build/signoff/mdll/spec
LOCK_OPTIONS := --n 8 --edge fall --lag 1.0417e-10 --start 9e-9
lock-plots: setup
	for corner in tt_27C ss_125C ff_m40C; do \
		$(PYTHON) -m mdllclock.plots lock $(RUN)/loop/$$corner/loop.txt $(PLOTS)/lock_$$corner.png $(LOCK_OPTIONS) || exit 1; \
	done

# JITTER ESTIMATE AND PHASE NOISE BY SOURCE AT THE TYPICAL CORNER, OUTSIDE CI
jitter: setup kit
	$(PYTHON) -m mdllclock.jitter run --corner tt_27C
	$(PYTHON) -m mdllclock.jitter plot build/jitter/tt_27C $(PLOTS)/phase_noise_tt_27C.png

# DETECTOR AND PUMP OFFSET OVER TEMPERATURE WITH TRIM FROZEN, OUTSIDE CI
drift: setup kit
	$(PYTHON) -m mdllclock.drift

# EACH BLOCK'S SHORTEST BENCH AT THE CROSSINGS, OUTSIDE CI
crossings: setup kit
	$(PYTHON) -m mdllclock.crossings --jobs 4

# CML GATE DELAY AND HV MOS GM/ID TABLES, OUTSIDE CI
tables: setup kit
	$(PYTHON) -m mdllclock.tables --jobs 2

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
