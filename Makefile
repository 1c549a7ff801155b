# ---------------------------------------------------------------------------
# Makefile: Enakora benches, tests and sign-off
# ---------------------------------------------------------------------------
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM     := signoff sim signoff/enakora.toml

.PHONY: function test pytest signoff blocks crossings clean layout layout-png plot-env datasheet-plots psnim \
        twotone-record twotone-plot datasheet-tables yield q1-spread antenna

comma := ,
space := $(subst ,, )

# main job: the whole circuit in transient at tt
function: layout
	$(SIM) function --corner tt

# what CI runs
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# block benches at tt, while designing
blocks: layout
	$(SIM) lna_block balun_block bias_block --corner tt

# each block's shortest bench, and the whole circuit's ac, power, noise and
# twotone, at the crossings of the ranges: outside CI, one corner a run
CROSSINGS := slow_cold fast_hot_low_supply slow_cold_passives_best slow_hot_passives_best \
             fast_cold_passives_worst fast_hot_passives_worst
crossings: layout
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim -j 2 crossings/crossings.toml lna_block balun_block bias_block ac power noise loops twotone standby \
	    --corner $$corner --out build/signoff/crossings.$$corner || status=1; \
	done; exit $$status

# fe_core layout: npn cells from the kit's PCell, Magic, then EXTBlock
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/fe_core.gds build/layout/bias_base_loop.gds build/layout/bias_cascode_loop.gds

# the two bias blocks: one rule each, in its own file
include layout/bias_base.mk layout/bias_cascode.mk

build/layout/fe_core.gds: layout/fe_core.tcl layout/npn_cells.py layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	$(PYTHON_EXE) layout/npn_cells.py build/layout 1 4 8
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fe_core.tcl < /dev/null > build/layout/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# the kit's antenna deck on every drawn block, one thread; signoff runs no
# antenna rules
DRAWN := fe_core bias_base_loop bias_cascode_loop
antenna: layout
	python3 layout/antenna.py build/antenna $(foreach cell,$(DRAWN),build/layout/$(cell).gds:$(cell))

# small pictures of the layouts for the documents
layout-png: build/layout/fe_core.gds doc/bias_base_layout.png doc/bias_cascode_layout.png
	klayout -zz -r layout/layout_png.py -rd gds=build/layout/fe_core.gds -rd png=doc/fe_core_layout.png

# Python with matplotlib for the documents' plots, in a venv under build/; CI does
# not use it
PLOT_PY := build/plot-venv/bin/python

plot-env:
	@$(PLOT_PY) -c "import matplotlib, numpy" 2>/dev/null || { \
	  python3 -m venv build/plot-venv && \
	  build/plot-venv/bin/pip install -q --disable-pip-version-check matplotlib numpy; }
	$(PLOT_PY) -c "import matplotlib, numpy"

# runs one signoff sim of a corner into $(1), then records its command, date and commit there
define recorded_sim
	cmd="signoff sim -j 2 signoff/enakora.toml $(2) --corner $(3) $(4)--out $(1)"; echo "$$cmd"; \
	$$cmd || exit 1; \
	{ echo "command: $$cmd"; echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "commit: $$(git describe --always --dirty)"; } > $(1)/command.txt
endef

# the datasheet's curves (doc/plots/*.png, doc/plots/runs.txt): ac, noise and
# stability at each corner on the extracted core, one corner a run; outside CI
DATASHEET_CORNERS := tt slow_cold slow_hot fast_cold fast_hot
datasheet-plots: layout plot-env
	@set -e; for corner in $(DATASHEET_CORNERS); do \
	  $(call recorded_sim,build/signoff/datasheet.$$corner,ac noise stability,$$corner,); \
	done
	$(PLOT_PY) doc/plots/plots.py build/signoff/datasheet

# the PSNIM capacitor's effect (doc/psnim.csv, doc/plots/psnim.png): ac, noise and
# power at tt on the extracted core, then the same decks rerun with and without Cex
psnim: layout plot-env
	@set -e; $(call recorded_sim,build/signoff/psnim.tt,ac noise power,tt,--samples 0 )
	$(PLOT_PY) doc/psnim.py build/signoff/psnim.tt build/psnim

# the datasheet's tables (doc/characteristics.csv, doc/model_parameters.csv and the
# generated tables of doc/datasheet.rst): every bench of the whole circuit at the
# five corners on the extracted core, in one run; outside CI. signoff sim
# judges every row at every corner it runs, so supply_power, which binds at tt
# only, exits 1 where fast_cold draws over 27 mW; the status goes into
# command.txt, and tables.py fails on any figure that a bench did not print.
TABLE_BENCHES := ac noise stability function power standby loops twotone model
datasheet-tables: layout
	@out=build/signoff/datasheet.all; \
	cmd="signoff sim -j 6 signoff/enakora.toml $(TABLE_BENCHES) --corner $(subst $(space),$(comma),$(DATASHEET_CORNERS)) --samples 0 --out $$out"; \
	echo "$$cmd"; $$cmd; status=$$?; \
	test -d $$out/spec || exit 1; \
	{ echo "command: $$cmd"; echo "exit status: $$status"; echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "commit: $$(git describe --always --dirty)"; } > $$out/command.txt
	python3 doc/tables.py build/signoff/datasheet.all

# the two-tone record, outside CI: one extracted two-tone transient at tt against
# the model's IIP3, written to records/twotone_record.md; it fails, after writing
# the record, when any part fails. MODEL_RUN names an existing tt run folder of
# the model bench in place of running it.
MODEL_RUN ?=
twotone-record: layout
	python3 records/twotone_record.py --command "$(strip make twotone-record $(MAKEOVERRIDES))" \
	  $(if $(MODEL_RUN),--model-run $(MODEL_RUN))

# the record's spectra, extracted core against model, from build/records/
twotone-plot: plot-env
	$(PLOT_PY) records/twotone_plot.py build/records doc/plots/twotone_spectrum.png

# bias stalls over 300 mismatch samples at slow_cold and slow_hot, written to
# records/yield.md; outside CI
YIELD_JOBS ?= 6
yield: layout
	python3 records/yield_record.py --jobs $(YIELD_JOBS) --command "$(strip make yield $(MAKEOVERRIDES))"

# each device group's share of Ic(Q1)'s spread over the 30 samples at tt; outside CI
q1-spread: layout
	signoff sim -j $(YIELD_JOBS) signoff/enakora.toml power --corner tt --samples 30 --out build/signoff/q1_spread
	python3 benches/q1_spread.py build/signoff/q1_spread build/q1_spread --jobs $(YIELD_JOBS)

clean:
	rm -rf build
