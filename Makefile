# hydrofeed-ring-pll

PYTHON ?= python3
CONFIG = signoff/pll.toml
RUNS = build/signoff/pll.sim.loop/spec

.PHONY: setup test check signoff loop ring divider preset bias tuning jitter

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: setup check signoff

check:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	signoff run $(CONFIG)

# whole loop at tt, with the lock-transient plot
loop: setup
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/lock_plot.py $(RUNS)/loop/tt doc/img/lock_tt.png

ring divider preset bias: setup
	signoff sim $(CONFIG) $@ --corner tt

tuning: setup
	$(PYTHON) benches/tuning_plot.py

# jitter estimate at ss, with the phase-noise plot
jitter: setup
	signoff sim $(CONFIG) jitter --corner ss
	$(PYTHON) benches/phase_noise_plot.py build/signoff/pll.sim.jitter/spec/jitter/ss/phase_noise.json doc/img/phase_noise_ss.png
