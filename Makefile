PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sabcountpixel.toml
BENCH ?= count
CORNER ?= tt
CORNERS := tt ss ff

.PHONY: all gmid sizing deps test sim count long crossings records model-records trim-record plots signoff clean

all: gmid logic layout

include rtl/logic.mk
include layout/layout.mk
include flow/flow.mk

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
	$(SIGNOFF) sim $(CONFIG) early --corner slow,fast

# each block's shortest bench, and the count, at the corners between the sign-off's own; the
# figures go to build/crossings, one file a run, and its table; a run that fails is listed so
CROSSING_CORNERS := ss_cold_low ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := startup pulse noise wake stability dac count

crossings: $(CROSSING_CORNERS:%=crossing-%)
	$(PYTHON) crossings/table.py build/crossings > build/crossings/table.txt
	cat build/crossings/table.txt

crossing-%: all
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim crossings/crossings.toml $$bench --corner $* --out build/signoff/crossing_$${bench}_$* \
			> build/crossings/$${bench}_$*.txt 2>&1 || echo "crossing: $$bench at $* failed"; \
	done

# long records of the channel, written to doc/records and committed: the model's threshold scan,
# count rate and linearity from a model bench run at typical, and the trim bench's samples
RECORDS := doc/records

records: model-records trim-record

model-records: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out build/records/model
	$(PYTHON) model/record.py model build/records/model/spec/model/tt $(RECORDS)

trim-record: all
	$(SIGNOFF) sim $(CONFIG) trim --corner tt -j 4 --out build/records/trim
	$(PYTHON) model/record.py trim build/records/trim/spec/trim $(RECORDS)/trim.txt

# plots of the reference pages, from a sign-off run's folder and the records
PLOT_RUNS ?= build/signoff/sabcountpixel

plots:
	$(PYTHON) doc/plots.py $(PLOT_RUNS)

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
