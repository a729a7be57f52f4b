PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG := signoff/hohta.toml
REVIEW := bench/review/review.toml

BLOCKS := hohta_bias hohta_sense hohta_taps hohta_comp hohta_rearm hohta_schmitt
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)

.PHONY: all typical netlists layout layout-png plots model-record crossings test signoff review review-trim review-r43 review-dip review-hotdip review-range review-band review-spread review-modes blocks lock clean

all: typical

# whole circuit at typical: trip points, errors and hysteresis of both ranges
typical: netlists layout
	signoff sim $(CONFIG) func --corner tt --samples 0

netlists: .spiceinit $(NETLISTS)

# ngspice finds the kit's combined library through sourcepath
.spiceinit:
	printf 'setcs sourcepath = ( $$sourcepath %s/sky130A/libs.tech/combined )\nset num_threads=1\n' $(PDK_ROOT) > $@

# the tap string, typed out by its script
xschem/hohta_taps.sch: xschem/hohta_taps.py
	python3 $<

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<

# drawn core: one magic script a cell, gds and mag under build/layout
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/hohta_*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

# pictures of the drawn cells for the documents
layout-png: layout
	for cell in $(DRAWN); do klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$$cell.png -r layout/snapshot.py || exit 1; done

# datasheet plots: func and response at tt, and the model fits of model-record
plots: netlists layout
	signoff sim $(CONFIG) func response --corner tt --samples 0 --out build/signoff/plots
	test -d build/signoff/model || $(MAKE) model-record
	python3 doc/plots.py build/signoff/plots build/signoff/model

# model fit at every corner, then every code's trip point and the trimmed spread of 1,000 model samples
model-record: netlists layout
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/signoff/model
	python3 -m model.record build/signoff/model

build/layout/%.gds: layout/%.tcl layout/procs.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log" >&2; exit 1; }

test: netlists
	python3 -m pytest -q tests

signoff: netlists layout
	signoff run $(CONFIG)

lock:
	signoff lock

# design-review runs, at tt except the hot dips
review: review-trim review-r43 review-dip review-range review-hotdip review-band review-spread

review-trim: netlists
	signoff sim $(REVIEW) trim97 --corner tt --out build/signoff/review.trim97
	signoff sim $(REVIEW) trim73 --corner tt --out build/signoff/review.trim73

# the R43 case: the DC trip of code 16 and searches just under it and 0.2 C over it
review-r43: netlists
	signoff sim $(REVIEW) func trim_r43_under trim_r43_over --corner tt --out build/signoff/review.r43

review-dip: netlists
	signoff sim $(REVIEW) dip --corner tt --out build/signoff/review.dip

# dips at the fast corner and 122 C
review-hotdip: netlists
	signoff sim $(REVIEW) hotdip --corner fast_hot --out build/signoff/review.hotdip

# a die inside the band through a deep dip, and a start-up 0.2 C under the trip at ss
review-band: netlists
	signoff sim $(REVIEW) dipband --corner tt --at temp=82 --out build/signoff/review.dipband
	signoff sim $(REVIEW) band --corner slow_cold --at below=0.2 --out build/signoff/review.band

# untrimmed spread with mismatch in one block at a time, plain ngspice at tt
review-spread: netlists
	python3 bench/review/spread.py

# code-16 trips by transient probes: as configured (standard mode, skywaterpdk,
# KLU), in HSPICE compatibility with the same options, and in standard mode
# with the kit's parse and the sparse solver of ngspice's defaults
review-modes: netlists layout
	@mkdir -p build/review
	sed 's/"set ngbehavior=std", //' bench/review/modes.toml > build/review/modes_hsa.toml
	sed 's/, "set skywaterpdk", "option klu"//' bench/review/modes.toml > build/review/modes_plain.toml
	signoff sim bench/review/modes.toml probe -j 3 --out build/signoff/review.modes_std
	signoff sim build/review/modes_hsa.toml probe -j 3 --out build/signoff/review.modes_hsa
	signoff sim build/review/modes_plain.toml probe -j 3 --out build/signoff/review.modes_plain

review-range: netlists
	signoff sim $(REVIEW) range --corner tt --out build/signoff/review.range

# block benches at tt, one log each in build/blocks
BLOCK_BENCHES := $(wildcard bench/blocks/*.spice)

blocks: netlists
	@mkdir -p build/blocks
	@for deck in $(BLOCK_BENCHES); do \
		echo "ngspice $$deck"; \
		ngspice -b $$deck > build/blocks/$$(basename $$deck .spice).log 2>&1 || exit 1; \
	done

# block benches at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: netlists
	python3 bench/crossings.py

clean:
	rm -rf build .spiceinit
