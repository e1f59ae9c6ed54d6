PYTHON ?= python3
BUILD ?= build

.PHONY: check test gates characterize characterize-full montecarlo montecarlo-full pairs pairs-full pocv paths mapping liberty signoff pending clean

check: test gates montecarlo pairs characterize pocv mapping paths signoff

test:
	@echo "== tests at $$(date -u +%T) =="
	$(PYTHON) -m pytest -q

gates:
	@echo "== gates at $$(date -u +%T) =="
	$(PYTHON) -m heskew.pending signoff/pending

# The fixed sample of decks/sample.toml afresh on the committed grids, the other states from lib/
characterize:
	@echo "== characterize at $$(date -u +%T) =="
	$(PYTHON) -m heskew.cli --build $(BUILD) characterize --grids lib/grids.toml --sample decks/sample.toml

# Sizing, refinement and every arc state, which writes $(BUILD)/grids.toml for lib/grids.toml
characterize-full:
	$(PYTHON) -m heskew.cli --build $(BUILD) characterize

# Residual and held-out gates on the committed moments, and the committed inv_8 decks at 0.9 V again
montecarlo:
	@echo "== montecarlo at $$(date -u +%T) =="
	$(PYTHON) -m heskew.cli --build $(BUILD) montecarlo-check

# Samples, moments and fits of every state not yet in moments/, and the held-out runs, named by RUN
montecarlo-full:
	$(PYTHON) -m heskew.cli --build $(BUILD) montecarlo --run $(RUN)

# The stage sigma study's committed points within 10% of the coupled pair's sigma, or their receiver states listed
pairs:
	@echo "== pairs at $$(date -u +%T) =="
	$(PYTHON) -m heskew.cli --build $(BUILD) pairs-check

# The stage sigma study against the coupled pair at every corner, named by RUN, into moments/coupled.csv
pairs-full:
	$(PYTHON) -m heskew.coupled --build $(BUILD) --run $(RUN)

# OpenSTA in skew_normal mode on the fresh Liberty against a hand calculation from the moments file
pocv:
	@echo "== pocv at $$(date -u +%T) =="
	$(PYTHON) -m heskew.cli --build $(BUILD) pocv

# OpenSTA on the fresh Liberty against the transistor-level probe paths, 10% a timed path
paths:
	@echo "== paths at $$(date -u +%T) =="
	$(PYTHON) -m heskew.cli --build $(BUILD) paths

# Yosys maps a small adder onto each fresh Liberty file and proves it equal to the RTL
mapping:
	@echo "== mapping at $$(date -u +%T) =="
	$(PYTHON) -m heskew.mapping --build $(BUILD) $(BUILD)/lib/heskew__*.lib

liberty:
	$(PYTHON) -m heskew.cli --build $(BUILD) liberty

# signoff exits 0 on SIGNOFF OPEN, so its last line is read as well
signoff:
	@echo "== signoff at $$(date -u +%T) =="
	@mkdir -p $(BUILD)
	@signoff run signoff/heskew.toml > $(BUILD)/signoff.log 2>&1; status=$$?; cat $(BUILD)/signoff.log; \
	last=$$(tail -n 1 $(BUILD)/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; *) echo "signoff ended: $$last"; exit 1 ;; esac

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
