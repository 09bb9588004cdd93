# suwake_refosc — design notes

Each design failure met while building the IP: what failed, its cause, and the fix. Figures name
the bench and corner that gave them. "signoff run" is `signoff run signoff/refosc.toml` on the
commit named in signoff/pending.

## Changes of principle (against the architecture)

- **I_REF is a summed current, and TR trims both of its resistors.** A weak-inversion Widlar pair
  alone gives about +3000 ppm/K; the first-order CTAT target needs a V_BE/R2 current summed with
  it, so R1 alone would set only part of I_REF and move its TC by hundreds of ppm/K across the
  trim (second review, case 1). TR shorts matched binary segments at the low end of both R1 and
  R2, so all of I_REF scales together: TC −182 / −153 / −130 ppm/K at TR 0 / 16 / 31 (iref_dc, typ).
- **V_REF has zero TC, not PTAT** (ptat_gen entry below): its slope cancels out of V_SG,P but
  not out of V_R, which the resized ring core follows.
- **The ring's stages are partly switch-limited** (ring_core entry): the minimum-size switches that
  cut the curvature make f depend on V_R (+0.04 %/mV at typ) and the switches, not only on the
  starving currents of the Principle's formula.

## Benches and measurement

- **Interpolated output broke the waveform.** With `option interp` in the control block, a ring
  run wrote a waveform swinging to ±100 V that stopped at half the run. Cause: the interpolated
  output of this ngspice build on a long transient. Fix: the benches keep the simulator's own time
  points (max step 0.25 ns) and the measurement interpolates the crossings itself.
- **Max step against cost.** The ring alone took 7 s of CPU per simulated µs at a 0.1 ns max step
  and reltol 1e-4. At 0.25 ns and the default reltol it takes 2.5 s/µs, and f moves by 0.05 %
  (ring bench, typ, 27 C: 18.3953 against 18.4048 MHz). Every transient bench uses 0.25 ns.
- **The counter counted each edge twice.** With adc_bridge thresholds 0.5/0.7 V, a clock edge
  passed through X, and Icarus takes 0→X and X→1 each as an edge: RDY came after 16 cycles, not
  32. Fix: one threshold (in_low = in_high = 0.6 V) in every bridge into d_cosim.
- **A converged operating point read as an error.** The runner first refused logs with "gmin
  stepping" or "singular matrix" warnings, which ngspice prints on the way to a converged point
  (ring bench, fast, 10 C). Fix: only errors, failed measures, time-step failures and the
  transient-op fallback void a run.

- **The whole circuit costs 11–13 s of CPU per simulated µs** (trim runs at typ: `cpu_s_per_us`
  13.4 with continuations), against the 3 s/µs budget of the architecture (D11). Cause: about
  270 PSP MOS at ~5 µs of model evaluation each per iteration (measured on 100 devices: rppd 1.1 µs,
  npn13G2 2.3 µs, sg13_lv_nmos 5.2 µs per device and iteration). The budget stays unmet; the runs
  were made cheaper instead: trapezoidal integration (half the time points of gear for the same
  f), and chained runs: each trim run starts from the saved final state of the run before it
  (every circuit node as .ic) and settles for 0.3 µs after an R1 code step, 0.7 µs after a slope
  code, temperature or supply change, before a 0.6 µs window. A ring started so from a saved
  state gave the same f in both halves of its window to 1e-8 (ring deck, typ).
- **Period scatter on CLK_RAW.** The level shifter's 0.1 ns edges fall between 0.5 ns time points:
  periods measured on CLK_RAW scattered 0.2–0.5 %, and runs failed the 0.05 % half-window check
  although V_R, V_BP and I_N were settled to 0.01 mV. Fix: the trim measures f on the ring node
  (ns edges): 0.003–0.012 % scatter on the same runs.
- **"Timestep too small ... trouble with an npn13G2": the npn was not the cause.** Whole-circuit
  runs stopped with this message in ptat_gen's Q80 (typ, EN-low start, TR 15, at 1.92 us of steady
  running), ptat_gen's Q1 (operating point, slow, -20 C, 1.14 V) and iref's Q3 (pd bench, a typ
  mismatch sample); reltol 5e-4 only moved the failure to another run, and any change of settings
  (reltol, gear, gmin, max step) mended one deck and broke another. Cause, found by a helper that
  traced every Newton iterate of ngspice 45 (a read-only monitor loaded beside the binary, and gdb):
  the level shifter's internal nodes (A2, Q, QB, NO) switch in tens of ps, inside one 0.5 ns step;
  the kit's PSP MOS (OSDI) has no Newton limiting, so iterates overshoot the rails (100 to 240 time
  points a run beyond 2.5 V) and about 0.3 % of them run away to NaN (node NO 0.21 -> 2.18 V, then QB
  -6443 V, then every node NaN). ngspice keeps the NaN iterate for each retry at a smaller step, so
  every retry fails down to 6e-22 s; the npn it names is only the last device that set its "trouble"
  pointer, during the start-up. Fix: edge-rate capacitors in lvl_shift (below). On a set of 15
  whole-circuit decks (EN-low and operating-point starts at typ, slow and fast, -20/27/85 C, and the
  three failing decks) failures fell from 5 of 15 to 0 of 15, and runaway time points from 1531 to 34
  (all at start-up nodes, none reaching NaN); CPU per simulated us fell 6 to 23 % (fewer iterations).
  The integration fallbacks of the trim stay as a safety net. Left: an operating point at slow,
  -20 C, 1.14 V can still run away at DC at high-impedance start-up nodes (xsu.f, xoa.ny); such a run
  starts over from EN low.
- **HBT self-heating.** The kit's npn13G2 has selft = 1 by default (a thermal node); `make netlist`
  sets selft = 0 on every instance, since the kit's symbol has no such attribute.

- **Runs from their own operating point (CI cost).** The chained runs (each from the saved final
  state of the run before it, 0.3 to 0.7 us of resettling, and 2.4 us from EN low for the first)
  made a mismatch sample cost about 17 runs of 10 s. Each run now starts from its own operating
  point (EN high at DC, one ring node held at 0 V by .ic): the level-sensitive start-up leaves the
  live state as the operating point that ngspice finds with no nodeset (typ: V_R 0.9355 V, V_BN
  0.4039 V, V_REF 0.3507 V with and without a nodeset from a running state). After the release the
  periods lie within 0.05 % of the final ones from 0.15 us at typ, slow (-20 C, 1.14 V, SL 7,
  TR 31) and fast (85 C, 1.26 V, SL 0 and 7, TR 0); six periods counted from 0.2 us give f within
  0.008 % of the settled f (the periods after 0.8 us of 1.6 us runs at fast -20 C and 85 C, slow
  -20 C and 85 C). The comparison below was made with eight periods from 0.25 us. The code searches interpolate instead of bisecting (f is close to linear in TR,
  the chord in SL). Against the chained method on the same netlists at typ (`python3 -m refosc.trim
  --quick --corner typ`, the chained one from the commit before this change): both choose SL 2,
  TR 19; drift 0.596 % (chained, 17 runs) and 0.597 % (operating point, 12 runs); each of the eight
  temperatures agrees within 0.006 %.
- **The pd and startup decks overrode the corner's supply.** Both held `.param vdd=1.2`, which
  ngspice read after signoff's `.param vdd=...` and kept (the last definition wins): the pd bench at
  fast ran at 1.2 V rather than 1.26 V, the startup bench at slow at 1.2 V rather than 1.14 V. Fix:
  the decks take vdd from the header alone.
- **Banks of parallel units as one kit device.** Thirty MOS units that only ever sit in parallel
  (the ring's starving pairs, the opamp's load bank and Miller bank, mirror banks in ptat_gen,
  iref and fvf_reg) are now one kit device each with m = N: the kit scales a device's mismatch by
  1/sqrt(m w l), so the statistics are those of the bank, and an m = 2 device carries exactly the
  current of two units (25.30 uA both, w=2u l=2u at V_GS 0.5 V, tt). 263 MOS became 233.
- **Curvature target of the slope choice.** The first trim at typ aimed the 27→85 C chord at 0
  (c = 0) and left 1.31 % of drift, all at −20 C: the trimmed f(T) has b = −2.48 ppm/K² (fit_b of
  `python3 -m refosc.trim --quick --corner typ`, commit "Trap at reltol 5e-4; one tighter rerun on
  a timestep failure"). Fix: b̂ = −2.48 ppm/K² is the product constant of the trim (D5), the chord
  aims at c = 2726·b̂ = −0.68 %: drift 0.60 % at typ (make typ on the next commit). |b| itself is
  still over the 1.0 ppm/K² budget (pending).
- **A large temperature jump from a saved state.** Two mismatch samples failed in the first
  signoff run: after the slope search ended at 85 C, the sweep's first point was −20 C, started
  from the 85 C state, and its ring ran irregular periods (120 ns against 55 ns) in the window.
  Fix: the temperature sweep runs nearest-first from the last temperature, and a point refused
  after a saved-state start starts over once from EN low.
- **A saved state no method could integrate.** In the second CI run, mismatch sample 26 at −20 C
  (started from the −5 C state) stopped with "timestep too small" at a start-up node with trap at
  both tolerances and with gear at 0.25 ns. Fix: such a point starts over from EN low, as a refused
  waveform does; the same seed then gives drift 0.818 % (trim at the sample's header, standalone).

## ring_core

- **First cut slow.** Load caps of 2.5 µm × 2 µm per gate gave 18.40 MHz on ideal 5 µA bias
  (ring bench, typ). Fix: 2.3 µm, 19.78 MHz on the same bench.
- **Curvature.** The ring alone had b = −3.7 ppm/K² (ring bench, typ: f peaks near 55 C) against
  the |b| ≤ 1.0 ppm/K² of the drift budget. Cause: wide switches (4/2 µm) conduct below threshold
  against the opposite half through each trip, an overlap that grows faster than linearly with T;
  the MOS load caps add about −1.5 ppm/K². The design review's suspicion (the rail straddling the
  trip points, D12) was not confirmed: moving V_R by ±100 mV changed b by under 0.5 ppm/K². Fix:
  minimum-size switches (PMOS 0.3/0.13 µm, NMOS 0.15/0.13 µm) and 1.9 µm load caps: b = −0.40 at
  typ, +0.77 at slow, −1.31 at fast (still over at fast), f(27 C) 19.80 MHz at typ (ring bench,
  run by a helper; attempts and the cause are in the next entry).
- **Curvature attempts** (ring bench, typ unless said): switches 2/1 µm −2.53; 1/0.5 µm −1.40;
  0.5/0.25 µm −0.90; 0.3/0.15 µm −0.42 (chosen, caps retuned to 1.9 µm: −0.40); longer switch L
  made it worse (2/1 µm at L 0.5 µm −1.51); ideal linear caps with the new switches +0.79 (fast
  +0.05), so a more linear MOS load cap is the lever left for fast. Side effects: the ring's own
  slope fell from +190 to +85 ppm/K, d ln f/dV_SG,P from 0.355 to 0.21 %/mV (the slope code's
  step is rescaled to match), and the untrimmed process spread widened to −12 %/+10 %.

## ptat_gen

- **Operating points at 85 C.** Each temperature run as its own `op` from the same nodeset met
  gmin stepping and singular matrices at 85 C. Fix: one DC temperature sweep per code (−20..85 C,
  1 K steps) from a nodeset at −20 C.
- **V_REF slope.** A passive tap between V_PT and V_CT cannot rise faster than V_PT (about
  1.23 mV/K at 0.35 V); with 3.5 codes each side of the V_REF tap, 1.17 mV/K needs a V_PT source
  resistance near zero. With 10 µA into 34 kΩ against a 580 kΩ string it is 1.05 mV/K
  (ptat_gen_dc, typ). Accepted: V_REF's own slope drops out of V_SG,P and moves only V_R.

- **Slope step too small for the resized ring.** 17.9 µV/K per code gave only ±130 ppm/K once the
  ring's d ln f/dV_SG,P fell to about 0.21 %/mV. Fix: longer tap steps and string, 30 µV/K per code
  (ptat_gen_dc: 29.98 typ, 29.40 slow, 30.37 fast), ±221 ppm/K at typ in ring terms.
- **V_REF dragged f with temperature (a change of principle).** The whole circuit at mid codes
  rose +480 ppm/K (trim runs at typ: 18.69, 19.53, 20.07 MHz at −20, 27, 85 C) because V_R =
  V_REF + V_SG,F followed the PTAT V_REF (0.883 V at −20 C, 0.982 V at 85 C) and the resized ring
  now depends on V_R (about +0.05 %/mV). V_REF's own slope drops out of V_SG,P = V_R − V_BP, so it
  need not be PTAT. Fix: V_REF at the zero-TC point of the string (about 68.5 % of the loop from
  the PTAT end): +0.004 mV/K at typ, 2.6 mV of bow over −20..85 C (ptat_gen_dc). The architecture's
  "V_REF ≈ 0.35 V (PTAT)" is superseded by this note: V_REF ≈ 0.35 V, zero TC.
- **Settling of V_BPU.** The bigger tap steps slowed V_BPU (0.97 µs to 0.1 mV at SL 7, typ): the
  opamp's input gate kicks charge back into a tap of up to 135 kΩ. Fix: a shorter loop (0.24 MΩ)
  after halving the V_CT source resistance: 0.67 µs (ptat_gen_tran, typ).

- **V_R 15 mV under the specification's 0.95 V rail** (0.935 V at typ, 27 C, trimmed codes).
  Cause: V_REF at 0.351 V. Fix: RPT and the RA/RB ratio scaled by 1.034 (RA + RB kept, the tap
  string untouched): V_REF 0.3625 V with zero TC kept (+0.001 mV/K, bow 2.67 mV, pivot error 22 uV;
  one slope step 29.98 -> 30.75 uV/K, ptat_gen_dc typ); V_R 0.9500 V at typ, 27 C, SL 2, TR 16 (whole
  circuit). V_REF moves V_R and V_BP together, so V_SG,P and the ring's balance stay; the follower's
  current would have moved both. V_R over the corners at 1.2 V, -20/27/85 C: typ 0.949/0.950/0.937,
  slow 0.982/0.983/0.970, fast 0.915/0.916/0.906, sf 0.919/0.919/0.906, fs 0.977/0.979/0.967 V (line
  bench at mid codes). Cost: at slow, -20 C, 1.14 V and TR 31 the pass device keeps 46.8 mV of
  margin at its 11.1 uA, under the 50 mV of the headroom rule (its V_DS,sat is at the weak-inversion
  floor, so width does not help); left for the headroom rows of the start-up issue.

## opamp

- **Offset.** σ(V_os) was 1.26 mV with loads 2/8 µm and a pair of 8/4 µm: the load mismatch
  was not divided down enough (g_m,n/g_m,p high). Fix: loads 2/12 µm, pair 16/4 µm: 0.76 mV
  (40 fixed seeds of the kit's mismatch models at typ, run by a script outside the benches).
- **Phase margin.** Loads of 2/16 µm put the mirror pole near 1.3 MHz, under the 2 MHz UGF: the
  margin fell from 74° to 58°. Fix: 12 µm loads and a fourth Miller unit: 70.6° (opamp_stab, typ).
- **Miller capacitor in depletion.** With 0.1–0.2 V across it no MOS gate inverts, so it gives
  about 2.5 fF/µm² and needs 400 µm² for ~1 pF. Accepted for the first cut.

## fvf_reg

- **Cascode under the follower does not fit.** X = VDD − V_SG,pass lies between 0.5 and 1.04 V over
  corners and load, but a PMOS cascode under the follower stays saturated only for X below about
  0.65 V. Fix: a folded follower: the follower's drain D goes into a cascoded 7.5 µA NMOS sink, a
  common-gate NMOS carries 2.5 µA from D to X, and X is pulled up by a 2.5 µA PMOS source.
- **Unstable loop.** Uncompensated the phase margin was about 2° (the pass device's g_m is up to
  20× the follower's); a capacitor from V_R to D gave 11–18°. Fix: a Miller capacitor from X to V_R
  made of two NMOS gates in series with their middle held at 0 V by a long triode NMOS: 68–89° over
  0–60 µA (a scratch loop-gain deck of a helper; the committed stability bench is owed).
- **Off current.** 0.126 µA at typ through the Miller gates' tunnelling while X sits at VDD, and
  0.28 µA at fast through wide NMOS with the full VDD across them. Fix: the Miller middle node goes
  to VDD when off; the common-gate and cascode NMOS narrowed to 2/4 µm: 0.056 µA at fast (fvf_dc).
- **Whole circuit rested with V_R = VDD.** In the first whole-circuit run the regulator's cascode
  gate VCN and its PMOS bias PB bias each other (through MNBC and MPV); from EN low both rested at
  zero, the pass device stayed full on and V_R sat at 1.197 V. Fix: a start path, a copy of the
  weak diode MPW feeding the VCN diode (MPS, about 1.25 µA).
- **Slow settling after enable.** V_R overshot to 1.04 V and crept down with a ~1.5 µs time constant
  (whole circuit at typ: +22 mV at 1 µs, still +1.9 mV at 3 µs), so f was 1.4 % off when the counter
  opened. Cause: the middle node of the series Miller pair, held by a 0.3 MΩ triode, made a ~2 µs
  pole-zero doublet, and its step at enable kicked X down before any bias existed. Fix: one Miller
  capacitor from X to V_R with no bias node (a PMOS gate on V_R, well on X, source and drain on VSS,
  400 µm² in depletion): 2.9 mV of overshoot, within 0.3 mV from 1.0 µs (whole circuit, typ).
- **The start path cost line regulation.** The permanent 1.25 µA from VDD into VCN raised the line
  from 0.58 to 1.95 mV. Fix: a switch gated by PB in series, so the path feeds VCN only while the
  bias is down: 0.29 mV typ, 0.45 mV fast (fvf_dc); fast is still over 0.3 mV.
- **Loop-gain bench.** The first attempt built its probe with ngspice's `shell`, which split the
  line. Fix: a 0 V source VPRB inside the cell between X and the pass gate, whose AC value the
  bench alters: phase margin 53.5° at no load, 79–88° at 20–60 µA (fvf_stab, typ). The source is
  a short in every other deck; before layout it must become an LVS short (listed on the pending list).

- **Bias cascodes in triode; VCN followed VDD.** The sink cascode MNSC and MPV's cascode MPVC sat
  93 to 300 mV in triode at every corner, MNBC 90 mV in triode at fast, 85 C, and the sink MNS had
  29 mV of margin at slow; VCN (a 0.5u/12u diode, 0.76 to 0.87 V) followed VDD by 2.7 to 6 mV and
  the regulator's own line was 0.19 mV at slow, -20 C and 0.96 mV at fast, 85 C (ideal bias; with
  VCN held by an ideal source 0.02 to 0.045 mV). Cause: with VCN that high a cascode whose gate is
  on VCN above MNC can never be saturated below 1.14 V. Fix: no sink cascode (MNS straight at D),
  NMOS mirror units 4u/4u, MPV 6u/6u, MNV 0.5u/6u (VCN 0.61 to 0.68 V), MNBC 4u/8u, pass device 160u
  (ng 32). Own line 0.18 mV at typ, slow, sf and fs, 0.33 mV at fast (fvf_dc); vdd_push at mid codes,
  slow, -20 C 0.747 -> 0.708 % (line bench). Measured and not taken: MNC 4u/8u (20 % less line,
  8 deg less phase margin at no load); wider MPD/MPT (the start switch MNSK then leaked 25 nA); a
  120u pass device (49.5 mV of margin against 50.9). Side effect: the follower MF now carries all of
  I_F (the triode sink gave it 85 to 96 %): f at mid codes +1.6 % (fast) to +3.1 % (slow), the
  untrimmed TC -55 to -75 ppm/K (about one slope code). Phase margin 55.3 to 58.7 deg at no load,
  79 to 83 at 20 uA, 88 to 90.5 at 60 uA over the five corners (fvf_stab).

## lvl_shift

- **Edges too fast for the simulator** (the timestep entry under "Benches and measurement"). Fix:
  each fast node (A2, Q, QB, NO) carries an NMOS gate to VSS and a PMOS gate to its rail, 1u x 1u
  (about 13 fF whichever half of the swing it is in); half that size still left runaways at fast.
  lvl_tb at typ: duty 50.0 -> 48.1 %, delay 1.03 -> 1.87 ns (rise 2.35, fall 1.38), shifter current
  1.25 -> 3.30 uA, off current 0.12 -> 1.2 nA; the whole circuit's supply current rises 2.0 uA
  (80.1 -> 82.1 uA at typ), and f moves +0.0017 % (typ, 0.1 ns step, reltol 1e-4).

## iref

- **I_N moved 1.6 % over 1.14–1.26 V.** Cause: the Widlar device's drain follows VDD (DIBL at L = 1 µm).
  Fix: an NMOS cascode on it with its gate on a tap of R2: 0.155 % (iref_dc, typ).
- **V_GS/R2 current nearly flat.** Taken from the Widlar diode, which carries a PTAT current, it
  moved −0.19 mV/K. Fix: a V_BE/R2 current from a regulated npn (about −1.25 mV/K).
- **Summing inside the loop.** R2 across the Widlar diode puts the sum inside the loop's log term
  and the TC outside the PTAT–CTAT range. Fix: a separate regulated CTAT loop, summed by P4.
- **Cascode bias.** One shared cascode gate cannot serve both the PMOS above YB and the output
  cascodes at slow (VDD − V_BE leaves about 0.4 V). Open: the worst margin is under 50 mV.
- **Singular matrices** in the long chains of rppd units at the first operating point; the block
  decks add `rshunt=1e12` (1 pA/V).

- **Limit cycle.** The regulated-npn CTAT loop (Z → M5 → SC → P4 → YB → Q3) had 92 dB of gain,
  a pole at Z near 5 kHz and two more at 1.2 and 5 MHz: phase margin −47°, a 2.2 µs relaxation
  cycle (I_N ±1.5 %; the whole-circuit f wandered 18.2–19 MHz). A larger Z capacitor only slowed
  it. Fix: Z made low-impedance (a diode), then a 1.2 pF MOS capacitor at YB as the dominant pole:
  phase margin ≥ 47° at typ, slow and fast (iref_stab), hold 0.00 % (iref_hold).
- **Slow start after the dominant pole.** At slow a 0.2 µs kick no longer started the core (YB
  must charge its capacitor through P4 while M6 sinks), and on a supply ramp with EN high the
  cascode bias VCP followed VDD and cut the kick off. Fix: a level-sensitive start path inside
  iref: a copy of Q3 senses YB (node J); while SI is low and J is low (node K) it pulls VCP and SC
  low. Starts in 0.61–0.80 µs at typ, slow and fast for TR 0, 16, 31 (iref_start), and on a 20 µs
  ramp (iref_ramp); off current at fast 0.082 µA after narrowing the Widlar cascode.
- **The start path fired in running circuits.** Two of 30 mismatch samples (seeds 3 and 10, first
  CI run) failed the trim at −5 and −20 C: every 0.8 µs the ring's period jumped by up to 50 %.
  Cause: J sat near its threshold (0.35–0.98 V) because the sense had only 3× margin (PKM 0.15/4 µm
  against MJ 0.15/4 µm, both minimum area), which mismatch and the cold V_BE ate; each time J
  dipped, K pulled VCP low. Fix: MJ 0.15/12 µm (3× weaker): J sits at 1.16 V and the periods are
  50.5 ns to the last digit on the same seed at −20 C; start at typ, slow, fast unchanged (iref_start).

## startup

- **The sense is fooled by its own kick.** Pulling SP or SI down turns the sense PMOS on, and the
  VDD detector is unbiased until iref is up, so UP spiked to 1.21 V at EN rise (startup_tb, typ).
  Fix: UP goes through a filter (a weak PMOS onto a MOS gate), so it needs about 0.4 µs of clean
  AND of both senses and the VDD detector: no glitch above 0.4 mV (startup_tb, typ/slow/fast).
- **Current when done 2.0 µA.** The sense loads (l = 36 µm) were not weak, and the VDD detector's
  analog-level input drew shoot-through. Fix: loads at l = 120 µm and a current-comparing VDD
  detector: 0.76 µA typ, 1.00 µA fast (startup_tb).
- **EN edge into the sense.** The large gate of the sense load (on EN) coupled EN's edge into the
  sense node, which blocked the kick. Fix: a weak ENB pull-down so the reset device holds the sense
  node through the edge.
- **VDD detector spread.** Two thresholds in series: UP rises at 0.987 V typ, 1.121 V slow, 0.841 V
  fast (startup_dc). Open: the slow point has 19 mV of margin below 1.14 V.
- **iref's supply line is the largest part of vdd_push.** At slow, -20 C the 1.14 -> 1.26 V change
  of f (0.733 % accounted of 0.747 % measured) splits into I_N's line through the ring 0.25 to
  0.28 %, I_F's line through V_SG,F 0.29 to 0.33 %, fvf_reg's own line 0.06 %, V_REF's line 0.07 to
  0.09 % and the opamp's supply rejection -0.001 % (line bench and DC runs with the ring held, ring
  on ideal sources for its sensitivities). All of iref's outputs move 0.80 %: the cascode bias VCP
  follows VDD by only 87 %, because MCB (no cascode) draws 9.5 % more over the range, and the PMOS
  mirrors (48 to 51 mV of margin) change their ratio; with VCP forced to track VDD, I_N moves
  0.47 % (a scratch DC run). Open at this entry: the mend lies in the cascode bias.
