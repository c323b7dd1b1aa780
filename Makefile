# Boucla column: build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/boucla.toml
DEMO_INPUTS ?= 1.5,1.8052,2.1

.PHONY: all rtl gmid python-packages test check-rtl ctrl-bench signoff check demo crossings results plots datasheet-tables clean

all: rtl

# Python packages that the tests, the layout script and the post scripts import.
# Any that is missing is installed with pip, with the flags that .ci/run uses.
PYTHON_PACKAGES := pytest numpy gdstk
PIP_FLAGS := --quiet --no-cache-dir --root-user-action=ignore

python-packages:
	@missing=""; \
	for package in $(PYTHON_PACKAGES); do \
	  $(PYTHON) -c "import $$package" 2>/dev/null || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "installing$$missing"; \
	  $(PYTHON) -m pip install $(PIP_FLAGS) $$missing; \
	fi

rtl: build/boucla_ctrl_cosim.vvp

build/boucla_ctrl_cosim.vvp: rtl/boucla_ctrl_cosim.sv rtl/boucla_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/boucla_ctrl_cosim.sv rtl/boucla_ctrl.sv

# Array layout, and doc/boucla_capdac_layout.png, which the same script renders from it with KLayout
.PHONY: layout
layout: build/gds/boucla_capdac.gds

build/gds/boucla_capdac.gds: layout/boucla_capdac.py | python-packages
	$(PYTHON) layout/boucla_capdac.py --gds $@ --png doc/boucla_capdac_layout.png

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

test: python-packages
	$(PYTHON) -m pytest tests

check-rtl: build/tb_boucla_ctrl.vvp
	vvp -n build/tb_boucla_ctrl.vvp

build/tb_boucla_ctrl.vvp: tests/rtl/tb_boucla_ctrl.sv rtl/boucla_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ tests/rtl/tb_boucla_ctrl.sv rtl/boucla_ctrl.sv

# The bench's counts alone, for signoff, with its whole log in build/tb_boucla_ctrl.log.
# Failed checks exit 0 here, so that signoff reads the counts and judges them, but a
# run that stops before printing them fails.
ctrl-bench: build/tb_boucla_ctrl.vvp
	@vvp -n build/tb_boucla_ctrl.vvp > build/tb_boucla_ctrl.log; \
	grep -E '^(failures|unknown_outputs) = ' build/tb_boucla_ctrl.log

# The pending list is printed first, so that what is open is read before the verdicts.
# Every configuration in signoff/ is run, and the first that fails stops the check.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

check: test check-rtl signoff

# The simulator's lines go to build/demo.log, so that only the table is printed.
# --samples 0 leaves out the mismatch conversions that convert also carries.
demo: python-packages rtl layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --at vin=$(DEMO_INPUTS) --samples 0 --out build/signoff/demo > build/demo.log 2>&1 \
		|| { tail -n 3 build/demo.log; exit 1; }
	@$(PYTHON) -m tools.demo_table build/signoff/demo/spec/values.csv $(DEMO_INPUTS)

# Each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md).
# CORES=2 keeps the run to two simulations at a time.
crossings: layout
	$(SIGNOFF) run crossings/boucla_crossings.toml $(if $(CORES),-j $(CORES))

# Results table of the last whole run, for the README
results:
	$(PYTHON) tools/results_table.py build/signoff/boucla/spec/values.csv signoff/boucla.limits.toml $(CONFIG)
	$(PYTHON) tools/results_table.py build/signoff/boucla_capdac/spec/values.csv signoff/boucla_capdac.toml

# Datasheet plots and tables from a whole run, outside CI; plots needs matplotlib
PLOT_RUN ?= build/signoff/boucla

plots:
	$(PYTHON) -m tools.plots $(PLOT_RUN) --out doc

datasheet-tables:
	$(PYTHON) tools/results_table.py --datasheet build/signoff/boucla/spec/values.csv signoff/boucla.limits.toml $(CONFIG)
	$(PYTHON) tools/results_table.py --datasheet build/signoff/boucla_capdac/spec/values.csv signoff/boucla_capdac.limits.toml signoff/boucla_capdac.toml

clean:
	rm -rf build
