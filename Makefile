# miyo-gauge build

PDK := ihp-sg13g2
export PDK

VENV := .venv
PYTHON := $(VENV)/bin/python
MIYO := $(PYTHON) -m miyo_gauge.cli
BLOCK ?= preamp

# committed copies of the small views, each beside the one just drawn
VIEWS := xschem/preamp_ota.sch xschem/preamp_ota.sym benches/preamp_ota_otanoise.sp benches/preamp_ota_otaoffset.sp \
	benches/preamp_ota_otagain.sp xschem/preamp.sch xschem/preamp.sym \
	$(foreach bench,op loop noise pulse psrr offset startup servo,benches/preamp_$(bench).sp)
JOBS ?= $(shell nproc)

.PHONY: all install tables bench-tables size bench-size design views commit-views layout-check pex check test signoff clean studies variants

all: tables size views

install: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

tables: install
	$(MIYO) gmid

# sweep the whole set again into its own folder and time it
bench-tables: install
	$(MIYO) gmid --force --tables build/gmid-bench $(if $(JOBS),--jobs $(JOBS))

# size into build/design; the writers keep drawing from the committed design point
size: tables
	$(MIYO) size --jobs $(JOBS)

# one whole sizing, as a benchmark: the sizer prints its candidates, ngspice runs and time
bench-size: tables
	$(MIYO) size --jobs $(JOBS) --out build/design-bench/preamp.json

# accept the last sizing
design:
	cp build/design/preamp.json design/preamp.json
	@echo "design point accepted: design/preamp.json"

views: install
	@mkdir -p $(HOME)/.xschem
	$(MIYO) views

# check the pair, its guard ring and the shielded in route on the drawn GDS
layout-check: install
	$(MIYO) layout-check

# size each variant specification of tests/cases, outside CI, into build/variants
variants: tables
	$(PYTHON) -m studies.variants

# rerun the studies behind the guides' figures, each drawing the committed design point for itself
studies: install
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) -m studies.pbias_sink
	$(PYTHON) -m studies.psrr_schematic
	$(PYTHON) -m studies.servo_bias_x10
	$(PYTHON) -m studies.startup_model

commit-views: views
	@for view in $(VIEWS); do cp build/$$view $$view; echo "committed copy refreshed: $$view"; done

test: install
	$(PYTHON) -m pytest

signoff:
	signoff run signoff/$(BLOCK).toml

# signoff's Magic extraction of the drawn preamplifier, with its parallel fingers merged for the benches
pex: install
	signoff extract signoff/preamp.toml preamp -D preamp_extracted=
	$(MIYO) pex

check: all test layout-check pex
	signoff run signoff/preamp.toml

clean:
	rm -rf build
