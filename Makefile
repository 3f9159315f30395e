CORNER ?= tt
LP ?= 0
CONFIG := signoff/hunt_switch.toml
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/hunt_switch.limits.toml | head -4)
PYTHON ?= python3
STAMP := build/.setup
GDS := build/gds/swcore.gds
EXTRACTED := build/extracted/swcore.spice
BALUN_GDS := build/gds/balun.gds
OUTSW_GDS := build/gds/outsw.gds
TABLES := build/tables/.done
SHELL := /bin/bash
# one BLAS thread a process, since many simulations and model runs share the cores
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
.SHELLFLAGS := -o pipefail -c

.PHONY: setup tables budget bench wake rfgap idle pd cm loop startup balun check layout plot pex model datasheet \
	balun-netlist \
	corner crossings seeds supply zvs-scan

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2 ;; esac

$(TABLES): $(STAMP) hunt_switch/tables.py hunt_switch/cells.py cells/swcore.spice signoff/hunt_switch.limits.toml
	$(PYTHON) -m hunt_switch.tables --out build/tables
	touch $@

tables: $(TABLES)

# tt and slow_hot unless CORNER is given
BUDGET_CORNERS := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt slow_hot)

budget: corner $(TABLES) $(EXTRACTED)
	$(PYTHON) -m hunt_switch.budget --tables build/tables --corner $(BUDGET_CORNERS)

# LP=1 for the lower setting
bench: corner $(STAMP)
	signoff sim $(CONFIG) pa --corner $(CORNER) --samples 0 --at lp=$(LP) | grep -E '^pa ' \
	  | sed 's/^pa [^:]*: //' | tr ',' '\n' | sed 's/^ *//' \
	  | grep -E 'pout_dbm|pae_pct|h2_dbc|h3_dbc|idd_ma|pdc_mw|not settled|exited|error'

wake rfgap idle pd cm loop startup balun: corner $(STAMP)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# OUTSIDE CI
JOBS ?= 4

crossings: $(STAMP)
	$(PYTHON) -m hunt_switch.sweeps crossings --jobs $(JOBS)

seeds: $(STAMP)
	$(PYTHON) -m hunt_switch.sweeps seeds --corner slow_cold --jobs $(JOBS)

# output power and PAE against supply in both settings at tt (doc/supply.md)
supply: $(STAMP)
	$(PYTHON) -m hunt_switch.sweeps supply --jobs 3

# the model's drain at switch turn-on, one knob at a time, on the runs of make model at CORNER
zvs-scan: corner $(STAMP) | build/model/$(CORNER)/spec/model/$(CORNER)/model.json
	$(PYTHON) -m model.scan --corner $(CORNER)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# LAYOUT
$(GDS): $(STAMP) layout/swcore.py hunt_switch/cells.py cells/swcore.spice
	$(PYTHON) layout/swcore.py --out $@

$(OUTSW_GDS): $(STAMP) layout/outsw.py layout/swcore.py hunt_switch/cells.py cells/outsw.spice
	$(PYTHON) layout/outsw.py --out $@

$(BALUN_GDS): $(STAMP) layout/balun.py layout/swcore.py hunt_switch/balun_geometry.py hunt_switch/winding.py \
		hunt_switch/cells.py cells/swcore.spice
	$(PYTHON) layout/balun.py --out $@

# The balun netlist is generated from the drawn geometry and committed.
balun-netlist: $(STAMP)
	$(PYTHON) -m hunt_switch.balun_netlist --out cells/balun.spice

layout: $(GDS) $(BALUN_GDS) $(OUTSW_GDS)

$(EXTRACTED): $(GDS)
	signoff extract signoff/swcore.toml swcore

plot: $(GDS) $(BALUN_GDS)
	$(PYTHON) layout/plot.py --gds $(GDS) --out doc/swcore.png
	$(PYTHON) layout/plot.py --gds $(BALUN_GDS) --out doc/balun.png --cell balun

# core sign-off, then the top-level benches on its extraction
pex: corner $(GDS)
	signoff run signoff/swcore.toml
	@for bench in pa wake cm; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 --out build/pex/$$bench-$(CORNER) || exit 1; \
	done

# The tests and the short configurations run beside the long one, each into its own log under
# build/check, printed once all have ended; the long one prints as it goes. Any failure fails.
LONG_CONFIG := signoff/hunt_switch.toml
SHORT_CONFIGS := $(filter-out $(LONG_CONFIG),$(CONFIGS))
CHECK_LOGS := build/check
check: $(STAMP) $(EXTRACTED) $(BALUN_GDS) $(OUTSW_GDS)
	@rm -rf $(CHECK_LOGS); mkdir -p $(CHECK_LOGS); \
	$(PYTHON) -m pytest -q tests > $(CHECK_LOGS)/pytest.log 2>&1 & pids="$$!"; \
	for config in $(SHORT_CONFIGS); do \
	  signoff run $$config > $(CHECK_LOGS)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "signoff run $(LONG_CONFIG)"; status=0; signoff run $(LONG_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "$(PYTHON) -m pytest -q tests"; cat $(CHECK_LOGS)/pytest.log; \
	for config in $(SHORT_CONFIGS); do \
	  echo "signoff run $$config"; cat $(CHECK_LOGS)/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# MODEL
# The model bench simulates its own switch, driver, balun and pa runs at CORNER.
model: corner $(STAMP)
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)
	@cat build/model/$(CORNER)/spec/model/$(CORNER)/model.txt

# DATASHEET
# The sign-off reports and model records are made only where missing, since a whole signoff
# run takes about 35 minutes; rerun make check or make model to renew them.
REPORTS := build/signoff/hunt_switch/report.json build/signoff/swcore/report.json build/signoff/outsw/report.json
RECORDS := $(foreach corner,$(CORNERS),build/model/$(corner)/spec/model/$(corner)/model.json)

$(REPORTS): | $(STAMP) $(EXTRACTED) $(OUTSW_GDS)
	signoff run signoff/$(word 3,$(subst /, ,$@)).toml; test -f $@

# A record stands once written: signoff sim exits 1 when a row misses at that corner (the model
# rows are judged at tt alone), and the datasheet prints every corner's figures.
$(RECORDS): | $(STAMP)
	signoff sim $(CONFIG) model --corner $(word 3,$(subst /, ,$@)) --samples 0 \
	  --out build/model/$(word 3,$(subst /, ,$@)); test -f $@

datasheet: $(TABLES) $(EXTRACTED) $(REPORTS) $(RECORDS)
	$(PYTHON) -m hunt_switch.datasheet
