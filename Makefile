PYTHON ?= python3
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
CONFIG := signoff/portage_hold.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := signoff/th_fc_stage.toml signoff/th_out_stage.toml

# Sizing targets
TS ?= 30n
ESS ?= 0.05
PM ?= 70

# Bench conditions: CORNER is a corner (ss_cold) or a process (ss), which takes its corner
# nearest to TEMP; TEMP and VDD default to the corner's own
CORNER ?= tt
TEMP ?=
VDD ?=
JOBS ?= 4
BENCHES := step loop_dm loop_cm noise offset
DATASHEET_RUNS ?= build/datasheet
CONDITIONS = $(PYTHON) -m portage_hold.conditions --corner $(CORNER) --temp '$(TEMP)' --vdd '$(VDD)'

.PHONY: deps size bench conditions test switch step-mismatch step-mismatch-extracted offset-mismatch diagram layout \
	extract model sfdr record datasheet

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

size: deps
	$(PYTHON) -m portage_hold.size --ts $(TS) --ess $(ESS) --pm $(PM) spice/*.spice

bench: deps layout
	set -e; conditions="$$($(CONDITIONS))"; signoff sim $(CONFIG) $(BENCHES) $$conditions -j $(JOBS)

conditions:
	@$(CONDITIONS)

# The run is recorded in runs/model/ whatever signoff sim says of the rows, and its status kept.
model: deps layout
	set -e; conditions="$$($(CONDITIONS))"; status=0; \
	signoff sim $(CONFIG) model $$conditions --out build/model || status=$$?; \
	$(PYTHON) scripts/record_model.py build/model runs/model --command "make model CORNER=$(CORNER)$(if $(TEMP), TEMP=$(TEMP))$(if $(VDD), VDD=$(VDD))"; \
	exit $$status

# A 64-sample record through the transistors at tt beside the model's SFDR of the same record,
# recorded in runs/sfdr/ whatever signoff sim says, with its status kept.
sfdr: deps layout
	set -e; status=0; \
	signoff sim $(CONFIG) sfdr_record model --corner tt --out build/sfdr || status=$$?; \
	$(PYTHON) scripts/record_sfdr.py build/sfdr runs/sfdr --command "make sfdr"; \
	exit $$status

test: deps layout
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do signoff run $$config; done

switch: deps layout
	signoff sim $(CONFIG) switch --corner tt,ss_cold

diagram: deps
	$(PYTHON) scripts/block_diagram.py

step-mismatch: deps layout
	$(PYTHON) scripts/step_mismatch.py --corner $(CORNER) --temp '$(TEMP)' --vdd '$(VDD)' --jobs $(JOBS)

# MISMATCH RUNS ON THE EXTRACTED CORE
# CORNER is a corner's name here. Each run is recorded in runs/ whatever signoff sim says of
# the rows, and its status kept. The revision is taken before the run, since a run takes minutes.
OFFSET_SAMPLES ?= 100
STEP_SAMPLES ?= 30
REVISION = revision="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff layout \
	|| echo ' with uncommitted changes')"

offset-mismatch: deps layout
	set -e; status=0; $(REVISION); \
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples $(OFFSET_SAMPLES) -j $(JOBS) \
		--out build/offset_mismatch/$(CORNER) || status=$$?; \
	$(PYTHON) scripts/mismatch_record.py offset build/offset_mismatch/$(CORNER) \
		runs/offset_mismatch_$(CORNER).log --corner $(CORNER) --samples $(OFFSET_SAMPLES) \
		--command "make offset-mismatch CORNER=$(CORNER) JOBS=$(JOBS)" --revision "$$revision"; \
	exit $$status

step-mismatch-extracted: deps layout
	set -e; status=0; $(REVISION); \
	signoff sim $(CONFIG) step --corner $(CORNER) --samples $(STEP_SAMPLES) -j $(JOBS) \
		--out build/step_mismatch/$(CORNER) || status=$$?; \
	$(PYTHON) scripts/mismatch_record.py step build/step_mismatch/$(CORNER) \
		runs/step_mismatch_extracted_$(CORNER).log --corner $(CORNER) --samples $(STEP_SAMPLES) \
		--command "make step-mismatch-extracted CORNER=$(CORNER) JOBS=$(JOBS)" --revision "$$revision"; \
	exit $$status

layout:
	$(LAYOUT_PYTHON) layout/ota_core.py

extract: deps layout
	set -e; for config in $(DRAWN); do signoff run $$config --only drc,pex,lvs; done
	set -e; conditions="$$($(CONDITIONS))"; signoff sim $(CONFIG) step $$conditions

record: deps
	$(PYTHON) -m portage_hold.record $(CONFIGS)

datasheet: deps layout
	$(PYTHON) scripts/datasheet.py --jobs $(JOBS) --out $(DATASHEET_RUNS)
