# VEERA

PYTHON ?= python3
CONFIG := signoff/veera.toml
LOOP_RUN := build/signoff/veera.sim.loop/spec/loop/tt

.PHONY: all deps build test lock signoff clean

all: build

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

build:
	$(MAKE) -C cosim

test: build
	$(PYTHON) -m pytest -v tests
	$(MAKE) -C cosim test

lock: deps build
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN)/lock_transient.csv doc/lock_transient.png

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

