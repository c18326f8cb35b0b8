# OGLIT

PYTHON3 ?= python3.11
VENV := .venv
PYTHON := $(abspath $(VENV))/bin/python
OGLIT := $(PYTHON) -m oglit.cli
RUN ?= runs/default.toml
CI := runs/ci.toml
JOBS ?= $(shell nproc)

export OGLIT_WORKERS ?= $(JOBS)
export TMPDIR ?= /tmp

include extract/netlists.mk

# the netlist rules call the package's Python
$(NETLIST_FILES) $(NETLIST_TECH): | $(VENV)/.done

.PHONY: all venv run paths ci-sample sweep test pytest check signoff unmet histograms results library samples bench clean

rc-study: venv

all: run

# The twin's verdict is a measurement, so its exit status is handed to the publish step instead of stopping make.
twin = $(shell $(OGLIT) twin $(1))
publish = $(if $(call twin,$(1)),signoff run $(call twin,$(1)); $(OGLIT) publish $(1) --twin-exit $$? && \
	$(OGLIT) histograms $$($(OGLIT) twin $(1) --report) --out build/report)

# virtual environment with the package and its test tools
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# main job on the default run file; a path miss leaves its corner out of the published library
run: venv netlists
	$(OGLIT) run $(RUN)
	$(OGLIT) paths $(RUN)
	$(call publish,$(RUN))

# path cases of the run file again, on the internal libraries that oglit run wrote
paths: venv netlists
	$(OGLIT) paths $(RUN)

# every check that CI makes, each stage timed
TEST_STAGES := pytest ci-sample sweep check signoff unmet
STAGE_TIMES := build/report/stage-times.txt

test:
	@mkdir -p $(dir $(STAGE_TIMES)) && : > $(STAGE_TIMES)
	@for stage in $(TEST_STAGES); do \
	  started=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage; status=$$?; \
	  echo "stage $$stage: $$(( $$(date +%s) - started )) s, exit $$status" | tee -a $(STAGE_TIMES); \
	  [ $$status -eq 0 ] || exit $$status; \
	done

pytest: venv netlists
	$(PYTHON) -m pytest -m "not after_run" -n $(JOBS) --dist loadgroup --durations=25 tests

# the path gate fails CI on any miss or path not timed at a CI corner
ci-sample: venv netlists
	$(OGLIT) run $(CI)
	$(OGLIT) paths $(CI) --gate
	$(call publish,$(CI))

# checks on the CI sample's own results and decks: flop constraints against a direct time sweep, the path
# against an independent deck, pin capacitance against a real driver, the added slews and the step halving
sweep: venv netlists
	$(PYTHON) -m pytest -m after_run -n $(JOBS) --dist loadgroup -rA --durations=15 tests

check: venv
	$(OGLIT) check build/lib/oglit_*.lib build/lib/internal/oglit_*.lib

signoff:
	signoff run signoff/oglit.toml

unmet:
	$(OGLIT) unmet build/report/unmet.csv signoff/pending --published signoff/oglit.toml

# error histograms from the signoff report of the run file's twin, which make run and make ci-sample also draw
histograms: venv
	report=$$($(OGLIT) twin $(RUN) --report) && $(OGLIT) histograms $$report --out build/report

# results document of the run file with its two histograms, after make library
ARC_FIGURE := build/report/arc_error_tt_025C_0v70.png
KIT_FIGURE := build/report/kit_error_tt_025C_1v80.png
SLACK_FIGURE := build/report/slack_error.png

results: venv
	@for figure in $(ARC_FIGURE) $(KIT_FIGURE) $(SLACK_FIGURE); do \
	  [ -f $$figure ] || { echo "results: $$figure is missing; run make histograms and make paths first"; exit 1; }; \
	done
	$(OGLIT) results $(RUN) --out doc/results.md
	cp $(ARC_FIGURE) doc/arc_error.png
	cp $(KIT_FIGURE) doc/kit_error.png
	cp $(SLACK_FIGURE) doc/slack_error.png

# whole library outside CI
library: run check
	signoff run signoff/library.toml
	$(OGLIT) unmet build/report/unmet.csv signoff/pending --published signoff/library.toml

# committed Liberty samples of the CI sample
samples: ci-sample
	mkdir -p lib
	rm -f lib/oglit_*.lib
	cp build/lib/oglit_*.lib lib/

# the bench's base of comparison, the last commit before the row decks
BEFORE ?= a1bfec3

bench: venv netlists
	$(PYTHON) -m oglit.bench $(CI) --before $(BEFORE)

clean:
	rm -rf build
