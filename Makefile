# bunker-rail: netlists, tests, one bench at one corner, the whole sign-off.
#   make netlists                     xschem leaf cells -> build/netlist/*.spice
#   make test                         pytest (measurement and trim procedure tests)
#   make bench BENCH=whole CORNER=tt  one bench at one corner (signoff sim)
#   make startup-ramps                recorded start-up runs at 100 us, 200 us, 1 ms ramps (tt)
#   make signoff                      the whole sign-off of every configuration
CELLS  := bias ota pass divider taptree
NETS   := $(CELLS:%=build/netlist/%.spice)
BENCH  ?= whole
CORNER ?= tt
CONFIG := signoff/bunker_rail.toml

.PHONY: all netlists test bench signoff startup-ramps clean
all: netlists

netlists: $(NETS)

# The divider and the tap tree are regular: their schematics are typed out by scripts.
ip/divider/divider.sch: scripts/gen_divider.py
	python3 scripts/gen_divider.py
ip/taptree/taptree.sch: scripts/gen_taptree.py
	python3 scripts/gen_taptree.py

.SECONDEXPANSION:
build/netlist/%.spice: ip/$$*/$$*.sch scripts/netlist.sh
	scripts/netlist.sh $*

test:
	python3 -m pytest -q tests

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

# Recorded start-up runs at tt (design review DR1): 100 us, 200 us and 1 ms VIN ramps.
startup-ramps: netlists
	signoff sim $(CONFIG) startramp --corner tt --at tramp=1e-4,2e-4,1e-3 --out build/startup-ramps

clean:
	rm -rf build spec
