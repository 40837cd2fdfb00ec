CONFIG := signoff/datsam.toml
CORNER ?= tt_1v20_27c

# Tool locations, as .ci/run sets them
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT FLOW_HOME PYTHON_EXE

.PHONY: all netlists rtl layout extraction layout-png plots schematics-png datasheet low-gain-case flow test signoff typical loop8 bench pending clean check

all: netlists rtl layout extraction

netlists:
	tclsh scripts/netlist.tcl

rtl:
	tclsh scripts/rtl.tcl

# Drawn cells: Magic writes each GDS, then the rppd bodies get their EXTBlock.
DRAWN := frontend int2core
layout:
	mkdir -p build/layout
	for cell in $(DRAWN); do \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/$$cell.tcl > build/layout/$$cell.log 2>&1; \
	    test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
	    $(PYTHON_EXE) layout/extblock.py build/layout/$$cell.gds || exit 1; \
	done

# The drawn cells' extraction for simulation: Magic's, through signoff, with parallel fingers merged
# (layout/reduce.tcl). The configurations name it as each cell's extracted netlist. A layout fault builds
# with make layout alone, so that its mismatch is left to signoff's own LVS.
extraction: layout
	signoff extract layout/extract.toml $(DRAWN)
	for cell in $(DRAWN); do tclsh layout/reduce.tcl build/extracted/$$cell.spice build/layout/$$cell.spice || exit 1; done

# Datasheet plots from the model bench of the last signoff run at the typical corner
PLOT_RUN ?= build/signoff/datsam/spec/model/tt_1v20_27c
plots:
	tclsh scripts/datasheet_plots.tcl $(PLOT_RUN) doc

# Datasheet pictures of the OTA1, comparator, OTA2 and int2 input network schematics (needs rsvg-convert, from librsvg2-bin)
schematics-png: netlists
	tclsh scripts/schematic_png.tcl doc ota1 comp ota2 int2in

# Datasheet and README rows from the last signoff run of both configurations:
# make datasheet RUN="CI run of commit abc1234, 2026-12-21"
RUN ?= local signoff run in build/signoff, written at commit $(shell git describe --always --dirty)
DATSAM_VALUES ?= build/signoff/datsam/spec/values.csv
FRONTEND_VALUES ?= build/signoff/frontend/spec/values.csv
INT2CORE_VALUES ?= build/signoff/int2core/spec/values.csv
datasheet:
	tclsh scripts/datasheet.tcl --run "$(RUN)" --datsam $(DATSAM_VALUES) --frontend $(FRONTEND_VALUES) --int2core $(INT2CORE_VALUES)
	tclsh scripts/datasheet.tcl --run "$(RUN)" --datsam $(DATSAM_VALUES) --frontend $(FRONTEND_VALUES) --int2core $(INT2CORE_VALUES) --out README.md

# The model tests' recorded low-gain case
low-gain-case:
	tclsh scripts/low_gain_case.tcl

layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# DWA logic through the OpenROAD flow: worst slack at its slow and fast corners, routing violations.
flow:
	tclsh flow/flow.tcl

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

# The typical conversion: whole modulator at three DC levels.
typical: all
	signoff sim $(CONFIG) mod_dc --corner tt_1v20_27c

# Whole loop for 8 cycles, for timepoints a cycle and CPU time.
loop8: all
	DATSAM_MOD_DC_CYCLES="0 8" signoff sim $(CONFIG) mod_dc --corner tt_1v20_27c

# One bench at one corner: make bench BENCH=ota1 CORNER=ss_1v14_m40c
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Everything CI runs: build, measurement tests, every configuration, the pending list.
check: test
	@rm -rf build/check && mkdir -p build/check
	@# The configurations run side by side, since the whole-modulator jobs set the wall time. A sampler
	@# records their CPU by bench meanwhile (doc/cpu_budget.rst).
	@tclsh scripts/cpu_record.tcl watch . build/check/stop build/check/cpu.record & \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    while [ ! -e build/check/$$(basename $$config .toml).status ]; do sleep 5; done; \
	done; \
	touch build/check/stop; wait
	@failed=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/check/$$name.log; \
	    [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || failed=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== CPU by bench, sampled"; tclsh scripts/cpu_record.tcl table build/check/cpu.record | tee build/check/cpu.txt; \
	exit $$failed

# Each block's shortest bench once at every crossing of the supply, temperature and
# process ranges, two runs at a time, outside CI (doc/crossings.rst).
.PHONY: crossings
crossings: all
	tclsh scripts/crossings.tcl

# The level jobs' solver setting against reltol 1e-3 on one whole level at each corner, outside CI, with
# a whole mod_dc run on the same tree as the reference:
# make reltol-check REFERENCE=build/loop (which holds CORNER/spec/mod_dc/CORNER/level_0.4)
CORNERS := tt_1v20_27c ss_1v14_m40c ff_1v26_85c
RELTOL_LEVEL ?= 0.4
.PHONY: reltol-check mod-dc-whole
reltol-check: all
	test -n "$(REFERENCE)" || { echo "reltol-check: give REFERENCE, the folder of a whole mod_dc run"; exit 1; }
	mkdir -p build/reltol
	for corner in $(CORNERS); do \
	    DATSAM_MOD_DC_RELTOL="1e-3 $(RELTOL_LEVEL)" signoff sim $(CONFIG) mod_dc --corner $$corner --out build/reltol/$$corner > build/reltol/$$corner.log 2>&1 & \
	done; wait
	tclsh scripts/reltol_check.tcl $(foreach corner,$(CORNERS),$(REFERENCE)/$(corner)/spec/mod_dc/$(corner)/level_$(RELTOL_LEVEL) build/reltol/$(corner)/spec/mod_dc/$(corner)/level_$(RELTOL_LEVEL))

# mod_dc whole at the three corners at once, outside CI, into build/loop
mod-dc-whole: all
	mkdir -p build/loop
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) mod_dc --corner $$corner --out build/loop/$$corner > build/loop/$$corner.log 2>&1 & \
	done; wait
	grep -h "level\|mod_dc" build/loop/*/spec/mod_dc/*/command.log
