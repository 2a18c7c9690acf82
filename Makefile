PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT_PYTHON ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
RUN ?= build/signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all run test pytest signoff curvature poly-study offset-spread codes layout layout-png datasheet clean

all: run

# whole circuit at the typical corner with the drawn core: frequency and supply current
run: layout
	$(SIGNOFF) sim signoff/hadtsense.toml current --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# hadt_core's configuration reads the GDS that make layout writes
signoff: layout
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

curvature:
	$(PYTHON) -m hadtsense.curvature

poly-study:
	$(PYTHON) tools/poly_study.py build/poly_study

offset-spread:
	$(PYTHON) tools/offset_spread.py build/offset_spread

codes:
	$(PYTHON) tools/gen_bench_codes.py

# core layout, placed and wired
layout:
	@mkdir -p build
	rm -f build/hadt_core.gds build/hadt_core.mag
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/hadt_core.tcl
	test -s build/hadt_core.gds

# picture of the core layout for its document
layout-png: layout
	$(KLAYOUT_PYTHON) tools/layout_png.py build/hadt_core.gds doc/hadt_core_layout.png

# electrical characteristics and plots of the datasheet, from the folders of a sign-off run; needs matplotlib
datasheet:
	$(PYTHON) -m hadtsense.datasheet $(RUN)

clean:
	rm -rf build spec
