# VEERA

PYTHON ?= python3
CONFIG := signoff/veera.toml
LOOP_RUN := build/signoff/veera.sim.loop/spec/loop/tt

.PHONY: all deps build test lock lock-full signoff clean

all: build

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

build:
	$(MAKE) -C cosim

test: deps build
	$(PYTHON) -m pytest -v tests
	bash tests/rtl/run.sh
	$(PYTHON) tests/cosim/run_smoke.py

lock: deps build
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN)/loop_settle_transient.csv doc/lock_transient.png \
	    --title "VEERA settling run at 797.3 MHz, typical corner"

# The whole loop on transistors for 2.5 us. It runs for hours on one core, so
# it stays out of CI; its figures and CPU time are recorded in the README.
lock-full: deps build
	signoff sim $(CONFIG) loop_full --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/veera.sim.loop_full/spec/loop_full/tt/loop_full_transient.csv \
	    doc/lock_full_transient.png --title "VEERA whole transistor loop at 797.3 MHz, typical corner"

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

