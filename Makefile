PDK_ROOT ?= $(error PDK_ROOT must name the folder that holds sky130A)

# Magic 8.3 crashes at start-up when HOME is unset, so the tools get a home under build/
ifndef HOME
export HOME := $(CURDIR)/build/home
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELL_LISTS = cells/library.tcl

.PHONY: all layouts views netlists committed-views signoff check-guards test

all: layouts netlists

layouts:
	rm -rf build/mag
	mkdir -p build
	ARLO_CELLS="$(CELL_LISTS)" $(MAGIC) tools/build_layouts.tcl > build/layouts.log 2>&1 || { cat build/layouts.log; exit 1; }
	@grep -c '^built ' build/layouts.log | sed 's/$$/ layouts built/'

views:
	rm -rf build/xschem
	tclsh tools/build_views.tcl build/xschem $(CELL_LISTS) > /dev/null

netlists: views
	rm -rf build/netlist
	PDK_ROOT=$(PDK_ROOT) tools/netlist.sh build/xschem build/netlist

committed-views:
	tclsh tools/build_views.tcl -committed xschem $(CELL_LISTS)

signoff: all
	status=0; \
	signoff run signoff/library.toml || status=1; \
	signoff run signoff/clock4m.toml || status=1; \
	exit $$status

check-guards: layouts
	tclsh checks/guard.tcl build/mag/*.mag

test:
	tclsh tests/all.tcl
