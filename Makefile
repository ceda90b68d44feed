# avstore build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/avstore.toml
CELL ?=

.PHONY: all venv gds lef views extract signoff pytest pending test clean

all: lef extract

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: venv
	$(PYTHON) -m avstore.layout gds $(CELL)

lef: gds
	$(PYTHON) -m avstore.layout lef $(CELL)

views: lef
	$(PYTHON) -m avstore.layout views

extract: gds
	signoff extract $(CONFIG) $(CELL)

signoff: lef
	signoff run $(CONFIG)

pytest: venv
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: venv
	@status=0; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory lef || status=1; \
	echo "stage layout and abstracts: $$(( $$(date +%s) - start )) s"; \
	if [ $$status = 0 ]; then \
	  start=$$(date +%s); \
	  signoff run $(CONFIG) || status=1; \
	  echo "stage signoff: $$(( $$(date +%s) - start )) s"; \
	fi; \
	start=$$(date +%s); \
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
