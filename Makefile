# clampreceiver build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/clampreceiver.toml
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
BENCH ?= channel
CORNER ?= tt

.PHONY: all netlists demo test unit sim clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, or it can exit 1 with no netlist
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.spice $<
	@test -s $@

JOBS ?= $(shell nproc)

# unit tests of the measurement code, then the whole sign-off
test: netlists unit
	signoff run $(CONFIG) -j $(JOBS)
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 build/unit.log

unit:
	@mkdir -p build
	tclsh tests/measure.test | tee build/unit.log

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
