# suwake_refosc: see the README. Every target does its own set-up on a fresh machine.
PYTHON ?= python3
CELLS  := ptat_gen opamp iref startup fvf_reg ring_core lvl_shift
CORNER ?=
TEMP   ?=
# The ring core that the project's own runs (typ, corners, crossings) simulate: "extracted" (its
# extraction, as signoff simulates it; needs the layout) or "schematic".
CORE   ?= extracted
export REFOSC_CORE := $(CORE)
export PDK_ROOT ?= /opt/pdk

.PHONY: typ corners crossings netlist test rtl deps logic flow gds layout extract core pex model sweep-long clean

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

rtl: build/clk_ready.vvp
build/clk_ready.vvp: rtl/clk_ready.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

netlist:
	tools/netlist.sh $(CELLS)

# Whole circuit at typ (1.2 V, 27 C), trimmed, then started through the clock-ready counter.
typ: deps rtl core
	$(PYTHON) -m refosc.typ --corner typ

# One corner (CORNER=typ|slow|fast|sf|fs, TEMP = start-up temperature), or all five corners and
# the 30 fixed-seed mismatch samples at typ, JOBS at a time (default: every core).
corners: deps rtl core
	$(PYTHON) -m refosc.corners $(if $(CORNER),--corner $(CORNER)) $(if $(TEMP),--temp $(TEMP)) $(if $(JOBS),--jobs $(JOBS))

# Each block's shortest bench at the crossings of process, passives, temperature and supply that the
# five corners leave out (refosc/crossings.py), JOBS at a time. Outside CI; results in the design notes.
crossings: deps rtl core
	$(PYTHON) -m refosc.crossings $(if $(JOBS),--jobs $(JOBS))

logic:
	bash benches/logic/run.sh

# The counter's OpenROAD flow (flow/config.mk, flow/clk_ready.sdc on ORFS's ihp-sg13g2 platform, in
# $(FLOW_HOME)), its DRC and its STA at the slow and fast corners: work in build/flow.
flow:
	bash flow/run.sh

test: deps rtl
	$(PYTHON) -m pytest -q tests
	bash benches/logic/run.sh

# The drawn ring core: layout/ring_core.tcl in Magic with the kit's device generators -> build/ring_core.gds,
# compared with netlist/ring_core.spice (signoff/ring_core.toml). Check: signoff run
# signoff/ring_core.toml --only drc,lvs,pex
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# make gds: the Magic run alone (GDS, LVS netlist, Magic's DRC count printed); make layout adds
# Magic's DRC as a gate. The layout fault (signoff/ring_core.toml) builds with make gds, since
# Magic's own LU.b check would stop make layout before signoff's KLayout DRC could judge it.
gds:
	@mkdir -p build
	rm -f build/ring_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring_core.tcl </dev/null >build/ring_core_magic.log 2>&1 \
	  || { cat build/ring_core_magic.log; exit 1; }
	@grep -E '^ring_core bbox|^magic_drc_errors' build/ring_core_magic.log
	@test -s build/ring_core.gds

layout: gds
	@grep -q '^magic_drc_errors = 0$$' build/ring_core_magic.log

# The drawn core's extraction (capacitance only), as signoff simulates it: build/extracted/ring_core.spice.
extract: layout
	signoff extract signoff/ring_core.toml ring_core

# What the runs above need of the ring core: its extraction, unless CORE=schematic.
core:
ifeq ($(CORE),extracted)
	@$(MAKE) -s extract
else ifneq ($(CORE),schematic)
	@echo "make: CORE=$(CORE): it is extracted or schematic" >&2; exit 1
endif

# The drawn core's DRC, LVS and extraction (signoff run --only), then the extracted rerun: f_trim at
# the five corners and drift_typ, on the extracted core and on the schematic (no wire loads), JOBS at
# a time: two signoff sim runs of the trim bench, then both printed side by side. A sim run's exit
# status is not the gate (the schematic, without wiring, misses rows that only the drawn core is
# held to; its misses are printed): the table is, and it fails on any figure that a run lacks.
PEXJOBS := $(if $(JOBS),$(JOBS),5)
pex: layout
	@mkdir -p build/pex
	signoff run signoff/ring_core.toml --only drc,lvs,pex > build/pex_checks.log 2>&1 || { cat build/pex_checks.log; exit 1; }
	@grep -E '^(PASS|FAIL|N/A) +(drc|lvs|pex) |^figures:|^SIGNOFF' build/pex_checks.log
	@tail -n 1 build/pex_checks.log | grep -q '^SIGNOFF PARTIAL' || { echo "make pex: DRC, LVS or extraction did not pass" >&2; exit 1; }
	-signoff sim signoff/refosc.toml trim --samples 0 -j $(PEXJOBS) --out build/pex/extracted > build/pex_extracted.log 2>&1
	-signoff sim signoff/refosc.toml trim --samples 0 --schematic -j $(PEXJOBS) --out build/pex/schematic > build/pex_schematic.log 2>&1
	@grep -h '^row .*missed' build/pex_extracted.log build/pex_schematic.log | sed 's/^/  /' || true
	$(PYTHON) tools/pex_report.py build/pex/extracted/spec/values.csv build/pex/schematic/spec/values.csv

# The records too long for CI (refosc/sweep_long.py): at the five corners the trim, the 32-code R1
# table, every slope code at -20..85 C at the final TR, and the best drift of any slope code against
# the 27/85 C choice (D5), into doc/sweep_long.csv (failures too), JOBS corners at a time.
sweep-long: deps rtl core
	$(PYTHON) -m refosc.sweep_long $(if $(JOBS),--jobs $(JOBS))

# The Verilog-A model (model/refosc.va): OpenVAF build (build/model/refosc.osdi), then at each corner the block simulations and
# the fit of the model bench (refosc/model.py) and a sweep of the compiled model over -20..85 C in
# 1 C steps for all 256 code pairs: build/model/codes.csv, trimmed.csv, fit.txt and the datasheet's
# plots (refosc/model_plots.py; copied to doc/ when small). JOBS corners at a time.
model: deps core
	$(PYTHON) -m refosc.model_sweep $(if $(CORNER),--corner $(CORNER)) $(if $(JOBS),--jobs $(JOBS))
	$(PYTHON) -m refosc.model_plots --doc

clean:
	rm -rf build
