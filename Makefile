# bunker-rail: netlists, tests, one bench at one corner, the whole sign-off.
#   make netlists                     xschem leaf cells -> build/netlist/*.spice
#   make test                         pytest: tests/ (measurements), trim/tests/ (trim, tester)
#   make bench BENCH=whole CORNER=tt  one bench at one corner (signoff sim)
#   make startup-ramps                recorded start-up runs at 100 us, 200 us, 1 ms ramps (tt)
#   make signoff                      the whole sign-off of every configuration
#   make layout                       the drawn core (Magic, layout/core.tcl) -> build/layout/,
#                                     and its schematic build/netlist/core.spice
#   make layout-png                   doc/core_layout.png from build/layout/core.gds
#   make model                        the Verilog-A model (model/bunker_rail.va, openvaf)
#                                     -> build/model/bunker_rail.osdi
#   make records                      long model records beside transistor points -> build/records/
#   make plots                        the datasheet's plots: signoff sim runs -> build/plots/, doc/plots/*.png
CELLS  := lshift bias ota pass drive divider taptree bor
NETS   := $(CELLS:%=build/netlist/%.spice)
BENCH  ?= whole
CORNER ?= tt
CONFIG := signoff/bunker_rail.toml

.PHONY: all netlists test bench signoff startup-ramps clean model
all: netlists model

netlists: $(NETS) build/netlist/core.spice

# The divider and the tap tree are regular: their schematics are typed out by scripts.
ip/divider/divider.sch: scripts/gen_divider.py
	python3 scripts/gen_divider.py
ip/taptree/taptree.sch: scripts/gen_taptree.py
	python3 scripts/gen_taptree.py

.SECONDEXPANSION:
build/netlist/%.spice: ip/$$*/$$*.sch scripts/netlist.sh
	scripts/netlist.sh $*

test:
	python3 -m pytest -q tests trim/tests

bench: netlists layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists layout model
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# Recorded start-up runs at tt (design review DR1): 100 us, 200 us and 1 ms VIN ramps.
startup-ramps: netlists layout
	signoff sim $(CONFIG) startramp --corner tt --at tramp=1e-4,2e-4,1e-3 --out build/startup-ramps

clean:
	rm -rf build spec

# The drawn core: one Magic Tcl script in a fresh session. Magic exits 0 even when the script
# fails, so its log is read for errors. The schematic that LVS reads is the core with its three
# leaf cells, in one file.
MAGICRC    = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
.PHONY: layout layout-png
layout: build/layout/core.gds build/netlist/core.spice

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null > build/layout/magic.log 2>&1
	@if grep -n "Error" build/layout/magic.log; then rm -f $@; echo "layout: Magic reported an error (build/layout/magic.log)" >&2; exit 1; fi
	@test -s build/layout/core.mag && test -s build/layout/core.gds
	@echo "layout: build/layout/core.mag, core.gds"

build/netlist/core.spice: build/netlist/ota.spice build/netlist/pass.spice build/netlist/drive.spice ip/core.spice
	cat $^ > $@

layout-png: build/layout/core.gds
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds doc/core_layout.png

# The model: compiled from source, loaded by [spice] osdi and by the model bench's own runs.
model: build/model/bunker_rail.osdi
build/model/bunker_rail.osdi: model/bunker_rail.va
	@mkdir -p build/model
	openvaf $< -o $@

# Long records of the model beside transistor points (model/records.py, doc/records.md); too
# long for CI. build/records/ is emptied first; it fails if any run, point or figure failed.
.PHONY: records
records: model netlists layout
	python3 model/records.py build/records

# The datasheet's plots (doc/plots.py -> doc/plots/*.png) from fresh signoff sim runs in
# build/plots/, one folder for each call. signoff sim exits 1 when a row is missed (the pending
# rows), so its status is not the verdict here: doc/plots.py draws a run only if its post
# printed its figures, and fails on any run, file or figure that is missing or wrong. The
# model's records are drawn too where build/records/ holds them (make records).
PLOTS_RUNS = build/plots/tran build/plots/loop build/plots/noise build/plots/model
.PHONY: plots
plots: netlists layout model
	python3 -m pip install -q --no-cache-dir matplotlib==3.9.2
	signoff sim $(CONFIG) ramp loadstep release startup linestep psrr codes sleepstep bor --corner tt,ss_cold,ff_hot --samples 0 --out build/plots/tran || echo "plots: signoff sim exited non-zero (a missed row or a failed run; doc/plots.py checks each run)"
	signoff sim $(CONFIG) loop --corner tt,ss_cold,ff_hot --at iload=0,1e-3 --out build/plots/loop || echo "plots: signoff sim exited non-zero (see above)"
	signoff sim $(CONFIG) noise --corner ss_cold --at iload=1e-4,1e-3 --out build/plots/noise || echo "plots: signoff sim exited non-zero (see above)"
	signoff sim $(CONFIG) model --corner tt --out build/plots/model || echo "plots: signoff sim exited non-zero (see above)"
	python3 doc/plots.py $(PLOTS_RUNS)
