PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff pending model-bench model-test

sim:
	$(SIGNOFF) sim signoff/wattkin.toml function --corner tt

test: pytest model-test gds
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
	$(PYTHON) -m wkmeas.model

# the model's self-checking bench in Icarus
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/wattkin_tb.vvp model/wattkin_checks.sv model/wattkin.sv model/wattkin_tb.sv
	vvp -n build/model/wattkin_tb.vvp

.PHONY: gds layout-png crossings poly-tc startup-cases efficiency-map

gds:
	$(PYTHON_EXE) layout/wk_pump.py

layout-png: gds
	$(PYTHON_EXE) layout/plot.py

# the crossings of process, passives, supply and temperature, run once outside CI; the figures go
# into doc/crossings.md
crossings: gds
	JOBS=$${JOBS:-8} crossings/run.sh

# the crossing with the poly's temperature coefficient, run outside CI two at a time (JOBS),
# with every run under build/poly_tc
poly-tc: gds
	$(PYTHON) crossings/poly_tc.py

# the 3 ms cell ramp and the shadow to 0.25 V at each corner, run once outside CI
startup-cases: gds
	JOBS=$${JOBS:-6} crossings/startup_cases.sh

# the model bench at each corner, then the model swept over VIN and load; writes
# doc/efficiency_map.png and benches/peak_points.sp
efficiency-map: gds
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@mkdir -p build/map; rm -rf build/map/*; pids=""; \
	for corner in tt slow_cold fast_hot; do \
		$(SIGNOFF) sim signoff/wattkin.toml model --corner $$corner --samples 0 --out build/map/$$corner > build/map/$$corner.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done
	$(PYTHON) model/efficiency_map.py > build/map/peak.txt && cat build/map/peak.txt

