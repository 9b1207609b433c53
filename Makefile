# Riglume TIA: build, benches and sign-off.
#   make          netlist the leaves, run the typical-corner benches, print the results table
#   make netlist  xschem leaves -> build/xschem/*.spice, cells -> build/cells/*.spice
#   make gds      the drawn blocks: layout/BLOCK.py -> build/gds/BLOCK.gds
#   make check    everything from source, then `signoff run` on every configuration in signoff/
#   make crossings  every bench once at each crossing of crossings/crossings.toml (outside CI)
#   make datasheet-runs   the datasheet's benches at the four corners and the 300-sample offset
#                         (outside CI); doc/datasheet/results/
#   make datasheet-plots  the datasheet's curves from those runs; doc/plots/
#   make datasheet  reruns all that doc/datasheet.md shows and writes it (outside CI, hours)
#   make startup-mc  the function bench over 30 mismatch samples at slow and fast, 1 us and 1 ms
#                    supply ramps (outside CI); doc/startup.md
SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES    := fe buf rf_pair bias supply_filter pd_dummy
NETLISTS  := $(LEAVES:%=build/xschem/%.spice)
# signoff's cell list: tia_core (hand-written SPICE over fe, buf, rf_pair) and three leaves.
CELLS     := tia_core bias supply_filter pd_dummy
CELLNETS  := $(CELLS:%=build/cells/%.spice)

BENCHES   := op offset ac noise psr pulse loop function vcas_step pdbias

.PHONY: all netlist gds em leaves-plot op-check check plots layout-plot macro-plot crossings datasheet datasheet-runs datasheet-benches \
        datasheet-offset300 datasheet-summary datasheet-plots startup-mc macro-rows clean
# The main job: every bench once at the typical corner (no mismatch samples), side by side on
# the machine's cores, one table.
JOBS ?= $(shell nproc)
all: netlist gds
	signoff sim signoff/tia.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) \
	  --out build/signoff/tia.sim.tt > build/results_tt.log 2>&1; rc=$$?; \
	  grep -E "^[a-z_]+ tt:" build/results_tt.log; [ $$rc -eq 0 ] || { tail -n 5 build/results_tt.log; exit 1; }
	@cp build/signoff/tia.sim.tt/spec/table.md build/results_tt.md
	@echo; cat build/results_tt.md

# The test command: build everything from source, the measurement code's tests, the two kit
# rules that the kit's deck as signoff runs it lets pass (riglume/rules.py: wide-metal space and
# LU.b, on every drawn block), then sign-off.
# Each configuration runs in turn, but those in CHECK_BESIDE run beside the others: every one but
# the whole IP's, whose spec check alone keeps the machine's cores busy, while theirs are mostly
# one-thread DRC, LVS and extraction and four-corner benches; their output is printed once they
# end, and a failure of any run fails the target.
CHECK_BESIDE ?= bias tia_core pd_dummy supply_filter macro
check: netlist gds
	python3 -m pytest -q tests
	python3 -m riglume.rules $(LAYOUTS:%=build/gds/%.gds)
	@echo "== open items: signoff/pending"; cat signoff/pending
	@mkdir -p build/check; rm -f build/check/*; rc=0; \
	for n in $(CHECK_BESIDE); do [ -f signoff/$$n.toml ] || continue; \
	  echo "== signoff run signoff/$$n.toml: beside the others, printed at the end"; \
	  ( signoff run signoff/$$n.toml > build/check/$$n.log 2>&1; echo $$? > build/check/$$n.rc ) & done; \
	for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; n=$$(basename $$c .toml); \
	  case " $(CHECK_BESIDE) " in *" $$n "*) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || { rc=1; break; }; done; \
	wait; for n in $(CHECK_BESIDE); do [ -f signoff/$$n.toml ] || continue; echo "== signoff run signoff/$$n.toml"; \
	  cat build/check/$$n.log; [ "$$(cat build/check/$$n.rc 2>/dev/null)" = 0 ] || { echo "make check: signoff run signoff/$$n.toml exited $$(cat build/check/$$n.rc 2>/dev/null || echo without a code)"; rc=1; }; done; \
	exit $$rc
	@echo "== current density (make em)"; $(MAKE) --no-print-directory em

netlist: $(NETLISTS) $(CELLNETS) build/cells/tia.spice

# A listed cell's netlist holds every subcircuit below it, since signoff copies it whole.
build/cells/tia_core.spice: build/xschem/fe.spice build/xschem/buf.spice build/xschem/rf_pair.spice spice/tia_core.spice
	@mkdir -p build/cells
	cat $^ > $@

# The product cell tia (the macro, signoff/macro.toml): its four leaves below spice/tia_open.spice
# and spice/tia.spice (without the latter's .include, which this file replaces).
build/cells/tia.spice: build/cells/tia_core.spice build/cells/bias.spice build/cells/supply_filter.spice build/cells/pd_dummy.spice spice/tia_open.spice spice/tia.spice
	@mkdir -p build/cells
	{ cat $(filter-out spice/tia.spice,$^); grep -v '^\.include' spice/tia.spice; } > $@

build/cells/%.spice: build/xschem/%.spice
	@mkdir -p build/cells
	cp $< $@

# xschem exits 0 with no netlist when HOME has no .xschem: make it, and check the output.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no netlist for $*: see build/xschem/$*.log"; exit 1; }

# The drawn blocks, each from the kit's PCells by one KLayout script layout/BLOCK.py (with the
# shared helpers of layout/kitdraw.py) into build/gds/BLOCK.gds, which signoff/BLOCK.toml and
# signoff/tia.toml read; redrawn every time (seconds), so that a patched script never meets an
# older GDS. Each KLayout run gets a temporary folder of its own: the kit's PCell library
# writes its preprocessed modules to $TMPDIR under fixed names and deletes them, so two
# KLayout runs at once (the faults' builds in parallel copies) took each other's files
# (doc/failures.md, F21).
# The leaves first, then the top cell tia (layout/tia.py places the leaves' GDS files).
LEAF_LAYOUTS = $(filter-out kitdraw tia,$(patsubst layout/%.py,%,$(wildcard layout/*.py)))
LAYOUTS = $(LEAF_LAYOUTS) tia
# $(call DRAW,block,extra -rd arguments)
DRAW = tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -b -r layout/$(1).py \
	  -rd out=build/gds/$(1).gds $(2); rc=$$?; rm -rf "$$tmp"; exit $$rc
gds:
	@mkdir -p build/gds
	@for b in $(LAYOUTS); do ( $(call DRAW,$$b,) ) || exit 1; done

# The current-density table (review R20): every drawn block redrawn with its list of em marks,
# the em bench (em/em.toml) on the schematic at every corner, dark and with 100 uA of light,
# then riglume/em.py against the GDS files. It fails on a margin under 20% or on anything it
# cannot read. make check writes build/em/em.md; `make em EM_OUT=doc/em.md` the committed table.
EM_OUT ?= build/em/em.md
# The drawn blocks whose marks the em bench covers.
EM_BLOCKS = tia_core bias supply_filter pd_dummy tia
# simulations at once for the em bench (`make em EM_JOBS=2` on a shared machine)
EM_JOBS ?= 4
em: netlist
	@mkdir -p build/gds build/em
	@rm -f build/em/*.marks
	@for b in $(LAYOUTS); do ( $(call DRAW,$$b,-rd emlist=build/em/$$b.marks) ) || exit 1; done
	python3 -m riglume.em figures build/em/*.marks > build/em/figures.inc
	signoff sim em/em.toml em --schematic --at ipd=0,100u -j $(EM_JOBS) --out build/em/sim > build/em/sim.log 2>&1 || { cat build/em/sim.log; exit 1; }
	python3 -m riglume.em build/em/sim/spec/em $(EM_BLOCKS:%=build/gds/%.gds) --corners tt,slow,fast,fast_wcs \
	  --unmarked pd_dummy --out $(EM_OUT) | tail -n 3
	python3 em/vcas_path.py >> $(EM_OUT)

# Does a small-signal row depend on the operating-point recipe? (doc/failures.md, F15; review
# R24) Not part of check: the small-signal benches of signoff/tia.toml at every corner, with
# their mismatch samples, under the configuration's optran setting and under OPCHECK_B; then
# riglume/opcheck.py compares every row at every corner and sample (within 0.5%) and writes
# build/opcheck/table.md (kept in doc/failures.md, F15, with the runs that made it).
OPCHECK_BENCHES ?= ac noise psr loop offset model
OPCHECK_B ?= 0 0 0 50n 600u 0
op-check: netlist gds
	@mkdir -p build/opcheck
	signoff sim signoff/tia.toml $(OPCHECK_BENCHES) -j $(JOBS) --out build/opcheck/a > build/opcheck/a.log 2>&1 || true
	signoff sim signoff/tia.toml $(OPCHECK_BENCHES) -j $(JOBS) -D optran="$(OPCHECK_B)" --out build/opcheck/b > build/opcheck/b.log 2>&1 || true
	@! grep -E "not measured|gave no value" build/opcheck/a.log build/opcheck/b.log
	python3 -m riglume.opcheck build/opcheck/a/spec/values.csv build/opcheck/b/spec/values.csv \
	  --names "optran $$(sed -n 's/^optran = "\(.*\)"/\1/p' signoff/tia.toml)" "optran $(OPCHECK_B)" --out build/opcheck/table.md

# The four drawn leaves side by side, each named with its size (doc/plots/leaves.png is this
# target's output); the leaves are named one by one, so a missing one fails.
LEAVES_GDS = build/gds/tia_core.gds build/gds/bias.gds build/gds/supply_filter.gds build/gds/pd_dummy.gds
leaves-plot: gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -b -r riglume/leaves_plot.py -rd out=doc/plots/leaves.png \
	  -rd gds="$(LEAVES_GDS)"; rc=$$?; rm -rf "$$tmp"; exit $$rc

# The layout picture (doc/plots/tia_core.png is this target's output), drawn by the same script.
layout-plot:
	@mkdir -p build/gds
	$(call DRAW,tia_core,-rd png=doc/plots/tia_core.png)

# The macro's picture (doc/plots/tia.png is this target's output): the drawn top cell tia, each
# placed block framed and named (riglume/macro_plot.py, KLayout).
macro-plot: gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -b -r riglume/macro_plot.py -rd out=doc/plots/tia.png \
	  -rd gds=build/gds/tia.gds; rc=$$?; rm -rf "$$tmp"; exit $$rc

# The datasheet's curves (doc/plots/zt.png, pulse.png are this target's output): ac, pulse and model
# at the four corners, with the four leaves extracted as signoff/tia.toml configures them;
# DS_JOBS simulations at a time.
plots: netlist gds
	@for b in ac pulse model; do signoff sim signoff/tia.toml $$b --samples 0 -j $(DS_JOBS) | grep "^$$b " || exit 1; done
	python3 -m riglume.plots doc/plots

# The crossings run (specification, section 8), not part of check: each bench of
# signoff/tia.toml once, without mismatch, at each corner of crossings/crossings.toml (the
# crossings beyond the four locked corners), with every drawn leaf simulated from its extraction
# as signoff/tia.toml does, three simulations at a time; then
# crossings/table.py writes doc/crossings.md from signoff's own tables and printed figures.
# Then the rows of crossings.toml that take samples, each bench over its samples at its crossing
# (architecture, section 10: vce_min over 30 samples at x_ss_3v0_cold_bcs).
# A missed row is a finding and goes into the table; a run that could not be read fails.
# XJOBS simulations at a time (make crossings XJOBS=2 on a shared machine).
XJOBS     ?= 3
CROSSINGS = $(shell python3 crossings/table.py corners)
XBENCHES  = $(shell python3 crossings/table.py benches)
XMISMATCH = $(shell python3 crossings/table.py mismatch)
crossings: netlist gds
	@mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit.txt
	@for x in $(CROSSINGS); do \
	  echo "== crossing $$x"; \
	  signoff sim crossings/crossings.toml $(XBENCHES) --corner $$x --samples 0 -j $(XJOBS) \
	    --out build/crossings/$$x > build/crossings/$$x.log 2>&1; \
	  grep -v '^row ' build/crossings/$$x.log; \
	done
	@for r in $(XMISMATCH); do \
	  x=$${r%%:*}; n=$${r#*:}; n=$${n%%:*}; b=$${r##*:}; \
	  echo "== crossing $$x over $$n samples: $${b//,/ }"; \
	  signoff sim crossings/crossings.toml $${b//,/ } --corner $$x --samples $$n -j $(XJOBS) \
	    --out build/crossings/$$x.mc > build/crossings/$$x.mc.log 2>&1; \
	  grep -v '^row ' build/crossings/$$x.mc.log; \
	done
	XJOBS=$(XJOBS) python3 crossings/table.py build/crossings doc/crossings.md

# The datasheet's runs, not part of check: each bench of datasheet/datasheet.toml (the figures
# and curves that no row covers) at the four corners, with the four leaves extracted, DS_JOBS
# simulations at a time; then the 300-sample offset at tt. riglume/datasheet.py keeps each
# run's printed lines, failures too, in doc/datasheet/results/NAME.txt with the command, commit
# and date, and collects them into doc/datasheet/results/summary.md. Every run is made even
# when one fails; the target fails at the end if any did.
DS_BENCHES ?= recovery dclight psr_curve noise_curve vcm linearity
# simulations at once in every run of the datasheet (`make datasheet DS_JOBS=4`)
DS_JOBS    ?= 3
DS_RUN     := python3 -m riglume.datasheet run
datasheet-runs: netlist gds
	@rc=0; $(MAKE) --no-print-directory datasheet-benches || rc=1; \
	$(MAKE) --no-print-directory datasheet-offset300 || rc=1; \
	$(MAKE) --no-print-directory datasheet-summary || rc=1; \
	exit $$rc

# The datasheet's benches alone, each at the four corners (part of datasheet-runs); one of them
# alone with `make datasheet-benches DS_BENCHES=NAME`.
datasheet-benches: netlist gds
	@rc=0; for b in $(DS_BENCHES); do \
	  echo "== datasheet $$b"; \
	  $(DS_RUN) $$b -- signoff sim datasheet/datasheet.toml $$b --samples 0 -j $(DS_JOBS) \
	    --out build/datasheet/$$b || rc=1; \
	done; exit $$rc

# doc/datasheet/results/summary.md from the results files there (part of datasheet-runs).
datasheet-summary:
	python3 -m riglume.datasheet summary

# The untrimmed offset over 300 mismatch samples at tt (row offset's bench; about 12 minutes
# with three simulations at a time), and signoff's value for each sample
# (doc/datasheet/results/offset300.values.csv); part of datasheet-runs.
datasheet-offset300: netlist gds
	@echo "== datasheet offset300"
	$(DS_RUN) offset300 -- signoff sim signoff/tia.toml offset --corner tt --samples 300 -j $(DS_JOBS) \
	  --out build/datasheet/offset300
	python3 -m riglume.datasheet keep offset300 build/datasheet/offset300/spec/values.csv

# The datasheet's curves from the runs above (build/datasheet/ and their records in
# doc/datasheet/results/): noise density, supply rejection, the 2 mA recovery and the DC
# transfer at the four corners, as doc/plots/noise.png, psr.png, recovery.png and dc.png
# (riglume/curves.py). The pulse response stays `make plots`'s doc/plots/pulse.png.
datasheet-plots:
	python3 -m riglume.curves doc/plots

# The datasheet, doc/datasheet.md, and the README's results table, rerunning all that they
# show: sign-off of the three configurations (signoff/tia.toml, the leaves extracted;
# signoff/tia_core.toml; signoff/macro.toml, the drawn top cell extracted whole: their reports
# and values), the datasheet's runs, the curves, the core's and the macro's pictures, then
# riglume/sheet.py. Every run takes DS_JOBS cores. A sign-off that misses a row still leaves its
# report, which the datasheet shows with signoff's status; a run that cannot be read stops the
# sheet.
datasheet: netlist gds
	@mkdir -p build/datasheet
	python3 -c "from riglume.datasheet import commit; print(commit())" > build/datasheet/commit.txt
	-signoff run signoff/tia.toml -j $(DS_JOBS)
	-signoff run signoff/tia_core.toml -j $(DS_JOBS)
	-signoff run signoff/macro.toml -j $(DS_JOBS)
	-$(MAKE) --no-print-directory datasheet-runs
	$(MAKE) --no-print-directory plots datasheet-plots layout-plot macro-plot
	python3 -m riglume.sheet

# Every row of signoff/tia.toml on the whole extraction of the drawn top cell tia, at the four
# corners and with the rows' mismatch samples (architecture, section 11; outside CI: 48 min
# on 3 cores, commit adec2aa): riglume/macro_rows.py writes the configuration build/macro/rows.toml, signoff sim
# runs its benches, and the table goes to doc/macro-rows.md with the run's commit, failures too.
MACRO_JOBS ?= $(shell nproc)
macro-rows: netlist gds
	@mkdir -p build/macro
	python3 -m riglume.macro_rows > build/macro/rows.toml
	signoff sim build/macro/rows.toml $$(sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p}' build/macro/rows.toml) \
	  -j $(MACRO_JOBS) --out build/macro/run > build/macro/run.log 2>&1; echo $$? > build/macro/run.rc
	{ echo "# Every row of signoff/tia.toml on the whole extraction of the drawn top cell"; echo; \
	  echo "Generated by \`make macro-rows\` on commit $$(git rev-parse --short HEAD) ($$(date -u +%F)): riglume/macro_rows.py"; \
	  echo "wrote build/macro/rows.toml, and \`signoff sim\` ran its benches on the extraction of build/gds/tia.gds"; \
	  echo "(view: macro extracted) at the four corners with the rows' mismatch samples; signoff sim exited $$(cat build/macro/run.rc)."; \
	  echo "Left out, from the head of build/macro/rows.toml:"; echo; sed -n 's/^#   /- /p' build/macro/rows.toml; echo; \
	  cat build/macro/run/spec/table.md; echo; echo "The run's own lines (build/macro/run.log), rows not met or not measured:"; echo; \
	  { grep -E "^row .*(not met|not measured)" build/macro/run.log || echo "none"; } | sed 's/^/    /'; } > doc/macro-rows.md

# Start-up over mismatch (review R27; the plan's section 10), not part of check: the function
# bench (benches/function.sp) over 30 fixed-seed mismatch samples at slow and at fast, once with
# a 1 us and once with a 1 ms supply ramp (signoff/tia.toml's [vars] t_ramp, set with -D; the
# configuration's own rows keep 10 us), each sample idling 60 us after the ramp (past the 50 us that
# each must meet, so that a later sample reads over 50; the pulse comes after it), with the leaves extracted as signoff/tia.toml configures them;
# startup/startup.toml adds the row startup_mc (every sample at most 50 us). Both ramps are run
# even when one fails; startup/table.py writes doc/startup.md from signoff's values, failures
# too, and the target fails if a sample misses 50 us or a run cannot be read. The ramps run side by
# side, each with STARTUP_JOBS simulations at once.
STARTUP_RAMPS ?= 1u 1m
STARTUP_JOBS  ?= 2
startup-mc: netlist gds
	@rm -rf build/startup; mkdir -p build/startup
	git describe --always --dirty > build/startup/commit.txt
	date -u "+%Y-%m-%d %H:%M UTC" > build/startup/date.txt
	echo '`signoff sim startup/startup.toml function --corner slow,fast --samples 30 -j $(STARTUP_JOBS) -D t_ramp=RAMP -D t_idle=60u --out build/startup/RAMP`' > build/startup/command.txt
	@rc=0; for r in $(STARTUP_RAMPS); do \
	  ( signoff sim startup/startup.toml function --corner slow,fast --samples 30 -j $(STARTUP_JOBS) \
	    -D t_ramp=$$r -D t_idle=60u --out build/startup/$$r > build/startup/$$r.log 2>&1; \
	    echo $$? > build/startup/$$r.rc ) & \
	done; wait; \
	for r in $(STARTUP_RAMPS); do \
	  echo "== start-up, $$r ramp"; [ "$$(cat build/startup/$$r.rc)" = 0 ] || rc=1; \
	  grep -E "^row startup_mc|^function " build/startup/$$r.log; \
	done; \
	python3 startup/table.py build/startup doc/startup.md --ramps $$(echo $(STARTUP_RAMPS) | tr ' ' ,) || rc=1; \
	exit $$rc

clean:
	rm -rf build
