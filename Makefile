PYTHON ?= python3
VENV := .venv
SWBUS := $(VENV)/bin/python -m swbus.cli
KITS := sky130hd sg13g2 sky130hdll
# kits whose extracted view is written and signed off
EXTRACTED_KITS := sky130hd sg13g2 sky130hdll
# kits whose sample case CI studies
STUDY_KITS := sky130hd
# kits whose every case make studies; the others study their sample case alone
FULL_STUDY_KITS := sky130hd sg13g2

.PHONY: all configs sample-extract sample-characterise sample-playback sample-study extract characterise liberty bus sta playback study model report lib grids sample test signoff clean

all: model

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

# Magic's netlists of every cell; the result is committed under netlists/
extract: $(VENV)/installed
	for kit in $(KITS); do $(SWBUS) extract $$kit || exit 1; done

characterise: $(VENV)/installed
	for kit in $(KITS); do $(SWBUS) characterise $$kit || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) characterise $$kit --view extracted || exit 1; done

liberty: characterise
	for kit in $(KITS); do $(SWBUS) liberty $$kit || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) liberty $$kit --view extracted || exit 1; done

# the extracted view builds, times and plays back the cases that its paths bench compares
bus: liberty
	for kit in $(KITS); do $(SWBUS) bus $$kit || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) bus $$kit --view extracted --ci || exit 1; done

sta: bus
	for kit in $(KITS); do $(SWBUS) sta $$kit || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) sta $$kit --view extracted --ci || exit 1; done

# writes the committed records under playback/ as well
playback: sta
	for kit in $(KITS); do $(SWBUS) playback $$kit || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) playback $$kit --view extracted --ci || exit 1; done

study: playback
	for kit in $(FULL_STUDY_KITS); do $(SWBUS) study $$kit || exit 1; done
	for kit in $(filter-out $(FULL_STUDY_KITS),$(KITS)); do $(SWBUS) study $$kit --ci --offsets 41 || exit 1; done

model: study
	for kit in $(FULL_STUDY_KITS); do $(SWBUS) model $$kit || exit 1; done
	for kit in $(filter-out $(FULL_STUDY_KITS),$(KITS)); do $(SWBUS) model $$kit --ci || exit 1; done
	$(SWBUS) report model

report:
	$(SWBUS) report

# the grid search; its result is committed under grids/. The drivers come first, because the
# receiver's slew axis is sized by timing the bus cases with them.
grids: $(VENV)/installed
	for kit in $(KITS); do $(SWBUS) characterise $$kit --refine --cells drivers || exit 1; done
	for kit in $(KITS); do $(SWBUS) liberty $$kit --committed || exit 1; done
	for kit in $(KITS); do $(SWBUS) characterise $$kit --refine --cells latch,receiver || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) characterise $$kit --view extracted --refine --cells drivers || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) liberty $$kit --view extracted --committed || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) characterise $$kit --view extracted --refine --cells latch,receiver || exit 1; done

lib:
	for kit in $(KITS); do rm -rf lib/$$kit && mkdir -p lib && cp -r build/lib/$$kit lib/$$kit || exit 1; done

# what CI builds afresh, in the steps that .ci/run times: Magic's netlists of every cell into
# build/netlists; the sample cells on the committed grids in each view, the rest from lib/; the
# compared bus cases, with the sample driver's played back afresh and held to their committed
# records under playback/; and the study of the sample driver's case at N = 4 with 9 offsets, with
# the crosstalk model against it
sample: sample-extract sample-characterise sample-playback sample-study

sample-extract: $(VENV)/installed
	for kit in $(KITS); do SWBUS_NETLISTS=build/netlists $(SWBUS) extract $$kit || exit 1; done

sample-characterise: $(VENV)/installed
	for kit in $(KITS); do $(SWBUS) characterise $$kit --sample || exit 1; done
	for kit in $(KITS); do $(SWBUS) liberty $$kit --committed || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) characterise $$kit --view extracted --sample || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) liberty $$kit --view extracted --committed || exit 1; done

sample-playback: $(VENV)/installed
	for kit in $(KITS); do $(SWBUS) bus $$kit --ci || exit 1; done
	for kit in $(KITS); do $(SWBUS) sta $$kit --ci || exit 1; done
	for kit in $(KITS); do $(SWBUS) playback $$kit --check || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) bus $$kit --view extracted --ci || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) sta $$kit --view extracted --ci || exit 1; done
	for kit in $(EXTRACTED_KITS); do $(SWBUS) playback $$kit --view extracted --check || exit 1; done

# the study sample takes sky130hd alone: both kits' studies and models took 736 s of the 3,426 s
# that CI took on 2 cores at 28c8a80 (doc/method.rst, CI)
sample-study: $(VENV)/installed
	for kit in $(STUDY_KITS); do $(SWBUS) study $$kit --ci || exit 1; done
	for kit in $(STUDY_KITS); do $(SWBUS) model $$kit --ci || exit 1; done

# two workers, the cores of CI's machine; a fixed count, since auto would take every core here
test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q -n 2

# the sign-off configurations that CI runs whole
configs:
	@echo $(KITS) $(addsuffix -extracted,$(EXTRACTED_KITS))

signoff:
	for config in $(KITS) $(addsuffix -extracted,$(EXTRACTED_KITS)); do signoff run signoff/$$config.toml || exit 1; done

clean:
	rm -rf build
