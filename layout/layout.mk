# Pixel layout, its row of eight and the netlist that LVS compares it with
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PIXEL_CELLS := build/xschem/integrator.spice build/xschem/event_generator.spice \
	build/xschem/pixel_handshake.spice

.PHONY: layout

all: layout

layout: build/layout/pixel.gds build/layout/pixel_row.gds build/lvs/pixel.spice

# Magic exits with 0 after a script error, so the GDS itself tells whether the script ran through
build/layout/pixel.gds: layout/pixel.tcl
	$(MAGIC) layout/pixel.tcl </dev/null
	@test -s $@ || { echo "layout/pixel.tcl wrote no $@"; exit 1; }

build/layout/pixel_row.gds: layout/pixel_row.tcl build/layout/pixel.gds
	$(MAGIC) layout/pixel_row.tcl </dev/null
	@test -s $@ || { echo "layout/pixel_row.tcl wrote no $@"; exit 1; }

# The leaf cells and the pixel above them, less the wire-load capacitors of netlist/pixel.spice
build/lvs/pixel.spice: $(PIXEL_CELLS) netlist/pixel.spice
	@mkdir -p build/lvs
	{ cat $(PIXEL_CELLS); grep -v '^[cC]' netlist/pixel.spice; } > $@
