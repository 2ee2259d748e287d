# crislane: the project's commands. `make lane` is the main job (the lane at typical, its figures and eye plot);
# `make test` runs every test and the sign-off, as .ci/run does.
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/crislane.toml
export TMPDIR ?= /tmp
export MPLBACKEND := Agg

.PHONY: all lane lane-behav channel plots ser2to1 test test-rtl test-generated test-units signoff-run pending clean

all: lane

## The main job: the whole lane at the typical corner (codes, PRBS7 through the channel), then the eye plot.
lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt
	cp build/signoff/crislane.sim.lane/spec/lane/tt/eye.png doc/plots/eye_tt.png

## The behavioural lane (every leaf block a stand-in), the reference each transistor block is swapped against.
lane-behav:
	$(SIGNOFF) sim $(CONFIG) lane_behav --corner tt

## The channel bench and its plot.
channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(PYTHON) benches/channel.py --plot doc/plots/channel_loss.png

plots: lane channel

## ser2to1: RTL -> Yosys (kit cells) -> spice/ser2to1.spice (generated; see its header).
ser2to1:
	mkdir -p build/ser2to1
	yosys -q -s flow/ser2to1.ys
	$(PYTHON) flow/v2spice.py build/ser2to1/ser2to1_syn.v spice/ser2to1.spice

## Tests: the RTL bench, the generated netlist against a fresh synthesis, unit tests of the bench arithmetic,
## then the sign-off run (which prints its verdict) and the pending list.
test:
	@$(PYTHON) tests/run_tests.py

test-rtl:
	mkdir -p build/tb
	iverilog -g2012 -o build/tb/ser2to1_tb rtl/ser2to1.sv tb/ser2to1_tb.sv
	vvp -n build/tb/ser2to1_tb

test-generated:
	mkdir -p build/ser2to1
	yosys -q -s flow/ser2to1.ys
	$(PYTHON) flow/v2spice.py build/ser2to1/ser2to1_syn.v build/ser2to1/ser2to1.spice
	diff -u spice/ser2to1.spice build/ser2to1/ser2to1.spice

test-units:
	$(PYTHON) -m pytest -q tests/unit

signoff-run:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
