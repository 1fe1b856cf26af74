# Venquad build, tests and sign-off

# every Python of the project runs from a virtual environment under build/, made from the
# python3 on PATH, because Debian's own python3 refuses pip outside one (PEP 668)
HOST_PATH := $(PATH)
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(HOST_PATH)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := opamp bias control tgate_lowq tgate_hiq
NETLISTS := $(LEAVES:%=build/cells/%.spice)
# at most eight ngspice at once, the machine's memory budget for simulation
JOBS := $(shell n=$$(nproc); [ "$$n" -lt 8 ] && echo "$$n" || echo 8)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup all netlists sections check-sections fit gds rules picture test response model mismatch-budget offset-samples datasheet signoff crossings ci clean

all: netlists check-sections gds

# Python packages the project imports, at pinned versions
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@rm -rf $(VENV)
	PATH='$(HOST_PATH)' python3 -m venv $(VENV) || { echo "setup: python3 -m venv failed (on Debian, install python3-venv)" >&2; rm -rf $(VENV); exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and exits 0 even when it writes nothing
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1; set undo_type memory" \
		-o $(CURDIR)/build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@grep -q "^\.subckt $* " $@ || { echo "xschem wrote no subcircuit $* (see build/cells/$*.log)"; rm -f $@; exit 1; }

sections: setup
	$(PYTHON) design/sections.py

check-sections: setup
	$(PYTHON) design/sections.py --check

# resistor corrections from the transistor-level sections at typ (outside CI)
fit: setup netlists
	$(PYTHON) design/fit_sections.py --extracted

# section_hiq drawn from the design values, then our own rules and the kit's antenna deck on it
gds: build/gds/section_hiq.gds

build/gds/section_hiq.gds: $(NETLISTS) layout/section_hiq.py layout/hiq_opamp.py layout/hiq_resistors.py \
		layout/hiq_capacitors.py design/sections.json
	$(KLAYOUT_PYTHON) layout/section_hiq.py

rules: gds
	@status=0; \
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/section_hiq.gds || status=1; \
	$(KLAYOUT_PYTHON) layout/antenna.py build/gds/section_hiq.gds section_hiq || status=1; \
	exit $$status

# the datasheet's picture of section_hiq (outside CI)
picture: gds
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/section_hiq.gds doc/section_hiq_layout.png

test: setup all rules
	$(PYTHON) -m pytest -q tests

# the main job: the filter's response at the typical corner
response: setup all
	signoff sim signoff/venquad.toml response --corner typ --samples 0

# the model against the transistors at the typical corner
model: setup all
	signoff sim signoff/venquad.toml model --corner typ

# 10,000 model draws at each corner, written to doc/mismatch_budget.rst (outside CI)
mismatch-budget: setup all
	$(PYTHON) model/budget.py

# the dc bench over 100 mismatch samples at typ, written to doc/offset_samples.rst (outside CI)
offset-samples: setup all
	$(PYTHON) benches/dc_samples.py

# curves at the three corners and noise against temperature, then the plots and the
# characteristics table from them and from the last make signoff (outside CI); it stops unless
# each signoff run ended in SIGNOFF PASS or SIGNOFF OPEN
# signoff sim exits 1 on any missed row, and the noise row stays missed, so its status is
# ignored here; doc/figures.py fails on any run that left no data
datasheet: setup all
	$(PYTHON) doc/figures.py --verdicts
	-signoff sim signoff/venquad.toml model response function psrr --samples 0 -j $(JOBS) --out build/datasheet/corners
	-signoff sim signoff/venquad.toml model --corner typ --at temp=-40,27,105 -j 3 --out build/datasheet/temperature
	$(PYTHON) doc/figures.py

signoff: setup all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

# each block's shortest bench at the crossings that the sign-off corners leave out (outside CI)
crossings: setup all
	$(PYTHON) benches/crossings.py

# what CI runs: the tests, then every sign-off configuration whole
ci: test signoff
	@echo "pending items:"
	@cat signoff/pending

clean:
	rm -rf build
