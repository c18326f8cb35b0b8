# Extracted cell netlists

PYTHON ?= python3
PDK ?= sky130A

NETLIST_DIR := build/netlists
# Kept at Magic's own value: the extraction study found that it changes no network here.
EXTRESIST_TOLERANCE ?= 1
SHORT_BELOW ?= 10
EXTRACT_RESISTANCE ?= yes
# model: the diffusion under device terminals has no sheet resistance in the network, because the
# device models carry it (nrd, nrs); network: Magic's own tech file, which counts it a second time
DIFFUSION_RESISTANCE ?= model
# Magic types that extresist leaves out of its networks (the extraction study's extresist skip)
EXTRESIST_SKIP ?=
# network: the diffusion contacts stay in the network and each device's nrd and nrs give its model the
# diffusion alone; model: the contacts have no resistance in the network and the models keep their
# default, which includes one; twice: both, as before the repair (extraction study only). A C-only
# netlist has no network, so its contacts are the models'.
CONTACTS ?= $(if $(filter no lumped,$(EXTRACT_RESISTANCE)),model,network)
# once: the substrate capacitors that extresist adds to a network's nodes for its coupling are taken
# off; twice keeps them (extraction study only)
COUPLING ?= once
NETLIST_CELLS := dfrtp_4 o311ai_2 mux4_1 fa_2 dlygate4sd3_1 clkinv_8
NETLIST_FILES := $(NETLIST_CELLS:%=$(NETLIST_DIR)/sky130_fd_sc_hd__%.spice)

EXTRACT_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
OGLIT_ROOT := $(abspath $(EXTRACT_DIR)/..)

KIT_HD = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
KIT_GDS = $(KIT_HD)/gds/sky130_fd_sc_hd.gds
KIT_CDL = $(KIT_HD)/cdl/sky130_fd_sc_hd.cdl
MAGIC_RC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KIT_TECH = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).tech
NETLIST_TECH := $(NETLIST_DIR)/tech/$(PDK).tech
KIT_MODELS = $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
ifeq ($(DIFFUSION_RESISTANCE),model)
EXTRACT_TECH = $(abspath $(NETLIST_TECH))
else ifeq ($(DIFFUSION_RESISTANCE),network)
EXTRACT_TECH =
else
$(error DIFFUSION_RESISTANCE must be model or network, not $(DIFFUSION_RESISTANCE))
endif
ifeq ($(CONTACTS),network)
SQUARES := --squares diffusion --tech $(KIT_TECH) --models $(KIT_MODELS)
TECH_CONTACTS :=
else ifeq ($(CONTACTS),model)
SQUARES := --squares default
TECH_CONTACTS := --contacts
else ifeq ($(CONTACTS),twice)
SQUARES := --squares default
TECH_CONTACTS :=
else
$(error CONTACTS must be network, model or twice, not $(CONTACTS))
endif
ifeq ($(CONTACTS)$(DIFFUSION_RESISTANCE),modelnetwork)
$(error CONTACTS=model needs DIFFUSION_RESISTANCE=model, whose tech copy leaves the contacts out)
endif
ifneq ($(filter-out once twice,$(COUPLING)),)
$(error COUPLING must be once or twice, not $(COUPLING))
endif
OGLIT_PYTHON = PYTHONPATH=$(OGLIT_ROOT)$${PYTHONPATH:+:$$PYTHONPATH} $(PYTHON)

.PHONY: netlists
netlists: $(NETLIST_DIR)/cells.spice

# merge the cells
$(NETLIST_DIR)/cells.spice: $(NETLIST_FILES)
	cat $^ > $@.tmp
	mv $@.tmp $@

# Rewrite the settings file only when a setting changes, so that a new threshold
# rebuilds every netlist while an unchanged one leaves them alone.
NETLIST_SETTINGS := resistance=$(EXTRACT_RESISTANCE) tolerance=$(EXTRESIST_TOLERANCE) short_below=$(SHORT_BELOW) diffusion=$(DIFFUSION_RESISTANCE) skip=$(EXTRESIST_SKIP) contacts=$(CONTACTS) coupling=$(COUPLING)
$(NETLIST_DIR)/settings: FORCE
	@mkdir -p $(@D)
	@echo '$(NETLIST_SETTINGS)' | cmp -s - $@ || echo '$(NETLIST_SETTINGS)' > $@

.PHONY: FORCE
FORCE:

# copy the kit's tech file with the device diffusion left to the models
$(NETLIST_TECH): $(OGLIT_ROOT)/oglit/netlists.py $(NETLIST_DIR)/settings
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	$(OGLIT_PYTHON) -m oglit.netlists tech $(TECH_CONTACTS) $(KIT_TECH) $@

# extract one cell per Magic run, each in its own scratch folder
$(NETLIST_FILES): $(NETLIST_DIR)/%.spice: $(EXTRACT_DIR)/extract.tcl $(OGLIT_ROOT)/oglit/netlists.py \
		$(OGLIT_ROOT)/oglit/models.py $(NETLIST_DIR)/settings \
		$(if $(EXTRACT_TECH),$(NETLIST_TECH))
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(KIT_GDS)" || { echo "error: $(KIT_GDS) not found (check PDK_ROOT and PDK)" >&2; exit 1; }
	@test -f "$(KIT_CDL)" || { echo "error: $(KIT_CDL) not found" >&2; exit 1; }
	@test -f "$(MAGIC_RC)" || { echo "error: $(MAGIC_RC) not found" >&2; exit 1; }
	rm -rf $(NETLIST_DIR)/work/$*
	mkdir -p $(NETLIST_DIR)/work/$*
	cd $(NETLIST_DIR)/work/$* && CELL=$* GDS=$(KIT_GDS) CDL=$(KIT_CDL) NETLIST=extracted.spice TOLERANCE=$(EXTRESIST_TOLERANCE) RESISTANCE=$(EXTRACT_RESISTANCE) TECH=$(EXTRACT_TECH) EXTRESIST_SKIP='$(EXTRESIST_SKIP)' \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath $(EXTRACT_DIR)/extract.tcl) \
	  </dev/null >magic.log 2>&1 \
	  || { grep -v '^Reading' magic.log | tail -n 5 >&2; echo "error: Magic failed on $*, log in $(NETLIST_DIR)/work/$*/magic.log" >&2; exit 1; }
	$(OGLIT_PYTHON) -m oglit.netlists --cdl $(KIT_CDL) --cell $* --short-below $(SHORT_BELOW) \
	  $(SQUARES) --coupling $(COUPLING) $(NETLIST_DIR)/work/$*/extracted.spice $@

# extraction study on unreduced and C-only netlists of its own
STUDY_DIR := build/study
STUDY_CELLS := clkinv_8 o311ai_2 dfrtp_4 mux4_1 dlygate4sd3_1
STUDY_MAKE = $(MAKE) -f $(EXTRACT_DIR)/netlists.mk PYTHON=$(PYTHON) NETLIST_CELLS="$(STUDY_CELLS)" SHORT_BELOW=0
STUDY_SKIP := ndiff pdiff ndiffc pdiffc
STUDY_NETLISTS := $(STUDY_DIR)/netlists

.PHONY: rc-study
rc-study:
	$(STUDY_MAKE) NETLIST_DIR=$(STUDY_NETLISTS)/network DIFFUSION_RESISTANCE=network CONTACTS=twice COUPLING=twice netlists
	$(STUDY_MAKE) NETLIST_DIR=$(STUDY_NETLISTS)/skip DIFFUSION_RESISTANCE=network CONTACTS=twice COUPLING=twice \
	  EXTRESIST_SKIP="$(STUDY_SKIP)" netlists
	$(STUDY_MAKE) NETLIST_DIR=$(STUDY_NETLISTS)/twice DIFFUSION_RESISTANCE=model CONTACTS=twice COUPLING=twice netlists
	$(STUDY_MAKE) NETLIST_DIR=$(STUDY_NETLISTS)/contacts DIFFUSION_RESISTANCE=model CONTACTS=model COUPLING=once netlists
	$(STUDY_MAKE) NETLIST_DIR=$(STUDY_NETLISTS)/once DIFFUSION_RESISTANCE=model CONTACTS=network COUPLING=once netlists
	$(STUDY_MAKE) NETLIST_DIR=$(STUDY_NETLISTS)/c EXTRACT_RESISTANCE=no netlists
	$(OGLIT_PYTHON) $(EXTRACT_DIR)/rc_study.py --network $(STUDY_NETLISTS)/network --skip $(STUDY_NETLISTS)/skip \
	  --twice $(STUDY_NETLISTS)/twice --contacts $(STUDY_NETLISTS)/contacts --once $(STUDY_NETLISTS)/once \
	  --c $(STUDY_NETLISTS)/c --build $(STUDY_DIR)
