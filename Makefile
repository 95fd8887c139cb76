# hydrofeed-ring-pll

PYTHON ?= python3
CONFIG = signoff/pll.toml
RUNS = build/signoff/pll.sim.loop/spec

.PHONY: setup test check signoff loop loopstep ring divider preset bias tuning

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: setup check signoff

check:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	signoff run $(CONFIG)

# whole loop at tt, with the lock-transient plot
# The plot is drawn even when signoff sim fails, and the target then names the rows that were not met.
loop: setup
	status=0; signoff sim $(CONFIG) loop --corner tt || status=$$?; \
	$(PYTHON) benches/lock_plot.py $(RUNS) doc/img/lock_tt.png || status=1; \
	exit $$status

# open-loop step runs at every corner (doc/notes/loop-step.md)
loopstep: setup
	for corner in tt ss ff; do signoff sim $(CONFIG) loopstep --corner $$corner || exit 1; done

ring divider preset bias: setup
	signoff sim $(CONFIG) $@ --corner tt

tuning: setup
	$(PYTHON) benches/tuning_plot.py
