PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS     ?= $(shell nproc)

SKY130_CELLS = ldo_pass_sky130 ldo_cc_sky130
NETLISTS = $(SKY130_CELLS:%=build/netlist/%.spice)
LAYOUTS  = $(SKY130_CELLS:%=build/gds/%.gds)

.PHONY: all netlists layouts tables sizes test unit signoff pending mirror mismatch clean

all: tables sizes netlists layouts

netlists: $(NETLISTS) $(SKY130_CELLS:%=build/netlist/sim/%.spice)
layouts: $(LAYOUTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc design/sky130.tcl
	bash bin/netlist $< $@

build/netlist/sim/%.spice: xschem/%.sch xschem/xschemrc design/sky130.tcl
	bash bin/netlist $< $@ sim

build/gds/%.gds: layout/sky130/%.tcl layout/sky130/build.tcl layout/sky130/paint.tcl design/sky130.tcl
	@mkdir -p build/gds build/log
	rm -f $@
	CELL=$* GDS_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/sky130/build.tcl \
	    > build/log/magic_$*.log 2>&1 < /dev/null || { tail -30 build/log/magic_$*.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; tail -30 build/log/magic_$*.log; exit 1; }

# gm/ID tables of both kits at every corner
tables: build/tables/.done

build/tables/.done: bin/make_tables sizer/tables.tcl sizer/kit.tcl sizer/spice.tcl sizer/limits.tcl $(wildcard signoff/*.limits.toml)
	tclsh bin/make_tables --jobs $(JOBS)
	@touch $@

# sizes of every device on both kits; budgets listed in design/KIT.unmet are known misses
sizes: build/sizes.done

build/sizes.done: build/tables/.done bin/size_ldo $(wildcard sizer/*.tcl design/*.tcl design/*.unmet tables/*/mismatch.txt signoff/*.limits.toml)
	@rm -f $@
	tclsh bin/size_ldo --kit sky130 --jobs $(JOBS) --known design/sky130.unmet
	tclsh bin/size_ldo --kit ihp --jobs $(JOBS) --known design/ihp.unmet
	@touch $@

# mirror of MP and M14 on every corner, written to doc/pass_device.md
mirror: build/netlist/sim/ldo_pass_sky130.spice
	tclsh bin/mirror_run --netlist $< --jobs $(JOBS) --doc doc/pass_device.md

# mismatch tables of both kits, committed under tables/ (CI does not run this)
mismatch:
	tclsh bin/mismatch_table --kit sky130 --jobs $(JOBS) --samples 200
	tclsh bin/mismatch_table --kit ihp --jobs $(JOBS) --samples 200

unit: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/ldo_sky130.toml

pending:
	@echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending

test: all
	tclsh tests/all.tcl
	@start=$$(date +%s); status=0; \
	signoff run signoff/ldo_sky130.toml || status=$$?; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
