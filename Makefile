# OGLIT

PYTHON3 ?= python3.11
VENV := .venv
PYTHON := $(abspath $(VENV))/bin/python
OGLIT := $(PYTHON) -m oglit.cli
RUN ?= runs/default.toml
JOBS ?= $(shell nproc)

export OGLIT_WORKERS ?= $(JOBS)
export TMPDIR ?= /tmp

include extract/netlists.mk

.PHONY: all venv run ci-sample test pytest check signoff unmet library samples bench clean

rc-study: venv

all: run

# virtual environment with the package and its test tools
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# main job on the default run file
run: venv netlists
	$(OGLIT) run $(RUN)

# every check that CI makes
test: pytest ci-sample check signoff unmet

pytest: venv netlists
	$(PYTHON) -m pytest tests

ci-sample: venv netlists
	$(OGLIT) run runs/ci.toml

check: venv
	$(OGLIT) check build/lib/oglit_*.lib build/lib/internal/oglit_*.lib

signoff:
	signoff run signoff/oglit.toml

unmet:
	$(OGLIT) unmet build/report/unmet.csv signoff/pending

# whole library outside CI
library: run check
	signoff run signoff/library.toml
	$(OGLIT) unmet build/report/unmet.csv signoff/pending

# committed Liberty samples of the CI sample
samples: ci-sample
	mkdir -p lib
	rm -f lib/oglit_*.lib
	cp build/lib/oglit_*.lib lib/

bench: venv netlists
	$(PYTHON) -m oglit.bench runs/ci.toml

clean:
	rm -rf build
