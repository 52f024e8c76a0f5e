# cfamp: gain-boosted capacitive-feedback sensor amplifier on IHP SG13G2.
#   make            set up, run every bench at the typical corner, print the results table
#   make test       set up, run the tests, then `signoff run` whole on each configuration in
#                   signoff/, then print the pending list
#   make op CORNER=ss_cold    operating-point report (regions, saturation margins, nodes)
#   make gmid CORNER=tt       gm/ID tables into build/gmid (not committed)
#   make inn                  the study of the node inn at the five corners
#   make nodeset              regenerate benches/nodeset*.inc (the benches' starting guess) after a circuit change
PYTHON  ?= python3
CORNER  ?= tt
BENCHES := openloop swing closedloop sine step noise loop boostloop supply
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup benches test unit signoff pending op gmid inn nodeset clean

all: setup benches

setup:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "the ihp-sg13g2 kit is missing under PDK_ROOT"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

benches:
	@# signoff sim exits non-zero when a row is missed: the table says which; a run that could not
	@# make its table fails here.
	-signoff sim signoff/cfamp.toml $(BENCHES) --corner $(CORNER) --samples 0 -j 2 --out build/signoff/cfamp.sim
	@test -s build/signoff/cfamp.sim/spec/table.md || { echo "no results table: the benches did not run"; exit 1; }
	@echo; echo "Results at $(CORNER) (schematic; signoff sim of each bench, build/signoff/cfamp.sim):"
	@cat build/signoff/cfamp.sim/spec/table.md

test: setup unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (not met or not built yet)"; cat signoff/pending

op:
	$(PYTHON) tools/opreport.py --corner $(CORNER)

gmid:
	$(PYTHON) tools/gmid.py --corner $(CORNER)

inn:
	$(PYTHON) tools/inn_study.py

nodeset:
	$(PYTHON) tools/nodeset.py

clean:
	rm -rf build
