PYTHON ?= python3
BUILD ?= build

.PHONY: check test gates characterize paths liberty signoff pending clean

check: test gates characterize paths signoff

test:
	@echo "== tests at $$(date -u +%T) =="
	$(PYTHON) -m pytest -q

gates:
	@echo "== gates at $$(date -u +%T) =="
	$(PYTHON) -m heskew.pending signoff/pending

characterize:
	@echo "== characterize at $$(date -u +%T) =="
	$(PYTHON) -m heskew.cli --build $(BUILD) characterize

# OpenSTA on the fresh Liberty against the transistor-level probe paths, 10% a timed path
paths:
	@echo "== paths at $$(date -u +%T) =="
	$(PYTHON) -m heskew.cli --build $(BUILD) paths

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
