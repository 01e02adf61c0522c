# FLARE-BANK: main job and tests
SIGNOFF ?= signoff
PYTHON ?= python3
# the layout script needs the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/flare_bank.toml
ARRAY_CONFIG := signoff/flare_bank_array.toml
CORE_CONFIG := signoff/flare_bank_core.toml
TYPICAL := tt_1v20_27C

.PHONY: all gds cosim pattern decks check-decks test pending budget crossings model tails inverse energy plots clean

all: gds pattern

# drawn core: the leaves from their klayout.db scripts, then fb_core assembled from them
LEAVES := build/gds/fb_array.gds build/gds/fb_rowdec.gds build/gds/fb_column.gds
GDS := $(LEAVES) build/gds/fb_core.gds
gds: $(GDS)
build/gds/fb_array.gds: layout/fb_array.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/fb_array.py $@
build/gds/fb_rowdec.gds: layout/fb_rowdec.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/fb_rowdec.py $@
# fb_sa, fb_column and fb_column_replica, from one script
build/gds/fb_column.gds: layout/fb_column.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/fb_column.py $(dir $@)
build/gds/fb_core.gds: layout/fb_core.py $(LEAVES)
	$(PYTHON_EXE) layout/fb_core.py $@

# the pattern bench's logic for ngspice's d_cosim, through Verilator
# vlnggen names its library after the first .v source, so with .sv sources it writes ".so", which is
# renamed here. The deck lists the logic's nodes in the order of the shim's port headers, so that
# order is checked.
NGSPICE ?= ngspice
COSIM := build/cosim/fb_pattern_top.so
COSIM_SOURCES := benches/cosim/fb_pattern_top.sv rtl/fb_fifo_ctrl.sv
COSIM_PORTS := from_bench,17,0) to_macro,21,0) to_checks,18,0)
cosim: $(COSIM)
$(COSIM): $(COSIM_SOURCES)
	rm -rf build/cosim/verilator
	mkdir -p build/cosim/verilator
	cd build/cosim/verilator && $(NGSPICE) vlnggen -- --top-module fb_pattern_top $(addprefix ../../../,$(COSIM_SOURCES)) </dev/null
	test "$$(cat build/cosim/verilator/_obj_dir/inputs.h build/cosim/verilator/_obj_dir/outputs.h \
		| grep -o '[a-z_]*,[0-9]*,0)' | tr '\n' ' ')" = "$(COSIM_PORTS) "
	mv build/cosim/verilator/.so $@

# main job: the checkerboard pattern driven by the pointer controller, at the typical corner unless
# CORNER is given, then the hits as written and as received
PATTERN_OUT := build/pattern
pattern: decks gds cosim
	rm -rf $(PATTERN_OUT)
	$(SIGNOFF) sim $(CONFIG) pattern --corner $(CORNER) --out $(PATTERN_OUT); status=$$?; \
		$(PYTHON) tools/hit_table.py $(PATTERN_OUT)/spec/pattern/$(CORNER)/run.log && exit $$status

decks:
	$(PYTHON) benches/gen_decks.py
	$(PYTHON) benches/gen_setup_hold.py
	$(PYTHON) benches/gen_write_slack.py
	$(PYTHON) benches/gen_energy.py
	$(PYTHON) benches/gen_pixcfg.py
	$(PYTHON) benches/gen_pixcfg_standby.py

# the whole-macro decks are generated; a committed deck that differs from its generator fails
check-decks: decks
	git diff --exit-code --stat -- benches/

test: check-decks gds cosim
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(ARRAY_CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)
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

# the inverse checkerboard at every corner on the extracted array, outside CI (doc/inverse_pattern.md);
# a corner that fails is recorded too, and then the target fails
INVERSE_JOBS ?= 2
inverse: decks gds
	rm -rf build/inverse
	$(SIGNOFF) sim $(CONFIG) inverse --corner $(CORNERS) -j $(INVERSE_JOBS) --out build/inverse; \
		$(PYTHON) benches/inverse_report.py build/inverse --status $$? --page doc/inverse_pattern.md

# the datasheet's energy table: the active bench's cycles with a supply source for each block, at tt
energy: decks gds
	$(SIGNOFF) sim $(CONFIG) energy --corner $(TYPICAL) --out build/energy

# the datasheet's plots (doc/plots/), from the whole signoff run in build/signoff/flare_bank (make
# test) and the sweeps that CI does not make; needs matplotlib
PLOT_JOBS ?= 3
plots: decks gds
	$(PYTHON) tools/datasheet_plots.py run -j $(PLOT_JOBS)
	$(PYTHON) tools/datasheet_plots.py draw

clean:
	rm -rf build
