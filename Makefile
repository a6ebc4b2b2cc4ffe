# ODER row macro
SHELL := /bin/bash
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := integrator event_generator pixel_handshake row_handshake reset_dac reset_buffer
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CORNER ?= typical
BENCH ?= function

.PHONY: all netlists logic sim test signoff clean

all: netlists logic

# Leaf cells from their schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
