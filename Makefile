# Sawreg build, tests and simulation

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/sawreg.toml
BENCHES := unit cmp regulation step rise startup
CORNERS := tt ss_hot ff_cold
BENCH ?= step
CORNER ?= tt

.PHONY: all test sim demo model signoff clean packages

all: rtl

include rtl/build.mk

# Python packages that the tests and plots import, from PyPI by name
packages:
	@$(PYTHON) -c "import pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib

test: rtl packages
	$(PYTHON) -m pytest -q tests

sim: rtl
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)': choose one of $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)': choose one of $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

demo: rtl packages
	signoff sim $(CONFIG) step --corner tt --at vref=0.9
	$(PYTHON) benches/plot_step.py build/signoff/sawreg.sim.step/spec/step/tt_vref_0.9/step.dat build/demo_step.png

model:
	$(PYTHON) model/cycle.py report

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
