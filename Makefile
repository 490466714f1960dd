# miyo-gauge build

PDK := ihp-sg13g2
export PDK

VENV := .venv
PYTHON := $(VENV)/bin/python
MIYO := $(PYTHON) -m miyo_gauge.cli
BLOCK ?= preamp

# committed copies of the small views, each beside the one just drawn
VIEWS := xschem/preamp_ota.sch xschem/preamp_ota.sym benches/preamp_ota_otanoise.sp

.PHONY: all install views commit-views check test signoff clean

all: views

install: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

views: install
	@mkdir -p $(HOME)/.xschem
	$(MIYO) views

commit-views: views
	@for view in $(VIEWS); do cp build/$$view $$view; echo "committed copy refreshed: $$view"; done

test: install
	$(PYTHON) -m pytest

signoff:
	signoff run signoff/$(BLOCK).toml

check: views test
	signoff run signoff/preamp.toml

clean:
	rm -rf build
