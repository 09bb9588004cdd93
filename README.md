# suwake_refosc

A 20 MHz temperature-compensated current-starved ring oscillator IP for IHP SG13G2 (1.2 V;
sg13_lv MOS, npn13G2 and rppd only): the housekeeping clock of an optical-link transceiver,
which runs the monitor and sleep controller while the crystal and PLL are off.

A five-stage ring runs on a regulated 0.95 V rail. Its NMOS half is starved by a mirrored
reference current and its PMOS half by a gate voltage: the reference current sets the ring's
temperature slope, and a PTAT voltage on the PMOS starving gates, tilted by a 3-bit slope code
about a 27 C pivot, cancels what is left (dual voltage/current control). A 5-bit code trims the
reference current. A SystemVerilog counter gates the output until the ring has run 32 cycles
after enable and start-up. Start it with EN, or with a supply ramp of 10 µs or more with EN tied
high: on a faster ramp RDY can rise while the clock is still more than 1 % off, so hold EN low until
VDD is within its range.

## Block diagram

    VDD ─┬──────────────┬──────────────┬───────────────┬───────────────────────┐
    EN ──┼─► startup ◄─sense/kick─► ptat_gen ── V_REF ─► fvf_reg ── V_R (0.95 V) ┼──┐
         │     │  ◄──sense/kick───► iref ─┬─ I_F ──────────┘                     │  │
         │     └─ UP                TR ─► │  └─ I_N ───────────────► ring_core ◄──┘  │
         │        SL[2:0] ─► ptat_gen ── V_BPU ─► opamp (unity) ─ V_BP ─► ring_core   │
         │                         iref ─ I_OA ─► opamp                  │ RING      │
         └─────────────────────────────────────────────────► lvl_shift ◄─┘ ─ CLK_RAW ┘
    CLK_RAW, EN, UP ─► clk_ready (SystemVerilog; d_cosim in benches) ─► CLK (gated), RDY

| cell | job |
|---|---|
| ptat_gen | npn13G2 1:8 PTAT core; V_REF ≈ 0.358 V from a star of its own (+0.19 mV/K); V_BPU = V_REF tilted by the slope code SL about 27 C |
| opamp | two-stage Miller buffer V_BPU → V_BP (PMOS starving gates) |
| iref | PTAT Widlar current summed with V_GS/R2 of a weak-inversion NMOS (which tracks the MOS corner against the ring); TR sets R1 and R2 through one two-piece network |
| startup | level-sensitive kick of both self-biased cores; UP when both are up and VDD is above a detector that compares a divider of VDD with a tap on two npn V_BE, its pair offset cancelling their slope (rises at 1.089 to 1.1015 V over the corners and −20..85 C, at most 1.116 V over the mismatch samples; 28 mV hysteresis; CI of 20d510b) |
| fvf_reg | folded flipped-voltage follower: V_R = V_REF + V_SG of a replica of the starving PMOS, 0.950 V at typ |
| ring_core | five starved stages, NMOS bias mirror, V_BP and V_BN decoupling (the drawn core; simulated from its extraction) |
| lvl_shift | squaring buffer on V_R and a cross-coupled shifter to VDD, with edge-rate capacitors: CLK_RAW |
| clk_ready | rtl/clk_ready.sv: ready after 32 ring cycles; clear on !(en & up) |

The datasheet is doc/datasheet.md. The design notes (doc/design-notes.md) hold each failure met and its fix, and the changes of
principle against the architecture; the design review's cases are in doc/design_review.rst.

## Results

Figures of the signoff run of the CI on a clean clone of commit 20d510b, with an empty HOME
(`signoff run -j 2 signoff/refosc.toml`, every whole-circuit bench on the drawn ring core's
extraction; SIGNOFF OPEN, with every open row on `signoff/pending`; the three planted faults
half_count, iref_no_start and kick_leak caught; `signoff run signoff/ring_core.toml`: SIGNOFF
PASS). signoff's table labels the rows "met on the schematic" because the six other cells have no
layout (the specification draws only the core); each run's cells.spice holds the core as
"ring_core, extracted by Magic". CPU seconds summed over all benches in that CI, the planted faults'
reruns included: 8,039 (trim 3,648, model 1,034, startup 497, ramp 483, trip 376, plateaus 367,
brownout 338, model under the fault kick_leak 327, ring 194, detector 187, line 147, noise 98, flow
72, stab 61, fault iref_no_start 56, headroom 50, rest 50, pd 46, ring_core's ring 8): over the
7,200 s budget on this machine, whose speed varied by a third within the day (on
`signoff/pending`, ci-cpu); the whole CI took 4,328 s with two jobs on eight cores.

| row | limit | typ | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| f after trim, extracted core (MHz) | 19.8 – 20.2 | 19.975 | 20.015 | 19.958 | 20.001 | 19.928 |
| trimmed TR (at least 2 codes spare) | 2 – 29 | 15 | 28 | 2 | 14 | 18 |
| chosen SL (at least 1 code spare) | 1 – 6 | 3 | 5 | 2 | 3 | 2 |
| largest R1 step (%) | ≤ 1.5 | 0.951 | 0.928 | 0.968 | 0.916 | 0.980 |
| drift −20..85 C (%) | ≤ 1.0 | 0.109 | 0.022 | 0.077 | 0.116 | 0.313 |
| curvature b of f(T) (ppm/K²) | ±1.0 | +0.152 | −0.019 | +0.246 | −0.048 | +0.457 |
| 1.14 → 1.26 V after trim, corner's temperature (%) | ≤ 0.8 | 0.231 | 0.283 | 0.199 | 0.258 | 0.169 |
| 1.14 → 1.26 V after trim, −20 C / 85 C (%) | ≤ 0.8 | 0.206 / 0.258 | 0.283 / 0.299 | 0.154 / 0.199 | 0.245 / 0.271 | 0.158 / 0.193 |
| 1.14 → 1.26 V at mid codes, line bench (%) | ≤ 0.8 | 0.208 | 0.253 | 0.187 | 0.237 | 0.199 |
| EN to clock-ready (µs) | ≤ 3.0 | 1.969 | 2.238 | 1.864 | 1.962 | 1.978 |
| period error after ready (%) | ≤ 1.0 | 0.084 | 0.026 | 0.137 | 0.055 | 0.060 |
| runs at the code extremes that failed (of 8; model bench) | 0 | 0 | 0 | 0 | 0 | 0 |
| supply current (µA) | ≤ 160 (typ) | 92.17 | | | | |
| power-down current (µA) | ≤ 1.0 (fast, 85 C) | | | 0.653 | | |
| phase margin: opamp / fvf_reg no load / 33 µA / iref loop (deg) | ≥ 60 / 45 / 45 / 45 | 67.8 / 57.5 / 100.3 / 63.6 | 69.0 / 60.1 / 99.9 / 65.7 | 66.8 / 55.9 / 101.0 / 62.1 | 67.8 / 57.7 / 100.4 / 64.5 | 67.9 / 57.4 / 100.2 / 62.9 |
| headroom at 1.14 V: ptat_gen / opamp / iref (mV) | ≥ 50 | 194 / 112 / 71 | 195 / 142 / 64 | 191 / 76 / 57 | 195 / 134 / 75 | 194 / 91 / 61 |
| headroom at 1.14 V: fvf_reg pass device (mV) | ≥ 50 | 21.8 (unmet) | −24.1 (unmet) | 67.7 | 40.4 (unmet) | 4.8 (unmet) |
| supply detector: rising trip, worst of −20/27/85 C (V) | ≤ 1.11 | 1.0980 | 1.1004 | 1.1008 | 1.1015 | 1.0945 |
| detector: trip above the regulation supply (mV) | ≥ 0 | 24.7 | 24.5 | 19.9 | 25.0 | 24.7 |
| detector, 30 mismatch samples: highest rising trip (V; typ at −20/85 C, slow and fast at 85 C) | ≤ 1.14 | 1.110 | 1.116 | 1.108 | | |
| detector, 30 mismatch samples: least trip above the regulation supply (mV; same runs) | ≥ 0 | 4 | 4 | 2 | | |
| EN rising at 1.00/1.05 V: runs with a false UP (of 6) | 0 | 5 (unmet) | 5 (unmet) | 6 (unmet) | 6 (unmet) | 6 (unmet) |
| forced rest states that did not start | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 µs ramp: clock-ready after VDD = 1.14 V (µs) | 0 – 3 | 2.186 | 2.418 | 1.956 | | |
| brown-out to 0.8 V: ready again (µs) | ≤ 3 | | 2.809 | 2.080 | | |
| quasi-static plateaus 0.80–1.14 V with UP or RDY and f off by > 1 % | 0 | 0 | 0 | 0 | | |
| ring_core alone (drawn), curvature (ppm/K²) | ±1.0 | −0.276 | +0.918 | −1.266 (unmet) | −0.283 | −0.088 |
| model error, −20/27/85 C, corner's supply, six code pairs (%) | ≤ 0.5 | 0.147 | 0.221 | 0.321 | 0.149 | 0.164 |
| period jitter, rms, ESTIMATE (ps) | ≤ 50 (stretch) | 139.7 (unmet) | 142.8 (unmet) | 124.0 (unmet) | 131.1 (unmet) | 152.2 (unmet) |

The clock-ready counter through the OpenROAD flow (flow bench, once): 0 DRC violations, setup
slack 13.06 / 14.03 ns and hold slack 0.617 / 0.112 ns at the library's slow / fast corners with a
5 % derate; its Icarus bench 0 failures and 0 unknown outputs after reset.

Over the 30 mismatch samples at typ: drift 0.028 – 0.252 % (limit 1.5), trimmed TR 11 – 23, SL
1 – 4, and a sigma of the untrimmed f at mid codes of 2.61 % (stretch row, at most 3 %); the supply
detector (trip bench, a DC sweep of VDD) rises at 1.078 – 1.110 V at typ (−20 and 85 C), 1.078 – 1.116 V
at slow and 1.084 – 1.108 V at fast (85 C), 2 mV or more above the regulation supply. The period error after each supply case is
under 0.11 %. The stretch row drift_typ (extracted core, at most 0.5 %): 0.109 %. `make crossings` (outside CI, on the schematic with the wire-load estimates of
commit 836b9da) is recorded in the design notes, with its misses on `signoff/pending`.

`make typ` on commit a8c66bc (before the layout): SL 4, TR 15, 19.948 MHz, 91.2 µA, EN to
clock-ready 2.164 µs at the trimmed codes, 11.8 s of CPU per simulated µs in the trim and 13.0 s/µs
in the start-up run (over the architecture's 3 s/µs, on `signoff/pending`).

## Model

`model/refosc.va` is a continuous-time Verilog-A model (no events) of frequency and supply current
against temperature, supply and the trim codes, written as the architecture's delay law with its
terms I_N(T, TR), V_SG,P(T, SL) and V_R(T, VDD). Its parameters are fitted at each corner from block
runs alone (refosc/model.py); the `model` bench compares it with the whole circuit (row above).
`make model` on a clean clone of commit 1364169 chose on the model the same trimmed pairs as the bench's transistor
search (typ SL 3 / TR 15, slow 5 / 28, fast 2 / 2, sf 3 / 14, fs 2 / 18) and gives, over -20..85 C
in 1 C steps after that trim, a drift of 0.055 / 0.043 / 0.078 / 0.045 / 0.274 % (model figures,
not the trim bench's).

![model: f after trim](doc/model_f_trimmed.png)
![model: R1 code table](doc/model_r1_table.png)
![model: slope code table](doc/model_sl_table.png)

## Layout and area

The ring core (the five stages and their bias mirror, starving devices in common-centroid rows) is
drawn by `make layout` (layout/ring_core.tcl, Magic) and checked by `signoff run
signoff/ring_core.toml` (CI of commit 1359d9a: SIGNOFF PASS): DRC 0, LVS match, area 2,226.2 µm²
from the extraction, 132.6 fF of wiring, and on the ring bench (ideal 5 µA bias, V_R 0.95 V, 27 C)
19.232 / 16.581 / 21.478 MHz at typ / slow / fast, within 2 % of the design values that centre the
trim (rows f_ring_*). The schematic of ring_core has no wire loads: every whole-circuit bench of
`signoff/refosc.toml` simulates the extraction (capacitance only). `make pex` (on commit e9b4a82)
printed f after trim extracted / schematic: typ 19.976 / 20.043 MHz (TR 15 / 6), slow 20.015 /
20.018 (TR 28 / 17), fast 19.958 / 21.137 (TR 2 / 0: the schematic, without wiring, runs out of
TR), sf 20.001 / 20.054, fs 19.928 / 20.076; drift at typ 0.104 / 0.170 %.

Area (CI of 20d510b, tools/area_estimate.py): the drawn core 2,226 µm². The rest is an **estimate**
from device areas, not a layout: each device's box as the kit's generator draws it, grown by a
2.26 µm halo, the one that makes the drawn core's own devices add up to its drawn area: ptat_gen
8,943, iref 9,951, startup 16,873 (its two rppd strings are 6.1 mm long), fvf_reg 3,384, opamp
2,873, lvl_shift 905 µm²; the rest 42,930 µm², the IP about 45,200 µm² (0.045 mm²) without the
wiring between the cells.

![ring core layout](doc/ring_core_layout.png)

## Commands

    make typ        # whole circuit at 1.2 V, 27 C: trim, then start through the counter; prints
                    # the frequency, supply current, time to clock-ready and CPU s per simulated us
    make corners    # all five corners (full trim, supply sweeps, start-up; SL tables at TR 0 and
                    # 31 at slow and fast) and the 30 fixed-seed mismatch samples, JOBS at a time
    make corners CORNER=slow TEMP=-20   # one corner, start-up at that temperature
    make crossings  # each block's shortest bench at five crossings of process, passives,
                    # temperature and supply that the corners leave out (outside CI), JOBS at a time
    make netlist    # xschem/CELL.sch -> netlist/CELL.spice (generated; fails on a missing symbol)
    make test       # pytest suite and the clock-ready counter's bench
    make flow       # the counter through OpenROAD-flow-scripts (ihp-sg13g2 platform, $FLOW_HOME),
                    # then DRC and STA at the slow and fast corners with a 5 % derate: prints
                    # drc_violations, setup/hold slack per corner, cells, area_um2 (work: build/flow)
    make layout     # Magic Tcl layout of the ring core (layout/ring_core.tcl) -> build/ring_core.gds;
                    # then `signoff run signoff/ring_core.toml` for DRC, LVS and extraction
    make extract    # the core's extraction (capacitance only) -> build/extracted/ring_core.spice
    make pex        # f after trim at the five corners and the typ drift, extracted core beside
                    # the schematic (two `signoff sim` runs of the trim bench), JOBS at a time
    make typ CORE=schematic   # typ, corners and crossings simulate the extracted core unless
                              # CORE=schematic (the schematic has no wire loads)
    make sweep-long # outside CI: at the five corners the trim, the R1 table, every slope code at
                    # -20..85 C and the best drift of any slope code against the 27/85 C choice
                    # (D5), into doc/sweep_long.csv with the run named, failures too; JOBS at a time
    python3 tools/datasheet_plots.py   # the datasheet's plots from build/signoff/refosc (after
                    # a signoff run) and doc/sweep_long.csv
    make model      # the Verilog-A model (model/refosc.va): OpenVAF build, then at each corner the
                    # model bench's block runs and fit and a sweep of -20..85 C in 1 C steps over all
                    # 256 code pairs: build/model/codes.csv, trimmed.csv, fit.txt and the plots
                    # (refosc/model_plots.py; copied to doc/ when small), JOBS corners at a time

The test command of this project, run by `.ci/run`:

    make test && make layout && signoff run -j 2 signoff/refosc.toml && signoff run signoff/ring_core.toml

Files: `flow/` the counter's OpenROAD flow (configuration, SDC, bench script), `xschem/` leaf cells
(hand-drawn schematics: supply at the top, VSS at the bottom, signal left to right, devices joined
by wires, the reason for each size in the notes under each section), `netlist/` their netlists
(generated by `make netlist`; `tools/netlist_compare.py OLD NEW` lists any device, parameter,
pin-net or port difference between two netlists) and the hand-written top `netlist/refosc.spice`, `rtl/`
the counter, `benches/` the sign-off benches (`benches/blocks/` one deck per block figure),
`refosc/` the Python measurement, simulation, trim and model code, `model/` the Verilog-A model, `tests/`, `signoff/`, `doc/`
(review table, design notes).

## Tools it needs

ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, OpenVAF (`openvaf`, for the model), xschem, Icarus Verilog, Yosys
(read_slang), OpenROAD-flow-scripts with OpenROAD and KLayout (`$FLOW_HOME`, default /opt/orfs/flow; `make flow`), Python 3.11 with numpy, scipy and pytest, KLayout's Python module (`klayout`, through
`$PYTHON_EXE`; `.ci/run` installs it into python3 where `$PYTHON_EXE` lacks it) for `tools/kit_rules.py`, and **signoff**, this project's sign-off
command (`signoff help`). signoff judges the rows of the specification from the benches; its last
line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure
is on `signoff/pending`, the one list of what is unmet or not built yet.
