PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

BLOCKS := hohta_bias hohta_sense hohta_taps hohta_comp hohta_schmitt
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)

.PHONY: netlists
netlists: .spiceinit $(NETLISTS)

# ngspice finds the kit's combined library through sourcepath
.spiceinit:
	printf 'setcs sourcepath = ( $$sourcepath %s/sky130A/libs.tech/combined )\nset num_threads=1\n' $(PDK_ROOT) > $@

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
