PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS     ?= $(shell nproc)

KITS = sky130 ihp
SKY130_CELLS = ldo_pass_sky130 ldo_cc_sky130 ldo_cm_sky130
CELLS    = $(foreach kit,$(KITS),ldo_$(kit) ldo_amp_$(kit) ldo_sink_$(kit) ldo_pass_$(kit) ldo_cc_$(kit) ldo_cm_$(kit) ldo_bias_$(kit))
NETLISTS = $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/sim/%.spice)
BENCHES  = iq loopgain psr loadreg dropout offset startup noise linereg loadstep
DECKS    = $(foreach kit,$(KITS),$(BENCHES:%=build/bench/$(kit)/%.spice))
LAYOUTS  = $(SKY130_CELLS:%=build/gds/%.gds) build/pex/ldo_pass_sky130.spice
PASS_GROUPS = 21
PARAMS   = $(KITS:%=design/%.params.tcl)

.PHONY: all netlists layouts tables sizes schematics op stability halved-mp test unit signoff pending mirror mismatch clean

all: tables sizes netlists layouts op stability

netlists: $(NETLISTS) $(DECKS)
layouts: $(LAYOUTS)

# The schematics are typed out from the parameter files and committed; a test
# draws them again and compares.
schematics:
	for kit in $(KITS); do tclsh xschem/draw.tcl $$kit design/$$kit.params.tcl xschem || exit 1; done

build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(PARAMS) $(wildcard xschem/*.sym)
	bash bin/netlist $< $@

build/netlist/sim/%.spice: xschem/%.sch xschem/xschemrc $(PARAMS) $(wildcard xschem/*.sym)
	bash bin/netlist $< $@ sim

# testbenches, one deck a kit
build/bench/sky130/%.spice: xschem/bench/%.sch $(wildcard xschem/bench/*.sym) xschem/xschemrc
	bash bin/netlist $< $@ bench sky130

build/bench/ihp/%.spice: xschem/bench/%.sch $(wildcard xschem/bench/*.sym) xschem/xschemrc
	bash bin/netlist $< $@ bench ihp

build/gds/%.gds: layout/sky130/%.tcl layout/sky130/build.tcl layout/sky130/paint.tcl design/sky130.params.tcl
	@mkdir -p build/gds build/log
	rm -f $@
	CELL=$* GDS_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/sky130/build.tcl \
	    > build/log/magic_$*.log 2>&1 < /dev/null || { tail -30 build/log/magic_$*.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; tail -30 build/log/magic_$*.log; exit 1; }

# The pass cell's coarse network, which sign-off simulates (extracted in
# signoff/ldo_sky130.toml): Magic's resistance network with the capacitances of
# its plain extraction, and the fingers joined in groups. The whole network is
# kept beside it for the comparison test.
build/pex/ldo_pass_sky130.spice: build/gds/ldo_pass_sky130.gds layout/sky130/extract.tcl layout/coarse.tcl
	@mkdir -p build/pex build/log
	rm -f $@
	CELL=ldo_pass_sky130 GDS_IN=$< PEX_DIR=build/pex/magic magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/sky130/extract.tcl > build/log/extract_ldo_pass_sky130.log 2>&1 < /dev/null \
	    || { tail -30 build/log/extract_ldo_pass_sky130.log; exit 1; }
	bash bin/stage coarse_network tclsh layout/coarse.tcl --full build/pex/magic/ldo_pass_sky130.res.spice \
	    --lumped build/pex/magic/ldo_pass_sky130.lumped.spice --ground vsubs \
	    --whole build/pex/ldo_pass_sky130.whole.spice --out $@ --groups $(PASS_GROUPS) --work build/pex/work

# gm/ID tables of both kits at every corner
tables: build/tables/.done

build/tables/.done: bin/make_tables sizer/tables.tcl sizer/kit.tcl sizer/spice.tcl sizer/limits.tcl $(wildcard signoff/*.limits.toml)
	bash bin/stage tables tclsh bin/make_tables --jobs $(JOBS)
	@touch $@

# sizes of every device on both kits, into build/KIT/params.tcl, which a test
# compares with the committed design/KIT.params.tcl; budgets listed in
# design/KIT.unmet are known misses
sizes: build/sizes.done

# Both kits size at once, each with every core, so that neither's searches leave
# cores idle between their batches. Each report goes to build/KIT/size_ldo.log
# and is printed once both are done; the search's progress lines come as they go.
build/sizes.done: build/tables/.done bin/size_ldo xschem/draw.tcl $(wildcard sizer/*.tcl design/sky130.tcl design/ihp.tcl design/*.unmet tables/*/mismatch.txt signoff/*.limits.toml xschem/bench/*)
	@rm -f $@
	@pids=""; for kit in $(KITS); do mkdir -p build/$$kit; \
	    bash bin/stage sizing_$$kit tclsh bin/size_ldo --kit $$kit --jobs $(JOBS) --known design/$$kit.unmet \
	        --params build/$$kit/params.tcl > build/$$kit/size_ldo.log & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for kit in $(KITS); do cat build/$$kit/size_ldo.log; done; exit $$status
	@touch $@

# the compensation searches of the sizing runs, into doc/stability_psr.md
stability: build/sizes.done bin/stability_doc
	tclsh bin/stability_doc doc/stability_psr.md

# closed-loop operating point of both regulators on every corner, into doc/operating_point.md
op: build/op/.done

build/op/.done: bin/op_run sizer/op.tcl $(KITS:%=build/netlist/sim/ldo_%.spice)
	bash bin/stage op tclsh bin/op_run --jobs $(JOBS) --doc doc/operating_point.md > /dev/null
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
	signoff run signoff/ldo_ihp.toml

pending:
	@echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending

test: all
	bash bin/stage unit_tests tclsh tests/all.tcl
	@status=0; \
	for kit in $(KITS); do bash bin/stage signoff_$$kit signoff run signoff/ldo_$$kit.toml || status=1; done; \
	tclsh bin/results_doc doc/results.md || status=1; \
	tclsh bin/flow_time build/flow/flow_time.md || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# review case R3: the SKY130 regulator with MP halved, operating point on every corner
halved-mp: build/netlist/sim/ldo_sky130.spice
	rm -rf build/study/halved_mp && mkdir -p build/study/halved_mp/netlist
	sed 's/^set param(mp_fingers) \([0-9]*\)/echo "set param(mp_fingers) $$((\1 \/ 2))"/e' design/sky130.params.tcl \
	    > build/study/halved_mp/params.tcl
	tclsh xschem/draw.tcl sky130 build/study/halved_mp/params.tcl build/study/halved_mp
	cd build/study/halved_mp && LDO_PARAMS=$(CURDIR)/build/study/halved_mp/params.tcl \
	    bash $(CURDIR)/bin/netlist ldo_sky130.sch netlist/ldo_sky130.spice sim
	tclsh bin/op_run --kits sky130 --jobs $(JOBS) --netlists build/study/halved_mp/netlist \
	    --out build/study/halved_mp/op > build/study/halved_mp/op.md
	grep -E "mp_fingers" build/study/halved_mp/params.tcl; grep -E "^\| (Corner|ss_cold)" build/study/halved_mp/op.md
