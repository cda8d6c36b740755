# Tunvik transmitter slice: benches, tests and sign-off.

CORNER ?= tt
PYTHON ?= python3
CONFIG = signoff/tunvik.toml
PLOTS = build/plots

# signoff shows a bench's log only once the bench ends, so tunvik.follow prints its lines as they come
SIM = $(PYTHON) -m tunvik.follow signoff sim $(CONFIG)

.PHONY: setup lane model logic pulse driver output channel clockpath serial clock lane-worst-seed detector comparator-cold rtl test unit signoff clean flow flow-plot

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Main job: the whole transistor lane at one corner, without the doubled wire loads of the stretch row
lane: setup
	mkdir -p $(PLOTS)
	TUNVIK_PLOT_DIR=$(abspath $(PLOTS)) $(SIM) lane --corner $(CORNER) --at wire=1 --out build/sim/lane-$(CORNER)

model pulse driver channel clockpath serial detector: setup
	mkdir -p $(PLOTS)
	TUNVIK_PLOT_DIR=$(abspath $(PLOTS)) $(SIM) $@ --corner $(CORNER) --out build/sim/$@-$(CORNER)

# Output views for the datasheet at tt, ss and ff in turn, one run folder a corner
OUTPUT_CORNERS = tt ss ff
output: setup
	for corner in $(OUTPUT_CORNERS); do \
	  $(SIM) output --corner $$corner --out build/sim/output-$$corner || exit 1; \
	done

# The comparator's trim reach at slow and cold, where the row comparator_range_cold holds it
comparator-cold: setup
	$(SIM) comparator --corner ss --at temp=-20 --out build/sim/comparator-cold

# The clock bench: 16 mismatch seeds at ss, side by side
CLOCK_RUN = build/sim/clock
clock: setup
	$(SIM) clock --corner ss --out $(CLOCK_RUN)

# R9: the lane at ss whose iqtrim, dcc and clkbuf carry the offsets and codes of the clock run's
# seed with the narrowest window. It reuses the clock run when there is one.
lane-worst-seed: setup
	test -n "$$(find $(CLOCK_RUN) -name summary.json 2>/dev/null)" || $(MAKE) --no-print-directory clock
	record=$$($(PYTHON) -m tunvik.clock_bench narrowest $(CLOCK_RUN)) && \
	TUNVIK_CLOCK_SEED=$$record $(SIM) lane --corner ss --at wire=1 --out build/sim/lane-worst-seed

# Whether the RTL's trained post is the transistors' best: the lane's training, then its PRBS run
# at post - 2 to post + 2 with null keeping the total, side by side. SWEEP_STEPS=3,4 runs other steps.
SWEEP_STEPS ?=
.PHONY: lane-post-sweep
lane-post-sweep: setup
	TUNVIK_SWEEP_STEPS=$(SWEEP_STEPS) $(SIM) post_sweep --corner $(CORNER) --at wire=1 \
	  --out build/sim/lane-post-sweep-$(CORNER)$(if $(SWEEP_STEPS),-$(subst $(comma),_,$(SWEEP_STEPS)))
comma := ,

# Studies outside CI, one signoff sim a run: STUDY_BENCHES narrows them, STUDY_JOBS counts ngspice processes
STUDY_BENCHES ?=
STUDY_JOBS ?= 2
STUDY_OPTIONS = $(if $(STUDY_BENCHES),--bench $(STUDY_BENCHES)) --jobs $(STUDY_JOBS)

.PHONY: crossed wire-study

crossed: setup
	$(PYTHON) -m tunvik.studies crossed $(STUDY_OPTIONS)

# The lane runs twice here, about 14 CPU minutes each
wire-study: setup
	$(PYTHON) -m tunvik.studies wire $(STUDY_OPTIONS)

# IBIS view: the ibis bench at each corner in turn, then ibis/tunvik.ibs from the three runs
IBIS_CORNERS = tt ss ff
.PHONY: ibis
ibis: setup
	for corner in $(IBIS_CORNERS); do \
	  $(SIM) ibis --corner $$corner --out build/sim/ibis-$$corner || exit 1; \
	done
	$(PYTHON) -m tunvik.ibis write $(foreach corner,$(IBIS_CORNERS),build/sim/ibis-$(corner)) --out ibis/tunvik.ibs

# The logic bench has no corner
logic: setup
	mkdir -p $(PLOTS)
	TUNVIK_PLOT_DIR=$(abspath $(PLOTS)) $(SIM) logic --out build/sim/logic

# The logic through the stock OpenROAD flow on every core, then the picture of the routed block
flow: setup
	$(SIM) flow --out build/sim/flow
	$(MAKE) --no-print-directory flow-plot

# doc/plots/flow_routed.png from the last finished flow run in build/flow
flow-plot:
	bash flow/run.sh plot

# Verilator lint, Yosys synthesis and the Icarus smoke test of rtl/
rtl:
	bash rtl/lint.sh

unit: setup
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG); status=$$?; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# The TX FFE's IBIS-AMI library, which the lane's AMI run loads
AMI_LIBRARY = build/ami/tunvik_tx.so
.PHONY: ami
ami: $(AMI_LIBRARY)

$(AMI_LIBRARY): ami/tunvik_tx.cpp ami/tunvik_tx.h
	mkdir -p $(dir $@)
	g++ -O2 -fPIC -shared -Wall -o $@ ami/tunvik_tx.cpp

# Everything that CI runs
test: ami unit rtl
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
