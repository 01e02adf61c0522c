# FLARE-BANK: main job and tests
SIGNOFF ?= signoff
PYTHON ?= python3
# the layout script needs the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/flare_bank.toml
ARRAY_CONFIG := signoff/flare_bank_array.toml
TYPICAL := tt_1v20_27C

.PHONY: all gds pattern decks check-decks test pending budget crossings model tails clean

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

# the error budget's block figures at every corner, without mismatch (doc/error_budget.md),
# and the poly wordline's lag again at the slow corner hot, where its resistance is highest
CORNERS := tt_1v20_27C,ss_1v08_m40C,ff_1v32_105C,sf_1v08_m40C,fs_1v08_105C
budget:
	$(SIGNOFF) sim $(CONFIG) budget split wl_rc --corner $(CORNERS) --samples 0
	$(SIGNOFF) sim $(CONFIG) budget wl_rc --corner ss_1v08_m40C --at temp=105 --samples 0

# the model at one corner while working: make model CORNER=sf_1v08_m40C
CORNER ?= $(TYPICAL)
model: gds
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# the model's margin tails against counted samples, outside CI (doc/tails.md); the first 50
# seeds are CI's own, so a small TAIL_SAMPLES (at least 50) tries the target quickly
TAIL_SAMPLES ?= 2000
TAIL_JOBS ?= 4
TAIL_CORNERS := fs_1v08_105C,sf_1v08_m40C
tails:
	MODEL_TAIL_SAMPLES=$(TAIL_SAMPLES) MODEL_TAIL_JOBS=$(TAIL_JOBS) $(SIGNOFF) sim $(CONFIG) tails --corner $(TAIL_CORNERS) \
		--at vdd=1.08 -j 2 --out build/tails
	$(PYTHON) model/tails.py report build/tails/spec/tails > build/tails/tails.md
	mv build/tails/tails.md doc/tails.md

# each block's shortest bench at the crossings of the ranges, outside CI (doc/corner_crossings.md)
CROSSING_JOBS ?= 2
crossings:
	$(PYTHON) benches/crossings.py --jobs $(CROSSING_JOBS)

clean:
	rm -rf build
