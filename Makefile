PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sabcountpixel.toml
BENCH ?= count
CORNER ?= tt
CORNERS := tt ss ff

.PHONY: all gmid sizing deps test sim count long signoff clean

all: gmid logic layout

include rtl/logic.mk
include layout/layout.mk

gmid: $(CORNERS:%=build/gmid/nmos_%.csv)

build/gmid/nmos_%.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py --corners $*

sizing: gmid
	cd sizing && $(PYTHON) chain.py && $(PYTHON) bias.py && $(PYTHON) comparator.py

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: deps logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory test-logic

sim: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

count:
	$(MAKE) --no-print-directory sim BENCH=count CORNER=tt

# the long co-simulated runs, held at typical in the sign-off, at the other corners
long: all
	$(SIGNOFF) sim $(CONFIG) early rate --corner slow,fast

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
