PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff pending model-bench

sim:
	$(SIGNOFF) sim signoff/wattkin.toml function --corner tt

test: pytest gds
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

model-bench:
	@echo "model-bench: the behavioural model is not built yet" >&2; exit 1

.PHONY: gds layout-png crossings

gds:
	$(PYTHON_EXE) layout/wk_pump.py

layout-png: gds
	$(PYTHON_EXE) layout/plot.py

# the crossings of process, passives, supply and temperature, run once outside CI; the figures go
# into doc/crossings.md
crossings: gds
	JOBS=$${JOBS:-8} crossings/run.sh
