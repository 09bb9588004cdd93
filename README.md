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
| ring_core | five starved stages, NMOS bias mirror, V_BP and V_BN decoupling, estimated wire loads (the layout core) |
| lvl_shift | squaring buffer on V_R and a cross-coupled shifter to VDD, with edge-rate capacitors: CLK_RAW |
| clk_ready | rtl/clk_ready.sv: ready after 32 ring cycles; clear on !(en & up) |

The design notes (doc/design-notes.md) hold each failure met and its fix, and the changes of
principle against the architecture; the design review's cases are in doc/design_review.rst.

## Results

Figures of the signoff run of the CI on a clean clone of commit f2bb7e2 (`signoff run
signoff/refosc.toml`, schematic netlists with estimated wire loads, no layout; SIGNOFF OPEN, with
every open row on `signoff/pending`). CPU seconds summed over all benches in that run: 3,948
(trim 2,963, startup 428, extremes 298, line 134, ring 86, pd 38).

| row | limit | typ | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| f after trim (MHz) | 19.8 – 20.2 | 19.921 | 20.055 | 20.087 | 20.070 | 19.924 |
| trimmed TR (at least 2 codes spare) | 2 – 29 | 16 | 28 | 6 | 15 | 20 |
| chosen SL (at least 1 code spare) | 1 – 6 | 3 | 6 | 2 | 3 | 3 |
| largest R1 step (%) | ≤ 1.5 | 0.965 | 0.944 | 1.001 | 0.934 | 0.994 |
| drift −20..85 C (%) | ≤ 1.0 | 0.178 | 0.219 | 0.208 | 0.164 | 0.225 |
| curvature b of f(T) (ppm/K²) | ±1.0 | +0.420 | −0.049 | +0.688 | +0.335 | +0.573 |
| 1.14 → 1.26 V after trim, −20 C (%) | ≤ 0.8 | 0.177 | 0.293 | 0.127 | 0.262 | 0.168 |
| 1.14 → 1.26 V after trim, 85 C (%) | ≤ 0.8 | 0.240 | 0.335 | 0.236 | 0.317 | 0.230 |
| 1.14 → 1.26 V at mid codes, line bench (%) | ≤ 0.8 | 0.240 | 0.287 | 0.206 | 0.267 | 0.224 |
| EN to clock-ready (µs) | ≤ 3.0 | 2.241 | 2.422 | 2.136 | 2.278 | 2.315 |
| period error after ready (%) | ≤ 1.0 | 0.020 | 0.038 | 0.131 | 0.066 | 0.041 |
| runs at the code extremes that failed (of 8) | 0 | 0 | 0 | 0 | 0 | 0 |
| supply current (µA) | ≤ 160 (typ) | 88.28 | | | | |
| power-down current (µA) | ≤ 1.0 (fast, 85 C) | | | 0.376 | | |
| ring_core alone, curvature (ppm/K²) | ±1.0 | | | −1.278 (unmet, on pending) | | |
| model error (%) | ≤ 0.5 | not built | | | | |

Over the 30 mismatch samples at typ: drift 0.104 – 0.302 % (limit 1.5), trimmed TR 13 – 24, SL
2 – 6, and a sigma of the untrimmed f at mid codes of 2.36 % (stretch row, at most 3 %).

`make typ` on commit f2bb7e2: SL 3, TR 16, 19.921 MHz, 88.3 µA, EN to clock-ready 2.241 µs,
12.0 s of CPU per simulated µs in the trim and 13.3 s/µs in the start-up run (over the
architecture's 3 s/µs, on `signoff/pending`).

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
    make layout | pex | model | sweep-long   # not built yet: they say so and fail

The test command of this project, run by `.ci/run`:

    make test && signoff run signoff/refosc.toml

Files: `xschem/` leaf cells (written by `tools/sch/CELL.py`, which say so), `netlist/` their
netlists (generated by `make netlist`) and the hand-written top `netlist/refosc.spice`, `rtl/`
the counter, `benches/` the sign-off benches (`benches/blocks/` one deck per block figure),
`refosc/` the Python measurement, simulation and trim code, `tests/`, `signoff/`, `doc/`
(review table, design notes).

## Tools it needs

ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, xschem, Icarus Verilog, Yosys
(read_slang), Python 3.11 with numpy, scipy and pytest, and **signoff**, this project's sign-off
command (`signoff help`). signoff judges the rows of the specification from the benches; its last
line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure
is on `signoff/pending`, the one list of what is unmet or not built yet.
