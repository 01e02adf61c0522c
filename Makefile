# FLARE-BANK: main job and tests
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/flare_bank.toml
TYPICAL := tt_1v20_27C

.PHONY: all pattern decks check-decks test pending clean

all: pattern

# main job: checkerboard pattern at the typical corner, with every word read back
pattern: decks
	$(SIGNOFF) sim $(CONFIG) pattern --corner $(TYPICAL)

decks:
	$(PYTHON) benches/gen_decks.py

# the whole-macro decks are generated; a committed deck that differs from its generator fails
check-decks: decks
	git diff --exit-code --stat -- benches/

test: check-decks
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending (rows not met and parts not built yet):"
	@cat signoff/pending

clean:
	rm -rf build
