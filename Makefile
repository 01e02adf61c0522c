# FLARE-BANK: main job and tests
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/flare_bank.toml
TYPICAL := tt_1v20_27C

.PHONY: all pattern decks check-decks test pending budget clean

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

# the error budget's block figures at every corner, without mismatch (doc/error_budget.md)
CORNERS := tt_1v20_27C,ss_1v08_m40C,ff_1v32_105C,sf_1v08_m40C,fs_1v08_105C
budget:
	$(SIGNOFF) sim $(CONFIG) budget split --corner $(CORNERS) --samples 0

clean:
	rm -rf build
