# suwake_refosc

A 20 MHz temperature-compensated current-starved ring oscillator IP for IHP SG13G2 (1.2 V;
sg13_lv MOS, npn13G2 and rppd only): the housekeeping clock of an optical-link transceiver,
which runs the monitor and sleep controller while the crystal and PLL are off.

A five-stage ring runs on a regulated 0.95 V rail. Its NMOS half is starved by a mirrored
reference current and its PMOS half by a gate voltage: the reference current sets the ring's
temperature slope, and a PTAT voltage on the PMOS starving gates, tilted by a 3-bit slope code
about a 27 C pivot, cancels what is left (dual voltage/current control). A 5-bit code trims the
reference current. A SystemVerilog counter gates the output until the ring has run 32 cycles
after enable and start-up.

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
| startup | level-sensitive kick of both self-biased cores; UP when both are up and VDD is above a divider-against-V_REF detector (rises at 1.083 to 1.109 V, 28 mV hysteresis) |
| fvf_reg | folded flipped-voltage follower: V_R = V_REF + V_SG of a replica of the starving PMOS, 0.950 V at typ |
| ring_core | five starved stages, NMOS bias mirror, V_BP and V_BN decoupling (the drawn core; simulated from its extraction) |
| lvl_shift | squaring buffer on V_R and a cross-coupled shifter to VDD, with edge-rate capacitors: CLK_RAW |
| clk_ready | rtl/clk_ready.sv: ready after 32 ring cycles; clear on !(en & up) |

The design notes (doc/design-notes.md) hold each failure met and its fix, and the changes of
principle against the architecture; the design review's cases are in doc/design_review.rst.

## Results

Figures of the signoff run of the CI on a clean clone of commit 62e8fa4 (`signoff run
signoff/refosc.toml`, schematic netlists with estimated wire loads, no layout; SIGNOFF OPEN, with
every open row on `signoff/pending`; both planted faults caught). CPU seconds summed over all
benches in that run: 5,260 (trim 3,218, startup 450, ramp 354, extremes 330, plateaus 235,
brownout 203, line 148, detector 97, ring 85, stab 41, pd 38, rest 30, headroom 29).

| row | limit | typ | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| f after trim (MHz) | 19.8 – 20.2 | 19.948 | 19.944 | 19.951 | 20.033 | 20.030 |
| trimmed TR (at least 2 codes spare) | 2 – 29 | 15 | 27 | 3 | 14 | 19 |
| chosen SL (at least 1 code spare) | 1 – 6 | 4 | 6 | 2 | 4 | 3 |
| largest R1 step (%) | ≤ 1.5 | 0.956 | 0.920 | 0.978 | 0.919 | 0.983 |
| drift −20..85 C (%) | ≤ 1.0 | 0.153 | 0.080 | 0.241 | 0.100 | 0.147 |
| curvature b of f(T) (ppm/K²) | ±1.0 | +0.092 | −0.114 | +0.360 | −0.126 | +0.447 |
| 1.14 → 1.26 V after trim, corner's temperature (%) | ≤ 0.8 | 0.224 | 0.277 | 0.187 | 0.250 | 0.168 |
| 1.14 → 1.26 V after trim, −20 C / 85 C (%) | ≤ 0.8 | 0.219 / 0.257 | 0.277 / 0.302 | 0.135 / 0.187 | 0.241 / 0.267 | 0.158 / 0.191 |
| 1.14 → 1.26 V at mid codes, line bench (%) | ≤ 0.8 | 0.200 | 0.245 | 0.177 | 0.225 | 0.187 |
| EN to clock-ready (µs) | ≤ 3.0 | 2.150 | 2.357 | 1.992 | 2.148 | 2.153 |
| period error after ready (%) | ≤ 1.0 | 0.067 | 0.015 | 0.112 | 0.084 | 0.080 |
| runs at the code extremes that failed (of 8) | 0 | 0 | 0 | 0 | 0 | 0 |
| supply current (µA) | ≤ 160 (typ) | 91.17 | | | | |
| power-down current (µA) | ≤ 1.0 (fast, 85 C) | | | 0.624 | | |
| phase margin: opamp / fvf_reg no load / 33 µA / iref loop (deg) | ≥ 60 / 45 / 45 / 45 | 67.8 / 57.4 / 100.0 / 63.6 | 69.0 / 60.1 / 99.8 / 65.7 | 66.8 / 55.9 / 100.4 / 62.1 | 67.8 / 57.7 / 100.1 / 64.5 | 67.8 / 57.3 / 99.9 / 62.9 |
| headroom at 1.14 V: ptat_gen / opamp / iref (mV) | ≥ 50 | 194 / 112 / 71 | 195 / 142 / 64 | 191 / 76 / 57 | 195 / 134 / 75 | 194 / 91 / 61 |
| headroom at 1.14 V: fvf_reg pass device (mV) | ≥ 50 | 21.8 (unmet) | −24.1 (unmet) | 67.7 | 40.4 (unmet) | 4.8 (unmet) |
| supply detector: rising trip, worst of −20/27/85 C (V) | ≤ 1.11 | 1.103 | 1.109 | 1.099 | 1.103 | 1.103 |
| detector: trip above the regulation supply (mV) | ≥ 0 | 20.2 | 25.8 | 12.2 | 16.1 | 23.6 |
| EN rising at 1.00/1.05 V: runs with a false UP (of 6) | 0 | 6 (unmet) | 5 (unmet) | 5 (unmet) | 5 (unmet) | 6 (unmet) |
| forced rest states that did not start | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 µs ramp: clock-ready after VDD = 1.14 V (µs) | 0 – 3 | 2.264 | 2.525 | 2.010 | | |
| brown-out to 0.8 V: ready again (µs) | ≤ 3 | | 2.784 | 2.072 | | |
| quasi-static plateaus 0.80–1.14 V with UP or RDY and f off by > 1 % | 0 | 0 | 0 | 0 | | |
| ring_core alone, curvature (ppm/K²) | ±1.0 | −0.355 | +0.818 | −1.278 (unmet) | −0.381 | −0.152 |
| model error (%) | ≤ 0.5 | not built | | | | |

Over the 30 mismatch samples at typ: drift 0.028 – 0.283 % (limit 1.5), trimmed TR 9 – 20, SL
2 – 5, and a sigma of the untrimmed f at mid codes of 2.33 % (stretch row, at most 3 %). The period
error after each supply case is under 0.07 %. `make crossings` (outside CI) is recorded in the
design notes, with its misses on `signoff/pending`.

`make typ` on commit a8c66bc (the figures' commit 62e8fa4 with documents only after it): SL 4, TR 15,
19.948 MHz, 91.2 µA, EN to clock-ready 2.164 µs at the trimmed codes, 11.8 s of CPU per simulated
µs in the trim and 13.0 s/µs in the start-up run (over the architecture's 3 s/µs, on
`signoff/pending`).

## Layout

The ring core (the five stages and their bias mirror, starving devices in common-centroid rows) is
drawn by `make layout` (layout/ring_core.tcl, Magic) and checked by `signoff run
signoff/ring_core.toml`: DRC 0, LVS match, area 2,226.2 µm² and 132.8 fF of wiring (`make layout`
and `signoff run signoff/ring_core.toml --only drc,lvs,pex` on commit a07ffa5). On the ring bench (ideal 5 µA bias, 27 C) the drawn core runs at
18.48 / 15.95 / 20.62 MHz at typ / slow / fast, 3.6 % under the schematic's 19.18 MHz at typ (its
ring nodes carry 7.1 to 7.9 fF of wiring against the 2.5 fF estimate): rows f_ring_* of
`signoff/ring_core.toml`, unmet and on `signoff/pending`. The whole-circuit benches still simulate
the schematic (on `signoff/pending`). The rest of the IP is not drawn, and its area is not yet estimated.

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
    make layout     # Magic Tcl layout of the ring core (layout/ring_core.tcl) -> build/ring_core.gds;
                    # then `signoff run signoff/ring_core.toml` for DRC, LVS and extraction
    make extract    # the core's extraction (capacitance only) -> build/extracted/ring_core.spice
    make pex        # f after trim at the five corners and the typ drift, extracted core beside
                    # the schematic (two `signoff sim` runs of the trim bench), JOBS at a time
    make typ CORE=schematic   # typ, corners and crossings simulate the extracted core unless
                              # CORE=schematic (the schematic has no wire loads)
    make model | sweep-long   # not built yet: they say so and fail

The test command of this project, run by `.ci/run`:

    make test && make layout && signoff run signoff/refosc.toml && signoff run signoff/ring_core.toml

Files: `xschem/` leaf cells (written by `tools/sch/CELL.py`, which say so), `netlist/` their
netlists (generated by `make netlist`) and the hand-written top `netlist/refosc.spice`, `rtl/`
the counter, `benches/` the sign-off benches (`benches/blocks/` one deck per block figure),
`refosc/` the Python measurement, simulation and trim code, `tests/`, `signoff/`, `doc/`
(review table, design notes).

## Tools it needs

ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, xschem, Icarus Verilog, Yosys
(read_slang), Python 3.11 with numpy, scipy and pytest, KLayout's Python module (`klayout`, through
`$PYTHON_EXE`; `.ci/run` installs it into python3 where `$PYTHON_EXE` lacks it) for `tools/kit_rules.py`, and **signoff**, this project's sign-off
command (`signoff help`). signoff judges the rows of the specification from the benches; its last
line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure
is on `signoff/pending`, the one list of what is unmet or not built yet.
