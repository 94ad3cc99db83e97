PYTHON ?= python3
VENV := .venv
SWBUS := $(VENV)/bin/python -m swbus.cli
KITS := sky130hd sg13g2

.PHONY: all characterise liberty bus sta playback study model report lib grids sample test signoff clean

all: model

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

characterise: $(VENV)/installed
	for kit in $(KITS); do $(SWBUS) characterise $$kit || exit 1; done

liberty: characterise
	for kit in $(KITS); do $(SWBUS) liberty $$kit || exit 1; done

bus: liberty
	for kit in $(KITS); do $(SWBUS) bus $$kit || exit 1; done

sta: bus
	for kit in $(KITS); do $(SWBUS) sta $$kit || exit 1; done

playback: sta
	for kit in $(KITS); do $(SWBUS) playback $$kit || exit 1; done

study: playback
	for kit in $(KITS); do $(SWBUS) study $$kit || exit 1; done

model: study
	for kit in $(KITS); do $(SWBUS) model $$kit || exit 1; done
	$(SWBUS) report model

report:
	$(SWBUS) report

# the grid search; its result is committed under grids/. The drivers come first, because the
# receiver's slew axis is sized by timing the bus cases with them.
grids: $(VENV)/installed
	for kit in $(KITS); do $(SWBUS) characterise $$kit --refine --cells drivers || exit 1; done
	for kit in $(KITS); do $(SWBUS) liberty $$kit --committed || exit 1; done
	for kit in $(KITS); do $(SWBUS) characterise $$kit --refine --cells latch,receiver || exit 1; done

lib:
	for kit in $(KITS); do rm -rf lib/$$kit && mkdir -p lib && cp -r build/lib/$$kit lib/$$kit || exit 1; done

# what CI builds afresh: the sample cells on the committed grids, the rest from lib/, the sample
# driver's bus cases, the playback of the cases that CI holds to the paths bench, and the study of
# the sample driver's case at N = 4 with 9 offsets, with the crosstalk model against it
sample: $(VENV)/installed
	for kit in $(KITS); do $(SWBUS) characterise $$kit --sample || exit 1; done
	for kit in $(KITS); do $(SWBUS) liberty $$kit --committed || exit 1; done
	for kit in $(KITS); do $(SWBUS) bus $$kit --ci || exit 1; done
	for kit in $(KITS); do $(SWBUS) sta $$kit --ci || exit 1; done
	for kit in $(KITS); do $(SWBUS) playback $$kit --ci || exit 1; done
	for kit in $(KITS); do $(SWBUS) study $$kit --ci || exit 1; done
	for kit in $(KITS); do $(SWBUS) model $$kit --ci || exit 1; done

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

signoff:
	for kit in $(KITS); do signoff run signoff/$$kit.toml || exit 1; done

clean:
	rm -rf build
