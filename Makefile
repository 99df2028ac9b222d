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

# every configuration under signoff/, the drawn blocks first and the channel last, then the
# unit tests of the measurement code
BLOCK_CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml))

# the blocks' configurations run four at a time on two cores each, each into its own log
test: netlists layout
	@status=0; \
	printf '%s\n' $(BLOCK_CONFIGS) | xargs -P 4 -I {} sh -c 'signoff run {} -j 2 > build/$$(basename {} .toml).signoff.log 2>&1' || status=1; \
	for config in $(BLOCK_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	exit $$status
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@$(MAKE) --no-print-directory unit

UNIT_TESTS := tests/measure.test tests/ratings.test tests/trim.test tests/crossings.test tests/logic.test tests/flow.test tests/datasheet.test tests/model.test

# each file prints 'NAME: N passed, N failed' and exits 1 on a failure
unit:
	@mkdir -p build
	@status=0; for file in $(UNIT_TESTS); do \
	    tclsh $$file > build/unit.$$(basename $$file .test).log 2>&1 || status=1; \
	    grep -h ' passed, ' build/unit.$$(basename $$file .test).log || status=1; \
	done; \
	cat build/unit.*.log | awk '/ passed, .* failed$$/ { p += $$(NF-3); f += $$(NF-1) } END { print p " passed, " f " failed" }'; \
	exit $$status

# the channel at typical with the built-in element; figures, then the echo drawn to build/echo.png
demo: netlists
	signoff sim $(CONFIG) channel --corner tt --out build/demo
	gnuplot -e "data='$$(find build/demo -name channel.txt | head -n 1)'; output='build/echo.png'" doc/echo.gp
	@echo "echo drawn to build/echo.png"

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# corners that ci leaves out, and mismatch with more samples than ci; each writes its table in doc/
.PHONY: crossings mismatch
crossings: netlists layout
	tclsh benches/crossings.tcl crossings

mismatch: netlists layout
	tclsh benches/crossings.tcl mismatch

clean:
	rm -rf build

# the datasheet: its plots from its own simulations, its tables from the values of a run
# (by default the last make test); DATASHEET_RUN names that run in the generated files
DATASHEET_VALUES ?= build/signoff/clampreceiver/spec/values.csv
DATASHEET_TRIM ?= $(DATASHEET_VALUES)
DATASHEET_RUN ?=

.PHONY: datasheet
datasheet: netlists doc/layout.png
	tclsh doc/datasheet.tcl table $(DATASHEET_VALUES) "$(DATASHEET_RUN)"
	tclsh doc/datasheet.tcl plots $(DATASHEET_TRIM) "$(if $(filter $(DATASHEET_VALUES),$(DATASHEET_TRIM)),$(DATASHEET_RUN))"

# long records on the real-number model at one corner, written to doc/model.rst
.PHONY: model-records
model-records: netlists
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model-records
	tclsh benches/model.tcl records build/model-records/spec/model/$(CORNER) doc/model.rst \
	    "make model-records at $(CORNER), commit $$(git log -1 --format=%h)"

# trim_sar's own testbench and reset test in Icarus, and its layout from the stock OpenROAD flow,
# timed at slow and fast in build/flow
.PHONY: logic flow

logic:
	SIGNOFF_DIR=build/trim_logic tclsh benches/logic.tcl

flow:
	SIGNOFF_DIR= tclsh flow/trim_sar.tcl

# every block drawn on the kit's generators from its script, and the core's picture for the documents
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_RUN = the blocks as drawn by make layout from layout/ of commit $(shell git log -1 --format=%h -- layout)

.PHONY: layout

layout: $(LAYOUT_CELLS:%=build/layout/%.mag)

build/layout/%.mag build/layout/%.gds: layout/%.tcl layout/draw.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl
	@test -s build/layout/$*.mag && test -s build/layout/$*.gds

# every drawn block side by side, the core first
LAYOUT_ORDER := lna_core $(filter-out lna_core,$(LAYOUT_CELLS))

doc/layout.png: $(LAYOUT_CELLS:%=build/layout/%.gds) layout/picture.py
	GDS="$(LAYOUT_ORDER:%=build/layout/%.gds)" PNG=$@ RUN="$(LAYOUT_RUN)" klayout -zz -r layout/picture.py
