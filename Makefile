# Kenseg build

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := module
SHIFTER_KINDS := psfz psfh psfm psf npm np npl
SHIFTER_CELLS := $(SHIFTER_KINDS:%=shin_%) $(SHIFTER_KINDS:%=shref_%)
TEST_CELLS := lib_test lib_features lib_resistor
PWL8_CELLS := pwl8_bias pwl8_ladder pwl8_filter

# Module variants, one for every pair width of the pwl8 parameter dict
MODULE_VARIANTS := $(shell tclsh tools/netlist.tcl variants pwl8)
ifneq ($(.SHELLSTATUS),0)
$(error tools/netlist.tcl could not list the module variants of pwl8)
endif

.PHONY: all netlist layout test clean

all: netlist layout

netlist: $(CELLS:%=build/netlist/%.spice) build/netlist/pwl8.spice

layout: $(CELLS:%=build/gds/%.gds) $(MODULE_VARIANTS:%=build/gds/%.gds) $(SHIFTER_CELLS:%=build/gds/%.gds) $(PWL8_CELLS:%=build/gds/%.gds) build/gds/pwl8.gds $(TEST_CELLS:%=build/gds/%.gds)

# The pwl8 cells read the parameter dict and the placement study, and pwl8 places every cell
# that its netlist names and routes it as the netlist connects it.
$(PWL8_CELLS:%=build/gds/%.gds): lib/kenseg/schematic.tcl designs/pwl8/pwl8.params designs/pwl8/pwl8.placement
build/gds/pwl8.gds: layout/pwl8.tcl build/netlist/pwl8.spice $(MODULE_VARIANTS:%=build/gds/%.gds) $(SHIFTER_CELLS:%=build/gds/%.gds) $(PWL8_CELLS:%=build/gds/%.gds)
	mkdir -p build/gds build/mag
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pwl8.tcl < /dev/null > build/gds/pwl8.magic.txt 2>&1
	test -s $@

# xschem writes no netlist, and still exits 0, when it finds no .xschem folder in HOME,
# so it runs with a HOME of its own and the output is checked.
# Every multiplied device gets mult as well as m, so that it has the mismatch of its whole area,
# because the kit divides its mismatch by sqrt(l * w * mult) and xschem's LVS format writes m alone.
# The own symbols in xschem/ are found through the library path.
build/netlist/%.raw.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/netlist build/home/.xschem
	rm -f $@
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set lvs_netlist 1; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/netlist -N $*.raw.spice $< > build/netlist/$*.xschem.txt 2>&1
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@
	sed -i -E '/ mult=/! s/ m=([0-9]+)$$/ mult=\1 m=\1/' $@

# The module schematic takes its pair width as the parameter wpair, whose default is in its symbol.
build/netlist/module.spice: build/netlist/module.raw.spice lib/kenseg/schematic.tcl tools/netlist.tcl
	tclsh tools/netlist.tcl module $< $@

# pwl8 holds a module variant for every pair width of its parameter dict, and the shifter cells
xschem/pwl8.sch xschem/pwl8.sym: designs/pwl8/pwl8.params designs/pwl8/pwl8.placement lib/kenseg/schematic.tcl tools/schematic.tcl
	tclsh tools/schematic.tcl pwl8

build/netlist/pwl8.spice: build/netlist/pwl8.raw.spice build/netlist/module.raw.spice cells/shifters.spice designs/pwl8/pwl8.params lib/kenseg/schematic.tcl tools/netlist.tcl
	tclsh tools/netlist.tcl pwl8 build/netlist/pwl8.raw.spice build/netlist/module.raw.spice $@

build/gds/%.gds: layout/%.tcl layout/lib/strip.tcl
	mkdir -p build/gds build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/gds/$*.magic.txt 2>&1
	test -s $@

# The module takes its default pair width from its symbol
build/gds/module.gds: lib/kenseg/schematic.tcl xschem/module.sym

# Every module variant comes from the module generator at the pair width in its name
build/gds/module_w%.gds: layout/module.tcl layout/lib/strip.tcl lib/kenseg/schematic.tcl
	mkdir -p build/gds build/mag
	rm -f $@
	MODULE_CELL=module_w$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/module.tcl < /dev/null > build/gds/module_w$*.magic.txt 2>&1
	test -s $@

# Every shifter cell comes from one generator and the kind table
build/gds/shin_%.gds: layout/shifters.tcl layout/lib/strip.tcl lib/kenseg/shifters.tcl
	mkdir -p build/gds build/mag
	SHIFTER_CELL=shin_$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/shifters.tcl < /dev/null > build/gds/shin_$*.magic.txt 2>&1
	test -s $@

build/gds/shref_%.gds: layout/shifters.tcl layout/lib/strip.tcl lib/kenseg/shifters.tcl
	mkdir -p build/gds build/mag
	SHIFTER_CELL=shref_$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/shifters.tcl < /dev/null > build/gds/shref_$*.magic.txt 2>&1
	test -s $@

build/gds/%.gds: layout/test/%.tcl layout/lib/strip.tcl
	mkdir -p build/gds build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/test/$*.tcl < /dev/null > build/gds/$*.magic.txt 2>&1
	test -s $@

test: all
	tclsh tests/all.tcl

clean:
	rm -rf build
