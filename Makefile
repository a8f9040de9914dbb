# Sawreg build, tests and simulation

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/sawreg.toml
BENCHES := unit cmp cmp_timing regulation step rise startup
CORNERS := tt ss_hot ff_cold
BENCH ?= step
CORNER ?= tt

.PHONY: all test sim demo model signoff clean packages crossings layout

all: rtl layout

include rtl/build.mk

# Drawn blocks, one klayout.db script each
LAYOUTS := sawreg_array sawreg_cmp
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	$(KLAYOUT) -rd output=$@ -r $<

doc/%.png: build/layout/%.gds layout/png.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -r layout/png.py

# Python packages that the tests and plots import, from PyPI by name
packages:
	@$(PYTHON) -c "import pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib

test: rtl packages
	$(PYTHON) -m pytest -q tests

# sim and demo simulate the drawn blocks as extracted from build/layout/, and the register
# through its d_cosim library, so both are built first.
sim: rtl layout
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)': choose one of $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)': choose one of $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The step bench keeps the transistors' run at the model's worst-undershoot time in worst_undershoot/.
demo: rtl layout packages
	signoff sim $(CONFIG) step --corner tt --at vref=0.9
	$(PYTHON) benches/plot_step.py build/signoff/sawreg.sim.step/spec/step/tt_vref_0.9/worst_undershoot/step.dat build/demo_step.png

# Datasheet curves from a sign-off run's tables
SPEC ?= build/signoff/sawreg/spec

.PHONY: datasheet_plots
datasheet_plots: packages
	$(PYTHON) benches/plot_datasheet.py $(SPEC) doc

model:
	$(PYTHON) model/cycle.py report
	$(PYTHON) model/loop.py report

# Register testbenches, Verilator and Icarus
.PHONY: rtl_bench rtl_reset
rtl_bench rtl_reset:
	bash benches/$@.sh

# Blocks' shortest benches beyond CI's corners, recorded in doc/crossings.rst
crossings: rtl layout
	$(PYTHON) benches/crossings.py

# Latch-up tie distance and wide-line spacing of the drawn blocks
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
RULES_GDS := build/layout/sawreg_cmp.gds build/layout/sawreg_array.gds

.PHONY: rules
rules: $(RULES_GDS)
	$(KLAYOUT_PYTHON) layout/rules.py $(RULES_GDS)

signoff: rtl
	signoff run $(CONFIG)

# Register through the stock ORFS flow into build/flow, with its figures
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

clean:
	rm -rf build
