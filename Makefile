# FLARE-BANK: main job and tests
SIGNOFF ?= signoff
PYTHON ?= python3
# the layout script needs the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/flare_bank.toml
ARRAY_CONFIG := signoff/flare_bank_array.toml
TYPICAL := tt_1v20_27C

.PHONY: all gds pattern decks check-decks test pending budget crossings clean

all: gds pattern

# drawn core: fb_array with its replica column, from the klayout.db script
GDS := build/gds/fb_array.gds
gds: $(GDS)
$(GDS): layout/fb_array.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/fb_array.py $@

# main job: checkerboard pattern at the typical corner, with every word read back
pattern: decks gds
	$(SIGNOFF) sim $(CONFIG) pattern --corner $(TYPICAL)

decks:
	$(PYTHON) benches/gen_decks.py
	$(PYTHON) benches/gen_setup_hold.py
	$(PYTHON) benches/gen_write_slack.py

# the whole-macro decks are generated; a committed deck that differs from its generator fails
check-decks: decks
	git diff --exit-code --stat -- benches/

test: check-decks gds
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(ARRAY_CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending (rows not met and parts not built yet):"
	@cat signoff/pending

# the error budget's block figures at every corner, without mismatch (doc/error_budget.md)
CORNERS := tt_1v20_27C,ss_1v08_m40C,ff_1v32_105C,sf_1v08_m40C,fs_1v08_105C
budget:
	$(SIGNOFF) sim $(CONFIG) budget split --corner $(CORNERS) --samples 0

# each block's shortest bench at the crossings of the ranges, outside CI (doc/corner_crossings.md)
crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
