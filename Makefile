# ---------------------------------------------------------------------------
# Makefile  lane runs, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON   := .venv/bin/python
CORNER   ?= tt
WIRE     ?= 1
RATE     ?= 10
WEAK     ?= 80

.PHONY: lane check plots offset budget yield wireload

.venv/ready: 
	python3 -m venv .venv
	.venv/bin/pip install --quiet numpy scipy matplotlib pytest
	touch $@

# transistor lane, two bursts
lane: .venv/ready
	$(PYTHON) -m hohen_burst.lane --corner $(CORNER) --wire $(WIRE) --weak $(WEAK) --rate $(RATE)

# unit tests, then the whole sign-off
check: .venv/ready
	.venv/bin/pytest -q tests
	signoff run signoff/hohen-burst.toml

# committed plots
plots: .venv/ready
	$(PYTHON) -m hohen_burst.channel --plot doc/plots/channel_loss.png --folder build/channel
	$(PYTHON) -m hohen_burst.plots --eye doc/plots/eye_tt.png

offset budget yield wireload:
	@echo "make $@: not built yet" >&2
	@exit 1
