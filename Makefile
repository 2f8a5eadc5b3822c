# bgr make targets
CONFIG  ?= signoff/bgr.toml
CORNER  ?= tt
SAMPLES ?= 0
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := hbt_array core_res amp_front
BENCHES := chop chop_at trim model startup startup_held psrr loop noise clkgen vbe slope_tree enable det
CROSSINGS     := ff_3v0_105c ss_3v6_m40c ss_3v0_105c ss_bcs ff_wcs
CROSSED       := vbe core_res amp_front slope_tree clkgen psrr loop
RECORDS       := chop startup_held
RECORD_CROSSINGS := ss_3v6_m40c ff_3v0_105c
CROSSINGS_OUT ?= build/crossings

.PHONY: help test layout rules signoff hint crossings model-records model-params plots $(BENCHES)

help:
	@echo "make chop            whole reference, chopped, at CORNER (default tt): the main job"
	@echo "make test            the project's tests, in a virtual environment under build/"
	@echo "make layout          the drawn parts' GDS under build/layout/ (Magic)"
	@echo "make rules           the project's own check of LU.b and wide-metal spacing on them"
	@echo "make signoff         layout, then signoff run on every configuration in signoff/"
	@echo "make hint            rewrite the operating-point hints, benches/hint.sp (about 25 min on 5 cores)"
	@echo "make crossings       each block's shortest bench at the corner crossings, then doc/crossings.md"
	@echo "make model-records   the model bench at CORNER, then the model's code maps, temperature and supply records"
	@echo "make model-params    the model bench at tt, then its parameters into model/tt/ for the testbench"
	@echo "make plots           the datasheet's plots, doc/plots/*.png, from a finished sign-off run (PLOT_RUNS=build/signoff/bgr)"
	@echo "make BENCH [CORNER=slow_cold] [AT=tramp=200u] [SAMPLES=6]   one bench: $(BENCHES)"

# set up the test environment
$(PYTHON):
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy
	$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check klayout

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# draw the core's parts
layout: $(DRAWN:%=build/layout/%.gds) build/layout/hbt_array.spice

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@

# put the schematic's selft=0 back on the extracted HBTs, dummies named as in the schematic
# Magic's netlist carries no instance parameters, and the kit's default self-heating makes the
# zero-current dummies end every whole-circuit operating point in a NaN. The benches set the
# dummies' junctions off by name (xd01 to xd16) before each operating point.
build/layout/hbt_array.spice: build/layout/hbt_array.gds
	signoff extract signoff/core.toml hbt_array --to build/layout/magic
	awk 'tolower($$0) ~ /^x[^ ]+ .* npn13g2( |$$)/ { $$0 = $$0 " selft=0"; \
	    if (tolower($$2 $$3 $$4 $$5) == "vssvssvssvss") $$1 = sprintf("Xd%02d", ++dummies) } \
	  { print }' build/layout/magic/hbt_array.spice > $@
	test $$(grep -ci 'selft=0' $@) -eq 25
	test $$(grep -c '^Xd[0-9][0-9] ' $@) -eq 16

rules: layout $(PYTHON)
	$(PYTHON) layout/rules.py $(DRAWN:%=build/layout/%.gds)

signoff: layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit $$?; \
	done

hint:
	python3 benches/hint.py

# run the blocks' shortest benches at the crossings, then write their table
# A bench that stops or misses a row does not stop the loop: the table keeps it as a failure.
# The detector's rows are judged over ten seeds, so det has its own run with samples. The
# whole-circuit chopped records cost minutes a run and go to two crossings only.
crossings: layout
	mkdir -p $(CROSSINGS_OUT)
	(git log -1 --format=%h && git status --porcelain --untracked-files=no) > $(CROSSINGS_OUT)/revision
	@for corner in $(CROSSINGS); do \
	  echo "crossings: $$corner"; \
	  mkdir -p $(CROSSINGS_OUT)/$$corner; \
	  signoff sim benches/crossings.toml $(CROSSED) --corner $$corner --samples 0 -j 2 \
	    --out $(CROSSINGS_OUT)/$$corner/nominal | tee $(CROSSINGS_OUT)/$$corner/nominal.log; \
	  signoff sim benches/crossings.toml det --corner $$corner --samples 10 -j 2 \
	    --out $(CROSSINGS_OUT)/$$corner/seeds | tee $(CROSSINGS_OUT)/$$corner/seeds.log; \
	done
	@for corner in $(RECORD_CROSSINGS); do \
	  echo "crossings: $$corner, chopped records"; \
	  signoff sim benches/crossings.toml $(RECORDS) --corner $$corner --samples 0 -j 3 \
	    --out $(CROSSINGS_OUT)/$$corner/records | tee $(CROSSINGS_OUT)/$$corner/records.log; \
	done
	python3 doc/crossings.py $(CROSSINGS_OUT) --corners $(CROSSINGS) --benches $(CROSSED) det \
	  --records $(RECORDS) --record-corners $(RECORD_CROSSINGS)

$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES) $(if $(AT),--at $(AT))

# run the model bench at a corner, then the records too long for CI from its parameters
# A record that misses its check is written down in the summary and fails the target.
model-records: layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)/bench
	python3 model/records.py $$(find build/model/$(CORNER)/bench -name bgr_params.svh | head -n 1) \
	  --out build/model/$(CORNER) --doc doc/model-records-$(CORNER).md \
	  --run "of $$(git log -1 --format=%h)$$(git status --porcelain --untracked-files=no -- . ':!doc/model-records-*.md' | grep -q . && echo ' with changes')"

# refresh the testbench's parameters from the model bench at tt
model-params: layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model/tt/bench
	cp $$(find build/model/tt/bench -name bgr_params.svh | head -n 1) model/tt/bgr_params.svh

# draw the datasheet's plots from a finished sign-off run
# matplotlib is installed here only, so that CI's tests need no plotting package.
PLOT_RUNS ?= build/signoff/bgr

plots: $(PYTHON)
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(PLOT_RUNS)
