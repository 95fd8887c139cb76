# hydrofeed-ring-pll

PYTHON ?= python3
# the klayout module comes with the EDA install's Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG = signoff/pll.toml
# every configuration in signoff/, the locked limits files aside
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS = build/signoff/pll.sim.loop/spec
MODEL_RUN = build/signoff/pll.sim.model
TUNING_RUN = build/signoff/pll.sim.tuning
COMPARE_RUN = build/signoff/pll_studies.sim.compare
# the commit that a run is made at, taken before it starts, for its plots
STAMP = commit=$$($(PYTHON) tools/run_stamp.py)

.PHONY: setup test check signoff loop loopstep ring buffer divider preset bias noise temperature model pump phase-noise cold-start tuning datasheet-plots cosim gds layout-image crossings flow ring-noise compare loop-vmode

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# the CPU total covers the tests and every signoff bench, and must stay under 180 CPU-minutes
test: setup
	$(PYTHON) tools/cpu_total.py $(MAKE) --no-print-directory check signoff

check:
	$(PYTHON) -m pytest -q tests

signoff: gds
	cat signoff/pending
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the loop bench's settling and transistor runs in vmode (doc/notes/loop-vmode.md), tt unless CORNER is given
CORNER ?= tt
loop-vmode: setup gds
	signoff sim studies/pll.toml loop_vmode --corner $(CORNER)

# whole loop at tt, with the lock-transient plot
# The plot is drawn even when signoff sim fails, and the target then names the rows that were not met.
loop: setup gds
	$(STAMP) || exit 1; status=0; signoff sim $(CONFIG) loop --corner tt || status=$$?; \
	$(PYTHON) benches/lock_plot.py $(RUNS) doc/img/lock_tt.png "make $@ at $$commit" || status=1; \
	exit $$status

# open-loop step runs at every corner (doc/notes/loop-step.md)
loopstep: setup gds
	for corner in tt ss ff; do signoff sim $(CONFIG) loopstep --corner $$corner || exit 1; done

ring buffer divider preset bias noise temperature model pump: setup gds
	signoff sim $(CONFIG) $@ --corner tt

# plots from the model and tuning runs, each naming the target and the commit in $$commit
DRAW_PHASE_NOISE = for corner in tt ss; do \
	  $(PYTHON) benches/phase_noise_plot.py $(MODEL_RUN) doc/img/phase_noise_$$corner.png \
	    --corner $$corner --target "make $@" --commit $$commit || exit 1; \
	done
DRAW_COLD_START = $(PYTHON) benches/cold_start_plot.py $(MODEL_RUN) doc/img/cold_start_tt.png \
	  --corner tt --target "make $@" --commit $$commit
DRAW_TUNING = $(PYTHON) benches/tuning_plot.py plot $(TUNING_RUN) doc/img/tuning_corners.png \
	  --target "make $@" --commit $$commit

# model bench at tt and ss, with the phase-noise plots by source
phase-noise: setup gds
	$(STAMP) && signoff sim $(CONFIG) model --corner tt,ss && $(DRAW_PHASE_NOISE)

# model bench at tt, with the cold start to lock at N = 15
cold-start: setup gds
	$(STAMP) && signoff sim $(CONFIG) model --corner tt && $(DRAW_COLD_START)

# tuning bench at every corner on the extracted ring, with its plot
tuning: setup gds
	$(STAMP) && signoff sim $(CONFIG) tuning --corner tt,ss,ff && $(DRAW_TUNING)

# every datasheet plot, from one model run at tt and ss and one tuning run
datasheet-plots: setup gds
	$(STAMP) && signoff sim $(CONFIG) model --corner tt,ss && \
	signoff sim $(CONFIG) tuning --corner tt,ss,ff && \
	$(DRAW_PHASE_NOISE) && $(DRAW_COLD_START) && $(DRAW_TUNING)

# ring at tt with seeded device noise, against the jitter estimate's ring term (doc/notes/jitter-estimate.md)
# BAND and VCTRL (both or neither) skip the band search, and PERIODS sets the record's length.
ring-noise: setup gds
	RING_NOISE_BAND=$(BAND) RING_NOISE_VCTRL=$(VCTRL) RING_NOISE_PERIODS=$(PERIODS) \
	  signoff sim $(CONFIG) ring_noise --corner tt

# the current feed against vmode at tt and ss, and doc/img/mode_phase_noise.png (doc/notes/mode-comparison.md)
compare: setup gds
	$(STAMP) && signoff sim -j 2 studies/pll.toml compare --corner tt,ss && \
	$(PYTHON) benches/mode_noise_plot.py $(COMPARE_RUN) doc/img/mode_phase_noise.png --corners tt ss \
	  --target "make $@" --commit $$commit

# logic and bring-up code as build/cosim/pll_cosim.so, then the harness smoke run
cosim:
	$(PYTHON) firmware/cosim_smoke.py build/cosim

# logic through the stock OpenROAD flow (benches/flow.py)
flow:
	signoff sim $(CONFIG) flow

# ring core layout, drawn afresh each time (about a second), then its picture for the docs
gds:
	$(LAYOUT_PYTHON) layout/ring_osc.py build/gds/ring_osc.gds

layout-image: gds
	$(STAMP) && $(LAYOUT_PYTHON) layout/plot.py build/gds/ring_osc.gds doc/img/ring_osc_layout.png "make $@ at $$commit"

# each block's shortest bench at the crossings outside the sign-off corners (doc/crossings.md)
crossings: setup gds
	$(PYTHON) tools/crossings.py -j 4
