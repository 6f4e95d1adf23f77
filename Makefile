# woosize and the adaptive TIA on IHP SG13G2

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH    ?= tclsh
PYTHON_EXE ?= python3

SIZES    := design/tia.sizes.tcl
BENCHES  := ac noise op predict railop startup loadstep psrr prbs
LAYOUT_TCL := $(wildcard layout/*.tcl)

.PHONY: all tables plots size netlist benches layout report test signoff rail-loop mc clean
all: size netlist layout report

# ---- device tables (woosize characterise) ----------------------------------
# TABLE_JOBS sets the number of parallel ngspice runs (default: every core).
TABLE_DIR ?= build/tables
TABLE_SOURCES := char/grid.tcl char/mos.sp char/rppd.sp char/rhigh.sp \
	woosize/lib/spice.tcl woosize/lib/tables.tcl woosize/lib/characterise.tcl
tables: $(TABLE_DIR)/index.txt

$(TABLE_DIR)/index.txt: $(TABLE_SOURCES)
	$(TCLSH) woosize/woosize.tcl characterise --grid char/grid.tcl --out $(TABLE_DIR) $(if $(TABLE_JOBS),-j $(TABLE_JOBS))

# The bench plots draw the vectors that `signoff run signoff/tia.toml` left,
# so run it first. PLOTS_RUN names that run on the plots (default: HEAD).
PLOTS_COMMIT = $(shell git rev-parse --short HEAD 2>/dev/null)$(if $(shell git status --porcelain --untracked-files=no 2>/dev/null), with uncommitted changes)
PLOTS_RUN ?= $(if $(PLOTS_COMMIT),signoff run of commit $(PLOTS_COMMIT))
PLOT_BENCHES := ac $(filter prbs,$(BENCHES))
plots: $(TABLE_DIR)/index.txt tools/plots.sh tools/plots_benches.sh tools/plot_stage.sh
	sh tools/plots.sh $(TABLE_DIR) build/plots
	sh tools/plots_benches.sh build/signoff/tia/spec build/plots "$(PLOTS_RUN)" $(PLOT_BENCHES)

# ---- sizes (woosize size) ----------------------------------------------------
# design/tia.sizes.tcl is the committed copy of build/size/tia.sizes.tcl;
# signoff's [[rebuilt]] holds the two equal. SIZE_JOBS sets the number of
# search workers (default: every core); the sizes do not depend on it.
SIZE_SOURCES := design/tia.targets.tcl woosize/woosize.tcl woosize/lib/size.tcl woosize/lib/size_worker.tcl \
	woosize/lib/rail.tcl woosize/lib/tia.tcl woosize/lib/emit.tcl woosize/lib/network.tcl \
	woosize/lib/response.tcl woosize/lib/triode.tcl woosize/lib/tables.tcl
size: build/size/tia.sizes.tcl

build/size/tia.sizes.tcl: $(SIZE_SOURCES) $(TABLE_DIR)/index.txt
	$(TCLSH) woosize/woosize.tcl size --targets design/tia.targets.tcl --out build/size --dir $(TABLE_DIR) $(if $(SIZE_JOBS),-j $(SIZE_JOBS))

# ---- schematic netlists (xschem) ------------------------------------------
# xschem's exit code is no verdict (design review R1): the rule checks the
# netlist itself, and makes $HOME/.xschem first.
netlist: build/netlist/tia.spice benches
benches: $(BENCHES:%=build/benches/%.spice)

build/netlist/tia.spice: xschem/tia.sch xschem/tia.sym xschem/core_rail.sch xschem/core_rail.sym $(SIZES) xschem/netlist.sh
	sh xschem/netlist.sh xschem/tia.sch build/netlist tia.spice subckt

build/benches/%.spice: xschem/tb/%.sch xschem/tia.sym xschem/tia.sch xschem/core_rail.sch $(SIZES) xschem/netlist.sh $(wildcard xschem/tb/*.ctl) xschem/tb/first_op.spice
	sh xschem/netlist.sh $< build/benches $*.spice bench

# ---- layout (Magic, then KLayout for what Magic leaves out) -----------------
layout: build/gds/tia.gds

build/gds/tia.gds: $(LAYOUT_TCL) $(SIZES) layout/finish_gds.py
	mkdir -p build/gds build/magic
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/build.tcl < /dev/null > magic.log 2>&1 || (tail -30 magic.log; exit 1)
	test -s build/magic/tia.gds || (echo "layout: Magic wrote no tia.gds"; tail -30 build/magic/magic.log; exit 1)
	$(PYTHON_EXE) layout/finish_gds.py build/magic/tia.gds build/gds/tia.gds

# ---- tt figure report ------------------------------------------------------
report: build/report/tt.txt

build/report/tt.txt: build/netlist/tia.spice build/gds/tia.gds $(BENCHES:%=build/benches/%.spice) signoff/tia.toml woosize/lib/measure.tcl $(TABLE_DIR)/index.txt
	mkdir -p build/report
	sh tools/tt_report.sh $(BENCHES) > $@.new || { cat $@.new; rm -f $@.new; exit 1; }
	mv $@.new $@
	cat $@

# ---- tests and sign-off ----------------------------------------------------
# the prediction test runs the schematic netlist
test: $(TABLE_DIR)/index.txt build/netlist/tia.spice
	WOOSIZE_TABLES=$(TABLE_DIR) $(TCLSH) tests/all.tcl

signoff: netlist layout
	signoff run signoff/tia.toml

# phase margin of the core rail on the schematic, outside sign-off
rail-loop: build/netlist/tia.spice tools/rail_loop.sh xschem/tb/rail_loop.sp xschem/tb/rail_loop.ctl
	sh tools/rail_loop.sh

# ---- mismatch Monte Carlo of the ac bench, outside sign-off -----------------
# make mc N=200 SEED=0 CORNER=tt VIEW=layout writes build/mc/CORNER (VIEW=schematic:
# build/mc/CORNER_schematic); MC_JOBS sets signoff's cores (default: every core)
# and MC_DIR moves build/mc elsewhere.
N      ?= 200
SEED   ?= 0
CORNER ?= tt
VIEW   ?= layout
mc: export MC_N = $(N)
mc: export MC_SEED = $(SEED)
mc: export MC_CORNER = $(CORNER)
mc: export MC_VIEW = $(VIEW)
mc: export TCLSH := $(TCLSH)
mc:
	$(TCLSH) tools/mc_args.tcl signoff/tia.limits.toml "$$MC_N" "$$MC_SEED" "$$MC_CORNER" "$$MC_VIEW"
	$(MAKE) netlist $(if $(filter schematic,$(VIEW)),,layout)
	sh tools/mc.sh

clean:
	rm -rf build
