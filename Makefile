# VEERA

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/veera.toml
LOOP_RUN := build/signoff/veera.sim.loop/spec/loop/tt

.PHONY: all deps build dtc-layout test lock lock-full logic code-budget model-params noise tuning droop flow pulling crossings signoff clean

all: build

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

build:
	$(MAKE) -C cosim
	$(PYTHON_EXE) layout/dtc.py

# DTC layout from the kit's parameterised cells, and doc/dtc_layout.png
dtc-layout:
	$(PYTHON_EXE) layout/dtc.py --png

test: deps build
	$(PYTHON) -m pytest -v tests
	bash tests/rtl/run.sh
	$(PYTHON) tests/cosim/run_smoke.py

# The bench's log is followed on the terminal while sign-off runs it.
lock: deps build
	signoff sim $(CONFIG) loop --corner tt & sim=$$!; \
	    tail -F -n +1 --pid=$$sim $(LOOP_RUN)/command.log 2>/dev/null; wait $$sim
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN)/loop_settle_transient.csv doc/lock_transient.png \
	    --title "VEERA settling run at 797.3 MHz, typical corner"

# The whole loop on transistors for 2.5 us. It runs for hours on one core, so
# it stays out of CI; its figures and CPU time are recorded in the README.
lock-full: deps build
	signoff sim $(CONFIG) loop_full --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/veera.sim.loop_full/spec/loop_full/tt/loop_full_transient.csv \
	    doc/lock_full_transient.png --title "VEERA whole transistor loop at 797.3 MHz, typical corner"

# logic bench and reset test around the model
logic: build
	signoff sim $(CONFIG) logic --corner tt

# how long after a code-127 fb edge the DTC still takes a code, at slow on the
# extracted converter (quoted in the datasheet and flow/veera_logic.sdc)
code-budget: build
	signoff sim $(CONFIG) dtc_code_budget --corner slow

# refit the model at every corner and keep its parameters for the logic bench;
# a row that misses does not stop the copy, and a corner without its fits does
model-params: deps
	-signoff sim $(CONFIG) model --corner tt,slow,fast
	for corner in tt slow fast; do \
	    cp build/signoff/veera.sim.model/spec/model/$$corner/model.params tests/cases/model_$$corner.params; \
	done

# phase noise by source at tt, and doc/phase_noise.png
noise: deps
	signoff sim $(CONFIG) noise --corner tt
	$(PYTHON) scripts/plot_phase_noise.py build/signoff/veera.sim.noise/spec/noise/tt/phase_noise.csv doc/phase_noise.png

# tuning curves of every band at tt, and doc/vco_tuning.png
tuning: deps
	signoff sim $(CONFIG) vco --corner tt --at points=4
	$(PYTHON) scripts/plot_tuning.py build/signoff/veera.sim.vco/spec/vco/tt_points_4.0/run.log doc/vco_tuning.png \
	    --title "VEERA oscillator bands, schematic, tt (signoff sim vco --at points=4)"

# filter droop over 1 ms in standby at 125 C, every corner
droop:
	signoff sim $(CONFIG) standby_droop --corner tt,slow,fast --at temp=125

# loop logic through the stock OpenROAD flow, about 20 minutes on 2 cores
flow:
	signoff sim $(CONFIG) flow

# The coupled loop at 5, 20 and 50 MHz on transistors, three cores for about
# 40 minutes; its figures are recorded in doc/pulling.rst.
pulling: deps build
	signoff sim $(CONFIG) pulling_runs --corner tt

# block benches at the crossings of the specification's ranges, outside CI (doc/crossings.rst)
CROSSINGS := slow_cold fast_hot_low slow_bcs fast_wcs
CROSSING_BENCHES := vco dtc obuf bbpd_sweep dtc_glitch standby_droop coupling

crossings: build
	status=0; for corner in $(CROSSINGS); do \
	    signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 1 \
	        --out build/signoff/crossings.sim.$$corner || status=1; \
	done; exit $$status

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

