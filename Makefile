# cfamp on IHP SG13G2
PYTHON  ?= python3
CORNER  ?= tt
JOBS    ?= 2
BENCHES := openloop swing closedloop sine step noise loop boostloop supply powerup overload supervisor cascode model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup layout rules benches test unit signoff pending op headroom gmid nodeset model model-sweep model-mc noise-mc datasheet clean

# set up, draw, every bench at one corner, results table
all: setup layout benches

setup:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "the ihp-sg13g2 kit is missing under PDK_ROOT"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest, gdstk, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# core and fbnet into build/layout (never committed)
layout:
	$(PYTHON) layout/draw.py --out build/layout

# the project's own measure of LU.b and wide-metal spacing
rules: layout
	$(PYTHON) layout/rules.py build/layout/*.gds

benches:
	@# signoff sim exits non-zero when a row is missed: the table says which; a run that could not
	@# make its table fails here.
	-signoff sim signoff/cfamp.toml $(BENCHES) --corner $(CORNER) --samples 0 -j 2 --out build/signoff/cfamp.sim
	@test -s build/signoff/cfamp.sim/spec/table.md || { echo "no results table: the benches did not run"; exit 1; }
	@echo; echo "Results at $(CORNER) (signoff sim of each bench; core and fbnet extracted, build/signoff/cfamp.sim):"
	@cat build/signoff/cfamp.sim/spec/table.md

# unit tests, rules, signoff run on every configuration, pending list
test: setup unit rules headroom signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# every configuration runs; the target fails after them if any failed
signoff: layout
	@bad=""; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || bad="$$bad $$c"; done; \
	test -z "$$bad" || { echo "signoff failed:$$bad"; exit 1; }

pending:
	@echo "== signoff/pending (not met or not built yet)"; cat signoff/pending

op:
	$(PYTHON) tools/opreport.py --corner $(CORNER)

# the input pair's well bias and margins at the five corners and fast-cold 1.08 V (R22); the
# output stack's bottom at out_dc - 100 mV (R28); boost_p's pair offset at 3 sigma (R29)
headroom:
	$(PYTHON) tools/opreport.py --headroom

gmid:
	$(PYTHON) tools/gmid.py --corner $(CORNER)

# the benches' starting guess, after a circuit change
nodeset:
	$(PYTHON) tools/nodeset.py

# the Python model on block runs beside the transistors' gain error, at one corner
model: layout
	signoff sim signoff/cfamp.toml model --corner $(CORNER) --samples 0 -j 2 --out build/model

# records, not CI: the model over supply and temperature at tt, and over 200 mismatch samples
model-sweep: layout
	-signoff sim signoff/cfamp.toml model --corner tt --samples 0 --at vdd=1.08,1.2,1.32 --at temp=-20,27,85 -j 2 --out build/model-sweep
	$(PYTHON) model/summary.py build/model-sweep --csv build/model-sweep/model.csv

model-mc: layout
	-signoff sim signoff/cfamp.toml model --corner tt --samples 200 -j 2 --out build/model-mc
	$(PYTHON) model/summary.py build/model-mc --csv build/model-mc/model.csv

# record, not CI: the noise bench over 200 mismatch samples at tt; median, worst, the count over
# the stretch limit and the sample of the worst
noise-mc: layout
	-signoff sim signoff/cfamp.toml noise --corner tt --samples 200 -j 2 --out build/noise-mc
	$(PYTHON) model/summary.py build/noise-mc --bench noise --csv build/noise-mc/noise.csv

# plots and characteristics table of doc/datasheet.md, from runs of every bench at the five
# corners and over temperature and supply (build/datasheet); the model's histogram: PARTS=model
PARTS ?=
datasheet: setup layout
	$(PYTHON) doc/plots.py --jobs $(JOBS) $(PARTS)

clean:
	rm -rf build
