# suwake_refosc: see the README. Every target does its own set-up on a fresh machine.
PYTHON ?= python3
CELLS  := ptat_gen opamp iref startup fvf_reg ring_core lvl_shift
CORNER ?=
TEMP   ?=
export PDK_ROOT ?= /opt/pdk

.PHONY: typ corners crossings netlist test rtl deps logic gds layout pex model sweep-long clean

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

rtl: build/clk_ready.vvp
build/clk_ready.vvp: rtl/clk_ready.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

netlist:
	tools/netlist.sh $(CELLS)

# Whole circuit at typ (1.2 V, 27 C), trimmed, then started through the clock-ready counter.
typ: deps rtl
	$(PYTHON) -m refosc.typ --corner typ

# One corner (CORNER=typ|slow|fast|sf|fs, TEMP = start-up temperature), or all five corners and
# the 30 fixed-seed mismatch samples at typ, JOBS at a time (default: every core).
corners: deps rtl
	$(PYTHON) -m refosc.corners $(if $(CORNER),--corner $(CORNER)) $(if $(TEMP),--temp $(TEMP)) $(if $(JOBS),--jobs $(JOBS))

# Each block's shortest bench at the crossings of process, passives, temperature and supply that the
# five corners leave out (refosc/crossings.py), JOBS at a time. Outside CI; results in the design notes.
crossings: deps rtl
	$(PYTHON) -m refosc.crossings $(if $(JOBS),--jobs $(JOBS))

logic:
	bash benches/logic/run.sh

test: deps rtl
	$(PYTHON) -m pytest -q tests
	bash benches/logic/run.sh

# The drawn ring core: layout/ring_core.tcl in Magic with the kit's device generators -> build/ring_core.gds.
# build/ring_core_lvs.spice is netlist/ring_core.spice without its estimated wire loads (CW*), which
# LVS compares (signoff/ring_core.toml): the drawn wires replace them. Check: signoff run
# signoff/ring_core.toml --only drc,lvs,pex
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# make gds: the Magic run alone (GDS, LVS netlist, Magic's DRC count printed); make layout adds
# Magic's DRC as a gate. The layout fault (signoff/ring_core.toml) builds with make gds, since
# Magic's own LU.b check would stop make layout before signoff's KLayout DRC could judge it.
gds:
	@mkdir -p build
	grep -q '^CW' netlist/ring_core.spice
	grep -v '^CW' netlist/ring_core.spice > build/ring_core_lvs.spice
	rm -f build/ring_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring_core.tcl </dev/null >build/ring_core_magic.log 2>&1 \
	  || { cat build/ring_core_magic.log; exit 1; }
	@grep -E '^ring_core bbox|^magic_drc_errors' build/ring_core_magic.log
	@test -s build/ring_core.gds

layout: gds
	@grep -q '^magic_drc_errors = 0$$' build/ring_core_magic.log

pex model sweep-long:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
