# suwake_refosc — design notes

Each design failure met while building the IP: what failed, its cause, and the fix. Figures name
the bench and corner that gave them. "signoff run" is `signoff run signoff/refosc.toml` on the
commit named in signoff/pending.

## Changes of principle (against the architecture)

- **I_REF is a summed current, and TR trims both of its resistors.** A weak-inversion Widlar pair
  alone gives about +3000 ppm/K; the first-order CTAT target needs a second current summed with
  it, so R1 alone would set only part of I_REF and move its TC by hundreds of ppm/K across the
  trim (second review, case 1). TR sets both R1 and R2 with the same normalised network, so all of
  I_REF scales together and the slope moves only +0.76 ppm/K per code (chord at SL 3, typ: -57.9,
  -29.2, -34.3 ppm/K at TR 0, 16, 31).
- **The CTAT current is V_GS/R2 of a weak-inversion NMOS, not V_BE/R2** (iref entries below). The
  minimum-size switches make the ring partly switch-limited, so at constant current it runs -12 %
  at ss and +10 % at ff; a V_BE current moved the wrong way. A MOS V_GS (MQ3, 8u/4u, about 0.2 V)
  moves about +-30 mV with the NMOS corner, so I_N rises 12.5 % at ss and falls 12 % at ff and
  cancels the ring's spread: ss..ff 1.27 -> 1.04 at mid codes.
- **TR decodes into two pieces, not one binary resistor.** A binary R has its largest f step at
  the fast end (1.06 to 1.08 % for a 1.32 span); TR4 selects one of two binary halves whose LSBs
  differ by 1.15x, which keeps every step within 0.83 to 1.01 % over a 1.32 span (R1 tables).
- **V_REF is a star of its own, not the zero-TC tap of the slope string, and has +0.20 mV/K**
  (ptat_gen entries below). The tap string keeps the bow of its CTAT end, which the tilt carries
  into V_SG,P against the references' curvature; V_R = V_REF + V_SG,F follows V_REF's slope, which
  cancels most of V_R's own bow through the ring's d ln f/dV_R. This supersedes "V_REF has zero TC"
  of the first build.
- **The ring's stages are partly switch-limited** (ring_core entry): the minimum-size switches that
  cut the curvature make f depend on V_R (+0.04 %/mV at typ) and the switches, not only on the
  starving currents of the Principle's formula.
- **The VDD detector compares against a reference of its own, not against V_REF** (startup entry,
  "With mismatch the trip followed ptat_gen's V_REF"). Design review D15's fix compared a divider of
  VDD against the zero-TC V_REF; V_REF's mismatch (its PTAT core's single Q1) put the trip off the
  supply range on some parts. The detector's V_N is a tap on two V_BE, and the temperature
  compensation is the comparator pair's current-density offset (n V_T ln 32).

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
  TR 31) and fast (85 C, 1.26 V, SL 0 and 7, TR 0); four periods counted from 0.2 us give f within
  0.013 % of the settled f (the periods after 1 us of 1.6 us runs at typ, fast 85 C, slow -20 C and
  85 C, on the netlists with the V_GS iref). The comparison below was made with eight periods from
  0.25 us. The code searches interpolate instead of bisecting (f is close to linear in TR,
  the chord in SL). Against the chained method on the same netlists at typ (`python3 -m refosc.trim
  --quick --corner typ`, the chained one from the commit before this change): both choose SL 2,
  TR 19; drift 0.596 % (chained, 17 runs) and 0.597 % (operating point, 12 runs); each of the eight
  temperatures agrees within 0.006 %.
- **The slope chord took f(27 C) from SL 3, which a mismatch sample's pivot breaks.** In the first
  CI run of the corners issue, sample 29 chose SL 7 (outside the spare codes) and drifted 0.542 %,
  sample 18 0.551 %: the chord used f(27 C) at SL 3 and TR_p, but the sample's f(27 C) fell 0.50 %
  from SL 3 to SL 7 (the PTAT core's HBT mismatch, sigma 10 % of area per device in the kit, moves
  V_PT against V_CT at 27 C, so the tap string is no longer level there). Fix: the chord takes both
  ends at the same SL (one more run per slope code tried): sample 29 then chooses SL 6 with 0.212 %
  of drift, sample 18 SL 5 with 0.209 % (trim --quick at their seeds, this commit).
- **CI cost after the redesigns** (first CI run of the corners issue, 8 jobs at once): 4525 s of CPU
  over the benches (trim 3479, startup 542, extremes 376, ring 90, pd 38), over the 4500 s aim, with
  the line bench not yet run (signoff runs only the benches that a row names). Levers taken, each
  measured with eight trims at once: reltol 1e-3 instead of 5e-4 (f 0.002 to 0.012 % lower on twelve
  runs at typ, slow and fast, about 8 % less CPU, no run stopped at either since the level shifter's
  edge-rate capacitors), the R1 table's runs settled for 0.15 instead of 0.2 us (neighbouring codes
  settle alike: 0.008 % at 27 C): a corner's full trim 291 -> 224 s (typ) and 312 -> 251 s (slow),
  the samples -5 % in spite of the extra chord runs.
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
  still over the 1.0 ppm/K² budget (pending). After the V_GS iref and ptat_gen's V_REF star the
  curvature at typ changed sign: b̂ = +0.79 ppm/K² (`python3 -m refosc.trim --quick --corner typ
  --b-hat 0`: SL 3, TR 13, fit_b +0.7851), so the chord aimed at c = +0.22 %; +0.20 after the
  longer V_CT divider of ptat_gen, and +0.43 after iref's VCP now follows VDD (fit_b +0.4308, SL 3,
  TR 16, the same command): the chord aims at c = +0.117 %. After iref's headroom changes (MQ3
  4u/4u, M6 1.455u, R2 x1.025) the same command gives +0.086 (SL 4, TR 15, drift 0.154 %, commit
  29ed3af): b̂ = +0.09, the chord aims at c = +0.025 %.
- **A large temperature jump from a saved state.** Two mismatch samples failed in the first
  signoff run: after the slope search ended at 85 C, the sweep's first point was −20 C, started
  from the 85 C state, and its ring ran irregular periods (120 ns against 55 ns) in the window.
  Fix: the temperature sweep runs nearest-first from the last temperature, and a point refused
  after a saved-state start starts over once from EN low.
- **A saved state no method could integrate.** In the second CI run, mismatch sample 26 at −20 C
  (started from the −5 C state) stopped with "timestep too small" at a start-up node with trap at
  both tolerances and with gear at 0.25 ns. Fix: such a point starts over from EN low, as a refused
  waveform does; the same seed then gives drift 0.818 % (trim at the sample's header, standalone).
- **Every AC analysis solved its own operating point from zero.** ngspice's `ac` starts each time
  from junction initialisation and gmin stepping: 0.4 s of CPU per operating point of the whole
  circuit, 17 s for one temperature of the stab bench (4 operating points, 16 AC analyses). Fix: the
  first operating point (-20 C, TR 0, no load) is solved in a run of its own and its node voltages
  become .nodeset lines of the AC run, where the other temperatures (`option temp`), codes and loads
  (`alter`) then need a few Newton steps each: 1.7 s for that temperature, 6 to 8 s of CPU a corner
  for the whole bench. The operating points agree within 4 uV with those solved from zero (V_REF
  and V_R at typ, 85 C, from a -20 C nodeset).
- **A device name that ngspice does not know reads as zeros.** In the headroom bench a `.save` of
  `@n...[vds]` for a misspelt device gave a vector of zeros and no message, so the block's worst
  margin read 0.0 mV as if measured. Fix: the bench also reads every saved device parameter with
  `let` after the sweep, which fails ("RHS ... invalid") for a name that does not exist and voids
  the run.
- **Headroom bench cost.** Each fresh operating point of the whole circuit costs about 1000 Newton
  iterations (1.1 s of CPU; gmin stepping every time), a continuation step about 15: one fresh point
  per code pair and temperature cost 31 s a corner. Fix: the nine code pairs lie on one path of a
  swept variable (each step changes one group of pins through the pins' 1 kohm) and temperature is
  the outer variable of the same DC sweep: 4.7 to 5.6 s of CPU a corner.

- **A counter in d_cosim starts unknown.** A supply bench that starts the whole circuit from its
  operating point with EN already high never gives the counter a clear edge, so its flops would
  stay X. Fix: the brown-out and plateau benches start from EN low (EN rises at 10 ns, as in the
  startup bench); only the 10 us ramp has EN tied high from 0 V, where EN's own rise with VDD clears
  the counter.
- **Quasi-static plateaus shorter than the count.** The plateaus last 0.6 us, the count 1.7 us, so
  RDY would rise only two plateaus after UP and "RDY low" would pass a detector that trips too
  early. Fix: the plateau check applies wherever UP or RDY is high (on a ramp slow enough to be
  static, RDY follows UP at the same supply).
- **The brown-out's reference period.** With the dip at 2.6 us, slow had only two gated periods
  before it (RDY at 2.42 us) and the bench stopped. Fix: the dip at 2.9 us, the reference the
  gated periods of the 0.4 us before it.
- **Dynamic supply push on a ramp.** On the 10 us ramp at fast, the periods after RDY are 0.8 %
  short while VDD still rises from 1.22 to 1.26 V: V_R stands 4 mV above its settled value during
  the ramp (supply bench `ramp`, fast, commit 545d6fb: ramp_err_pct 0.834 against the row's 1 %).
  Settled at 1.26 V the error falls under 0.01 %. Not mended: within the row.

- **Crossings (`make crossings` on commit 836b9da, 55 jobs, none failed).** Each block's shortest
  bench (ring, extremes, stab, headroom, detector, rest, and the block decks ptat_gen_dc,
  opamp_dc, iref_dc, fvf_dc, lvl_tb) at ss_hot (ss, wcs, 85 C, 1.14 V), ff_cold (ff, bcs, -20 C,
  1.26 V), ff_hot_lowv (ff, bcs, 85 C, 1.14 V), ff_wcs (ff MOS with wcs passives, 27 C, 1.2 V) and
  ss_bcs (ss MOS with bcs passives). Slow and cold at 1.14 V is the slow corner, run by CI. The
  headroom, stab, extremes, detector and ring benches sweep temperature (and headroom the supply)
  themselves, so at ss_hot and the two ff crossings they repeat the slow and fast corners' figures;
  the passives-against-transistors crossings are the new cases. Results:
  - every whole-circuit run at the code extremes starts and oscillates at all five crossings
    (extremes failures 0); at ff_wcs f spans 15.9 to 22.1 MHz over TR 0..31, at ss_bcs 18.3 to 24.4
    MHz, so 20 MHz stays inside the trim range at both;
  - every loop keeps its margin: opamp 66.4 deg or more, fvf_reg at no load 53.9 deg or more (ff_wcs),
    iref 62.1 deg or more;
  - the rest bench starts every core at every crossing;
  - misses: ss_bcs (ss MOS with low resistors: I_N 7.0 uA against 5.5) hr_iref -7.3 mV (85 C),
    hr_fvf -71.6 mV at 85 C and -5.0 mV at -20 C (V_R 1.04 V), sup_iref 0.229 %, and the detector
    bench's 1 ms ramp ends with a reference out of its band (ramp_out_of_band 1); ff_wcs: the
    detector's rise 1.1145 V against 1.11 (the trip follows the divider's rppd against V_REF's
    npn), hr_iref 46.1 mV at 85 C. Known at the corners too: hr_fvf at ss_hot, en_false_up
    everywhere, ring_curvature -1.278 at the ff crossings, sup_ptat 0.96 to 0.99 % (stretch).
  After the faster detector (commit 62e8fa4; `make crossings` of the detector and rest benches
  only): ff_wcs rises at 1.1115 V (row 1.11 V); at ss_bcs the 1 ms ramp ends with I_N 7.006 uA at
  -20 C, just over the bench's sanity band of 4 to 7 uA: mid codes (TR 16) with low resistors, where
  a trimmed part sits about eight codes lower (extremes bench: 20 MHz near TR 8 there); every core
  starts at every crossing (rest). The whole set again on a clean clone of commit 62e8fa4 (`make
  crossings JOBS=6`: 55 jobs, none failed, the same 21 figures outside their rows as listed here,
  with ff_wcs's rise at 1.1115 V). Not mended in the start-up issue; on signoff/pending (crossings).
  With the detector's own reference (the supply-detector issue; `python3 benches/detector.py
  --corner CROSSING` at each crossing, since `make crossings` no longer runs: its extremes job names
  a bench that the model bench absorbed, and its block decks go through `python3 -m refosc.spice`,
  which stops with a NameError; both left as found): the rise is at most 1.1065 V (ff_wcs), 1.1008 V
  (ff_cold, ff_hot_lowv), 1.1004 V (ss_hot) and 1.0919 V (ss_bcs), 12.7 mV or more above the
  regulation supply; at ss_bcs the 1 ms ramp still ends with a reference out of band.

- **The trip bench's DC sweep fell back to a transient operating point at slow, -20 C** (the
  supply-detector issue). Sweeping VDD from 0 V, the solution near 0.13 V failed gmin and source
  stepping and ngspice took a transient operating point (which voids a run) at reltol 1e-4: on the
  circuit of 094db89 without rshunt, on the mended one even with it. Fix: rshunt = 1e12 (1 pA/V to ground, as in the rest bench) and
  reltol 1e-3 first; a sweep that still falls back runs again at reltol 1e-4, then with gmin 1e-10
  (benches/trip.py). On the 150 runs of the supply-detector issue none needed the fallback.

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

- **The untrimmed spread, split by source** (mid codes SL 3, TR 16, 27 C, 1.2 V; one source moved
  at a time, the rest typical; whole-circuit runs, before -> after the iref and trim changes below):
  res wcs/bcs -6.92/+8.10 % -> -8.03/+9.51 %; cap wcs/bcs 0.00/0.00 % (the kit's cap corners move
  only MIM capacitors, which the IP has none of; not rerun after); hbt wcs/bcs +0.93/-0.71 % ->
  +0.15/-0.12 %; MOS ss/ff -11.51/+12.46 % -> -2.45/+1.54 %. The five corners: typ 19.620 ->
  20.077 MHz, slow -16.87 -> -9.82 %, fast +20.66 -> +11.52 %, sf -4.42 -> +1.24 %, fs +2.58 ->
  -3.20 %; fast/slow 1.452 -> 1.237. Cause: the minimum-size switches (ring alone on ideal 5 uA:
  -12.3 % at ss, +9.7 % at ff; wide 4u/2u switches move it only -3 %, but they cost the curvature
  above); the V_BE-based iref added to it (I_N -3.0 % at ss, +2.4 % at ff) and rppd's +-10 % sheet
  resistance gives -7/+8 %. Fix: the V_GS-based iref (iref entries). Measured and not taken:
  longer switches 0.3/0.26 and 0.6/0.26 um (spread 1.09 but slope -195 ppm/K, b -1.37 typ, -1.68
  fast), a larger NMOS switch alone (b at fast -1.37 to -1.97), MNS 4u/4u (b -1.46 fast, +1.14
  slow), MND 4u/4u (mirror ratio broken: 17.6 MHz, +760 ppm/K).
- **Wire loads, estimated until the core is drawn** (plain capacitors to VSS, each labelled with
  its basis in the schematic): 0.1 fF/um (Metal1 at 0.2 um: 35.0 aF/um2 of area and 2 x 39.6 aF/um
  of fringe from the kit's Magic extraction rules, and a neighbour), lengths from a 50 x 50 um floor
  plan: 2.5 fF on each stage output (5.5 fF on RING), 2 fF on each starving drain (p1..p5, s1..s5),
  10 fF on V_BP and V_BN, 20 fF on V_R. They slowed the ring by 4.1 %; the load caps went from 1.9
  to 1.82 um (19.79 MHz on ideal bias, ring bench at typ).
- **Mismatch of the untrimmed f.** Over 30 seeds of the kit's mismatch libraries the untrimmed f at
  mid codes has sigma 2.38 % (mean 20.197 MHz, 19.106 to 21.194), after 2.95 % before the iref
  changes. By block (10 seeds each, mm_ok = 0 on every other instance): ring_core 1.85 %, iref 0.74 %
  (was 1.36 %), fvf_reg 0.79 %; inside the ring the NMOS switches give 1.57 % and the PMOS switches
  0.72 %. The switches set this floor and are fixed by the curvature choice above.

## ring_core layout

`make layout` draws the core with the kit's Magic generators (layout/ring_core.tcl) into
build/ring_core.gds; `signoff run signoff/ring_core.toml --only drc,lvs,pex` judges it against
netlist/ring_core.spice (until the layout key of signoff/refosc.toml, against that netlist without
its estimated wire loads CW*, which are gone now).
Floor plan, bottom to top: VSS rail on a substrate tie; NMOS starving array D 1 2 3 4 5 ND 5 4 3 2 1 D
(w 2 l 2, common centroid about the mirror diode) with its IBN gate bar; channel N (s1..s5); the
stages' NMOS (MNI, XCN) on a tied VSS rail; channel M (ring nodes); the stages' PMOS (MPI, XCP) on a
tied VR rail; channel P (p1..p5); PMOS starving array D 1 2 3 4 5 5 4 3 2 1 D (w 2 l 1) with its VBP
gate bar; VR rail on a well tie. XCBN sits left of the NMOS array, XCBP right of the PMOS array; IBN
and VBP stay on their bars at the outer edges, away from the ring nodes (IBN or VBP to any ring node:
under 4 aF). Dummies have D, S and G on their rail; LVS drops them (33 devices match). Tracks are
Metal3, verticals Metal2; every vertical that meets a channel spans all of it, and every track of a
channel has the same length, so the s, p and n nodes each see the same wire. Result (`signoff run
signoff/ring_core.toml --only drc,lvs,pex` on commit 733a0ab): KLayout DRC 0 violations (LU.b included), LVS match, area 2,226 um2, wiring 132.8 fF.
doc/ring_core_layout.png is tools/layout_png.py's picture of the layout (C_L 1.80u, commit 1359d9a).

- **Stale cells under the generator.** A second run loaded the first run's .mag cells from build/
  and the generators drew over them (Magic: "Can't place a cell on an exact copy of itself", 306
  DRC errors of doubled devices). Fix: the script deletes build/*.mag first and never saves the
  device cells; only the GDS is written.
- **Gate contact on the rail side (M1.b).** The load caps' source and drain straps to their rail
  passed 0.1 um from the gate contact, which a first probe had put on the wrong side (the nmos
  generator's topc draws the contact above the channel, botc below, as for the pmos). Fix: each cell
  is generated with its gate away from its rail, and the script stops if a G label lies on the other
  side.
- **Tie rows (Cnt.c).** Active enclosed the tie contacts by 0.05 um (rule 0.07) in the stage rows'
  ties. Fix: 0.1 um.
- **Port labels moved off metal.** VSS and VR, placed over the tie contacts, were moved by Magic
  onto psubdiffcont/nsubdiffcont. Fix: both labels sit at the rails' ends, past the ties.
- **M1.b/M1.e beside XCBN.** The VSS strap from the bottom rail to the stage row ran 0.1 um from
  XCBN's source strip (same net, but only through the rail). Fix: XCBN 1 um further left.
- **LVS: 20 nets against 19.** XCBP's outer source strip ended past the VR rail, whose length was a
  fixed number; "VR lacks 1 sg13_lv_pmos source/drain". Fix: the outer rails run from XCBN to XCBP,
  computed from the placed cells.
- **M3.b notch.** The guard-track comb (0.3 um) widened to a 0.4 um via pad 0.15 um below a guard
  track: a notch (KLayout M3.b; Magic reported it too). Fix: the comb is as wide as the pad.
- **Ring-node capacitance, equal and smaller** (Magic extraction, `signoff extract`, wiring to all
  nets, fF). Five full-width tracks (33 um) in order n1..n5: 9.15 / 11.00 / 11.00 / 11.00 / 9.19,
  unequal because the outer tracks have one neighbour, and 4.6 to 7.2 fF of it between ring
  nodes. A rail track between every pair: equal within 0.8 % but 15.7 to 15.9 fF. Kept: stages
  folded in the order 1 5 2 4 3, so that no node runs back across the row, every track drawn to the
  longest one's length (16.4 um), one guard track on VSS outside each channel, and the rows n1 n3 n5
  n2 n4, so that tracks side by side carry nodes two stages apart (nearly in phase) and never a
  stage's input beside its output: 7.75 / 7.61 / 7.09 / 7.94 / 7.25; between opposite-switching
  neighbours 0.67 to 1.30 fF (the columns' verticals). A 0.7 um track pitch (from 1.0) did not help:
  7.0 to 8.7 fF, 18.46 MHz. s1..s5 8.9 to 9.3 fF, p1..p5 8.2 to 8.9 fF (the 1-D arrays are 40 um
  wide).
- **The drawn core is 3.6 % slower than the schematic with its estimates** (the ring bench's run
  function alone, typ, ideal 5 uA bias, V_R 0.95 V, on the extraction of commit 733a0ab, netlist
  given through SIGNOFF_NETLIST; not yet a row):
  19.182 MHz schematic with CW*, 18.482 MHz extracted at 27 C (19.279 / 18.600 at 85 C, 19.068 /
  18.360 at -20 C), so the slope over -20..85 C goes from +104 to +124 ppm/K. Cause: each ring node
  carries 7.1 to 7.9 fF of wire against the 2.5 fF estimated (three 9 to 11 um verticals and a
  16 um track, against the 25 um of the estimate). Removing only the ring nodes' extracted
  capacitors gives 20.93 MHz; removing only the s and p nodes' gives 18.29 MHz (those slow nothing).
  Not fixed here: the extraction part of the layout issue sets C_L (XCN/XCP) or the trim centre for
  the drawn core; about 1.6 % of f per fF on every ring node.

- **The layout fault cannot be built by `make layout`.** Magic's own DRC (LU.b among its rules) stops
  `make layout` on any move of the substrate ties (29 errors), so signoff's KLayout DRC would never
  see the faulty GDS. Fix: `make gds` is the Magic run alone and `make layout` adds Magic's DRC as
  a gate; the fault ring_core_ties builds with `make gds`, and signoff's drc fails on it with 10
  LU.b violations (by hand on a copy; faults check of the ring_core configuration, commit d39389b).
- **The drawn core against its schematic (rows f_ring_*).** Ring bench, ideal 5 uA bias, V_R 0.95 V,
  27 C: 18.482 / 15.951 / 20.620 MHz drawn against 19.18 / 16.74 / 21.16 MHz schematic at typ /
  slow / fast (signoff run of signoff/ring_core.toml, commit d39389b). A match with C_L 1.80u and
  the extracted wire loads in the schematic (branch ring-core-c180: 19.232 / 16.581 / 21.478 MHz
  drawn) leaves the schematic 1.3 to 2.3 % slower, because signoff's extraction sets pre_layout=0
  while the schematic keeps the kit's pre-layout estimates, and wire capacitance does not follow the
  process corner as gate capacitance does; not merged until the trim is re-centred on the drawn core.
- **The whole circuit on the drawn core.** ring_core has its layout key in signoff/refosc.toml, so
  every whole-circuit bench simulates the extraction (capacitance only); the schematic lost its
  wire-load estimates CW* and keeps C_L 1.80u (branch ring-core-c180's first commit). The drawn
  core: 19.232 / 16.581 / 21.478 MHz on the ring bench (rows f_ring_* met, signoff run of
  signoff/ring_core.toml on the working tree after that change). Trimmed whole circuit on it
  (`signoff sim signoff/refosc.toml trim --corner X --samples 0`, same tree): typ SL 3 TR 15,
  19.976 MHz, drift 0.104 %; slow SL 5 TR 28, 20.015 MHz; fast SL 2 TR 2, 19.958 MHz. The drawn
  core's spread over process is wider than the schematic's (-13.8 / +11.7 % against -12.7 / +10.3 %
  at slow / fast), so slow and fast sit one and zero codes inside tr_spare (2..29): the spread
  (26 codes) leaves one code of the 27 in 2..29, and typ's TR 15 splits it; moving C_L moves all
  corners together and cannot widen it. The trim needs no other re-centring; the codes' margin at
  slow and fast is the trim-3sigma row on `signoff/pending`. The ring alone at fast: curvature
  -1.266 ppm/K^2 on the drawn core (ring_curvature stays on `signoff/pending`); +0.918 at slow.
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

- **Trimmed curvature -1.97 (typ) to -3.70 (slow) ppm/K^2, split by source** (whole circuit at
  each corner's trimmed codes over the eight temperatures, then ring_core and lvl_shift on ideal
  sources that follow the recorded V_R, V_REF, V_BPU, V_BP, I_N and I_F one at a time; before the
  iref change): typ / slow / fast: ring alone -0.43 / +0.26 / -1.10, I_N(T) -0.27 / -0.63 / -0.21,
  I_F(T) through V_SG,F -0.28 / -0.62 / -0.22, tilt +0.13 / -0.53 / +0.14, opamp offset and
  regulator error -0.10 / -0.18 / +0.16, V_R(T) -1.17 / -1.92 / -0.58 ppm/K^2 (parts sum to -2.12 /
  -3.62 / -1.82 against -1.97 / -3.70 / -1.48; the sensitivities move with temperature, so products of
  sensitivity and signal curvature miss up to half). V_R bowed -2.18 / -2.50 / -1.94 uV/K^2: V_REF
  -0.9 (ptat_gen's Q3 runs near zero current, 0.43 to 0.60 uA at -20 C, so V_BE3 bows -2.47 uV/K^2
  where a PTAT-biased one bows -0.42) and the follower's V_SG,F -1.3.
  Attempt 1: V_REF without bow (Q3 near a PTAT current, divider 1.5x longer): V_REF -0.90 -> -0.12
  uV/K^2, b -1.56 / -3.27 / -1.17; V_REF is only 40 % of V_R's bow. Attempt 2: V_REF from a star of
  its own (PT, a PTAT-biased diode Q4 and VSS) while the tap string keeps Q3's bow, so the tilt
  carries -0.6 to -0.8 uV/K^2 into V_SG,P: b -0.24 / -1.66 / +0.10; the tilt's gain is the same at
  every corner (about 2.6 ppm/K^2 per uV/K^2) but slow needs 1.9x typ's correction. Attempt 3
  (kept): attempt 2 with V_REF and the string's centre at +0.20 mV/K, a lever that scales with
  d ln f/dV_R, which is largest at slow: b -0.28 / -1.47 / -0.18, sf -0.56, fs -0.20 (quick trims
  with the old iref, 35 uV/K step). Slow stays unmet in these three attempts; its largest remaining
  source was then iref's (I_N and I_F, -1.24), whose V_BE loop ran near zero current. Supply
  current +5.1 uA (ptat_gen 18.0 -> 23.1 uA at typ). The curvature after the iref change is in the
  iref entries and on signoff/pending.
- **The slope range missed slow and fast at their own trimmed TR (D14).** At TR 31 slow needed
  about SL 7.5 and at TR 0 fast about SL -0.5 (SL tables). Cause: TR moved the TC by about -6 ppm/K
  a code with the V_BE iref, and the span was 7 x 30.75 uV/K. Fix: a 35 uV/K step with code 3.5 at
  +37 uV/K of tilt: needs fast TR 0 0.90, typ TR 16 2.44, slow TR 31 6.00, about half a code spare
  at each end; f(27 C) across the eight codes within +-0.071 % (slow TR 0) and 0.012 % at typ (the
  pivot, D2); steps at each corner's own TR 59 to 79 ppm/K, so the nearest code leaves at most
  0.23 % of drift (SL tables at TR 0 and 31, slow and fast, before and after, in the helper's report
  of this change; the tables are printed by `make corners`).

- **V_R 4.9 mV over 0.95 V again** (0.9549 V at typ, 27 C, SL 3, TR 16, line bench) after the iref
  changes moved I_F. Fix: V_PT's level (RPT 91.8 -> 90.56 um) and with it V_CT's divider (RB 258.45
  -> 254.96, RA 232.18 -> 235.67 um, RA + RB kept) and the V_REF star's arm to VSS (RRG 854 -> 830.5
  um), so that V_CT and V_REF still equal V_PT at 27 C: V_REF 0.35768 V, +0.194 mV/K, bow -0.08
  uV/K^2, pivot error 52 / 29 / -2 uV at SL 0 / 3 / 7 (ptat_gen_dc, typ; f(27 C) moves under 0.012 %
  across the codes); V_R 0.95003 V at typ, 27 C, 0.94323 at -20 C, 0.95151 at 85 C (line bench, mid
  codes, which is the trimmed code at typ). The quick trims keep their codes and curvature (typ SL 3,
  TR 16, b +0.431; slow SL 6, TR 28, -0.036; fast SL 2, TR 6, +0.689).
- **The trimmed curvature bowed upward at every corner after the V_GS iref.** b +0.76 typ, +0.04
  slow, +1.17 fast, about +0.6 sf and +1.0 fs (quick trims, B_HAT +0.79); fast over the row. Cause:
  the tilt still carried the -0.45 uV/K^2 (SL 3) bow sized against the old iref's negative
  curvature; Q3 ran at 0.53 uA at -20 C because its divider took 3.4 of MCT's 5.1 uA. Fix: the
  divider 1.25x longer (RA + RB 392.5 -> 490.6 um: RA 232.18, RB 258.45) with RL 80 -> 71.99 um, the
  step, code 3.5, the pivot and V_REF held: Q3 at 1.17 / 2.35 / 3.83 uA over -20 / 27 / 85 C, tilt bow
  -0.10 / -0.14 / -0.21 uV/K^2 at SL 0 / 3 / 7, V_REF's bow -0.16 -> -0.08 uV/K^2 (ptat_gen_dc, typ).
  Quick trims with B_HAT +0.20: b +0.20 / -0.55 / +0.57 / +0.04 / +0.40 and drift 0.07 / 0.45 / 0.16 /
  0.06 / 0.17 % at typ / slow / fast / sf / fs; supply current unchanged. Attempts: 1.15x gave +0.33 /
  -0.26 / +0.71 (fast's margin 0.29 ppm/K^2); 1.40x gave +0.09 / -0.67 / +0.45 with slow's drift at
  0.50 %. The net gain is about 1.8 ppm/K^2 of b per uV/K^2 of tilt bow at typ (1.5 slow, 2.3 fast).
  B_HAT re-measured: +0.20 (fit_b +0.1976, SL 3, TR 16, `--quick --corner typ --b-hat 0`); the chord
  now aims at +0.055 %. At their own trimmed TR the corners need SL 1.9 (fast) to 5.6 (slow); at the
  TR ends no corner trims to, fast TR 31 would need SL -0.3 and slow TR 0 SL 6.5 (SL tables at TR 0
  and 31, slow and fast, `--quick --tables 0,31`). SL_STEP_MIN 0.0028 -> 0.0027: the smallest step
  measured 48.2 ppm/K at slow TR 31 (SL 6 -> 7).

- **I_PTAT follows the supply by 0.97 %** from 1.14 to 1.26 V at 27 C (headroom bench, every
  corner, 0.96 to 0.99 %), against D6's aim of 0.2 % (the stretch row sup_ptat). The mirror M1/M2
  has no cascode (D6's one V_BE plus one V_DS,sat), so M1's V_DS and Q8's collector follow VDD while
  M2's and Q1's do not. Split (ptat_gen alone, typ, 27 C, M1's V_DS or Q8's V_CE held against VDD
  by an ideal source): the loop's current (Q8's emitters) moves 0.33 % as built, 0.02 % with M1's
  V_DS held, 0.30 % with Q8's V_CE held; M1's own current moves a further 0.64 % with its V_DS. M1's
  V_DS is the cause, Q8's Early effect about 0.03 %. Not mended: four attempts, below.
  Attempts, each judged by the headroom bench at typ (sup_ptat, hr_ptat_gen), V_REF from ptat_gen
  alone (typ, 27 C, 1.2 V; 357.68 mV before):
  1. A cascode MC1 (10u/0.5u) under M1 with its gate on the mirror's own diode SP: sup_ptat 0.247 %,
     but M1 in triode (hr_ptat_gen -55.3 mV; 4u/1u and 20u/0.3u alike, -45 to -119 mV at
     ptat_gen alone), V_REF -7.3 mV. Not kept: V_SG of the cascode is near V_SG of M2, so SP leaves
     M1 no V_DS; the cell has no other bias that follows VDD.
  2. Self-cascodes: every mirror unit a 2u/2u top over a 4 x 2u/1u bottom (M1, M2, MPT, MCT, MR4
     alike, so V_REF stays: 357.4 mV): sup_ptat 0.899 %, hr_ptat_gen 182.0 mV. Not kept: in weak
     inversion the bottom holds only a few V_T of V_DS, and the top's own output conductance still
     follows VDD (a 4 x 2u/0.5u bottom under 2u/1.5u gave 1.10 %).
  3. Longer mirror at the same W/L (M1, M2, MPT, MCT, MR4): 10u/10u sup_ptat 0.374 %, hr_ptat_gen
     187.8 mV, V_REF 356.8 mV (6u/6u 0.503 %, ptat_gen alone). Not kept: 5x the length gives 2.6x
     less, and 0.2 % would need about 30 um of L on nine units.
  4. MC1 (8u/1u) under M1 with its gate on SPC, the Q8 collectors, which sit I_PTAT x RC
     (RC 0.5u/190u, ~0.24 V) below SP; M2 stays a diode, so only M1's V_DS is held (M1's and M2's
     V_DS differ, but neither follows VDD). With 2u/2u units M1 and MC1 cannot both keep 50 mV over
     V_BE1 at 1.14 V (V_DS,sat 0.19 V at -20 C, 0.27 V at 85 C: MC1 -3 mV at 85 C), so the units are
     8u/2u (W/L 4, V_DS,sat 0.13 / 0.18 V) and the start-up's sense MSP follows to 2u/2u (1/4 unit,
     as before; at 0.5u/2u it would have sensed a quarter of its ~0.6 uA, under its 0.2 uA load).
     RC sets the split between M1 and MC1 (ptat_gen alone, typ, -20 / 85 C: RC 175u M1 61 / 92,
     MC1 94 / 94 mV; 200u 84 / 125 and 70 / 60 mV). Both margins subtract V_SG of M2 and MC1, so
     they hardly move with the process. Headroom bench: sup_ptat 0.058 / 0.059 / 0.060 % and
     hr_ptat_gen 73.8 / 71.7 / 72.8 mV (MC1 and M1) at typ / slow / fast, against 0.97 % and 191 to
     195 mV before; the other blocks within 1 mV of before (hr_fvf typ 21.2 against 21.8 mV).
     V_REF 357.91 mV at slow, 27 C, as before, and 0.3 to 0.4 mV steeper over -20..85 C (ptat_gen
     alone at 1.14 V). Q8's collectors sit 0.32 V below their base at slow, -20 C (base current
     unchanged, 0.47 nA a unit). Quick trim at typ on the extracted core (`REFOSC_CORE=extracted
     python3 -m refosc.trim --quick --corner typ`): SL 3, TR 15 as before, f 19.9761 against
     19.9756 MHz, untrimmed f at mid codes 20.1590 against 20.1597 MHz, drift 0.091 against 0.104 %,
     b +0.161 against +0.142 ppm/K^2, idd 91.11 against 91.25 uA. Not run on this change: startup,
     rest, detector, ramp, pd, line, stab, extremes and the full trim at the other corners; SP now
     carries four times the gate area (nine units 8u/2u), which the start-up kick must pull down.
     Not merged: the detector bench at slow then rose at 1.1104 V against the row detector_rise's
     1.11 V (1.1089 V before; rest_failures 0), and the start-up and supply benches were not run on
     it before this session's last CI. With it, the headroom bench's code path needed eighth steps: a half-level
     point at slow found no operating point in quarter steps.

## opamp

- **Offset.** σ(V_os) was 1.26 mV with loads 2/8 µm and a pair of 8/4 µm: the load mismatch
  was not divided down enough (g_m,n/g_m,p high). Fix: loads 2/12 µm, pair 16/4 µm: 0.76 mV
  (40 fixed seeds of the kit's mismatch models at typ, run by a script outside the benches).
- **Phase margin.** Loads of 2/16 µm put the mirror pole near 1.3 MHz, under the 2 MHz UGF: the
  margin fell from 74° to 58°. Fix: 12 µm loads and a fourth Miller unit: 70.6° (opamp_stab, typ).
- **Miller capacitor in depletion.** With 0.1–0.2 V across it no MOS gate inverts, so it gives
  about 2.5 fF/µm² and needs 400 µm² for ~1 pF. Accepted for the first cut.
- **Phase margin under 60° on the real V_BP load.** The stab bench (the buffer in the whole circuit,
  the ring held with its starving gates at their largest capacitance, its decoupling XCBP and wires
  on V_BP) gave 58.5° at typ, 59.6° at slow and 57.1° at fast, worst at TR 31 (the largest I_OA: UGF
  2.6 to 2.9 MHz), where opamp_stab had given 70.6° on 1 pF to V_R + 0.2 pF. Cause: the real load is
  heavier, so the output pole sits closer to the UGF. Fix: RZ 40u -> 70u (20 -> 35.7 kΩ): the Miller
  zero moves into the LHP, near 6 MHz by estimate, and its lead offsets that pole: 66.8° (fast) to
  69.0° (slow), gain margin at least 17.3 dB (stab bench, `signoff sim` at every corner, -20/27/85
  C, TR 0/31, same commit). RZ 60u gave 63.9° and 80u 69.4° with 16.4 dB of gain margin (fast). The
  DC figures do not move (opamp_dc at typ and slow: offset 0.16 µV, line, margins alike to five
  digits); the settling from EN is shorter, 0.590 -> 0.528 µs (opamp_tran, typ). The whole circuit
  keeps its figures: trim at typ f 19.921 MHz, drift 0.179 % (0.178 % in the CI run of f2bb7e2), SL
  3, TR 16, 88.22 µA (`signoff sim ... trim --corner typ --samples 0`, commit "opamp: RZ 40u ->
  70u").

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
- **The loop-gain probe sat inside the cell.** VPRB, a 0 V source from X to the pass gate XG for
  the loop-gain deck, was an ideal source inside a block, which the specification allows nowhere
  and LVS would refuse. Fix: VPRB removed, the pass gate back on X; the stab bench inserts its own
  probe into a renamed copy of the cell (entry below). No other netlist changed (`make netlist`).
- **Loop gain in the whole circuit.** The stab bench splits the pass-gate net in its copy of the
  cell and measures the return ratio by double injection, biased by the real iref and ptat_gen, on
  the ring's V_R load: no load 56.4° (fast) to 60.8° (slow), UGF 4.7 to 6.2 MHz, worst at TR 0 (the
  smallest I_F); at 33 µA 99.7 to 100.6°. The mean current the IP draws from V_R is 7.95 (slow) to
  10.69 µA (fast), largest at SL 7, TR 31, 85 C (`python3 benches/stab.py --ring-current`); the
  load row takes three times it, the architecture's range. The margin rises with the load (fast,
  TR 0, -20 C: 56, 65, 76, 91, 101° at 0, 2, 5, 10, 20 µA), so the no-load end binds. A plain
  voltage injection at X would read 92° where the double injection gives 58° (typ, 27 C, TR 0):
  the pass gate's Miller-multiplied capacitance is no high impedance.

- **Bias devices out of saturation at 1.14 V (headroom bench, start-up issue part 1).** With
  iref's real I_F (4.3 to 7.0 µA over TR 0..31) at 1.14 V, -20 and 85 C: MNBC 71 mV in triode at
  slow, 85 C, TR 31 (VCN 0.77 V: the weak VCN diode rises with T; PB 0.48 V), MPT 21 mV in triode at
  fast, 85 C, TR 31 (its V_SD is V_SG,pass, 0.25 V, against the V_DS,sat of a 2u/2u at 3.4 µA,
  0.28 V), MNS 41 mV at fast, -20 C, TR 0, MNB 51 mV. Cause: bias devices of W/L 0.5 to 1 in strong
  inversion, V_DS,sat up to 0.28 V hot; fvf_dc runs an ideal 5 µA at the corner's temperature only.
  Fix: MPD and MPT 10u/2u (PB higher, MPT's V_DS,sat lower), MPV 15u/3u (MPD's ratio), MNBC 5u/8u,
  MNC 2.5u/4u (D higher for MNS): every bias device keeps at least 68 mV at all five corners
  (headroom bench). The higher PB turned the start switch MNSK (0.3u/0.5u) on into VCN: line 0.33 ->
  1.32 mV at fast (fvf_dc). MNSK 0.15u/10u: 0.40 mV; weaker ones start the bias later (V_R at half
  its value 463 ns after a bias step with 0.3u/0.5u, 527 ns with 0.15u/10u, 601 ns with 0.15u/20u;
  slow, a step version of fvf_tran); with 0.15u/20u the whole circuit's clock-ready at slow came
  0.34 µs later (with iref's slower start, iref entry). Side effects (fvf_dc): V_R +1.3 mV at typ
  (0.9435 -> 0.9448 V; D higher, so MF's V_SD lower), line 0.176 -> 0.212 mV at typ, off current at
  fast 0.082 -> 0.100 µA; phase margin at no load 58.2 -> 57.1° typ, 60.8 -> 59.8° slow, 56.4 ->
  55.4° fast (stab bench; at least 45). Measured and not taken: MPV 30u/6u (VCN fell with its
  current at the longer L: fvf_dc's worst margin -4 mV typ, -9 mV slow), a wider VCN diode MNV 1u/6u
  (MNS 19 mV in triode), NMOS units 8u/4u (V_R up to +5 mV).
- **The pass device cannot hold 50 mV at 1.14 V (open).** MP -25 mV at slow, 85 C, TR 31 (28 mV at
  -20 C), 22 mV typ, 40 mV sf, 6 mV fs, all at 85 C and TR 31; 69 mV at fast (headroom bench). Its
  V_SD is VDD - V_R, and V_R = V_REF + V_SG,F rises with the PMOS corner and with I_F: 1.014 to
  1.032 V at slow, TR 31 (0.967 at TR 0; the follower is in strong inversion as the replica of the
  starving PMOS). A weak-inversion V_DS,sat does not fall under about 4 kT/q in the kit's PSP: 94 mV
  at -20 C, 129 mV at 85 C for 160u/0.5u, 125 mV for 640u/0.5u at the same 15 µA. Fifty mV at slow,
  85 C needs V_R at most 0.96 V there, against 0.95 V at typ: a change of principle (a lower rail,
  or a follower and starving PMOS in weaker inversion), not sizes. On signoff/pending (hr_fvf).
  Attempt 2: MP's L shortened: 160u/0.5u -> 160u/0.3u (32 fingers), MP -24.1 -> -24.0 mV at slow, 85
  C, TR 31, V_R unchanged (headroom bench); at 160u/0.25u the bench found no operating point at
  slow. A PMOS alone at slow, 85 C, 17.5 uA gives V_DS,sat 130.6 mV at 160u/0.5u, 135.1 at
  80u/0.25u, 142.9 at 41.6u/0.13u (the same W/L: the short channel raises it), 127.0 at 320u/0.5u,
  128.8 at 320u/1u, 125.1 at 640u/0.5u (a scratch DC sweep): neither length nor width buys more than
  ~5 mV. Reverted. Attempt 3: the follower MF four times as wide, 2u/1u -> 8u/1u (weaker inversion),
  V_REF left as it is: V_R 0.9448 -> 0.8192 V at typ, 27 C (fvf_dc, 5 uA), so V_REF would have to
  rise 126 mV to keep 0.95 V; at slow, 85 C V_R 0.8352 / 0.8531 / 0.8718 V at TR 0 / 16 / 31 (a TR
  spread of 37 mV against 63) and at -20 C 0.8601 / 0.8731 / 0.8868 (headroom bench; at typ its band
  check stopped the run at 85 C, TR 0, V_R 0.788 V). Recentred by the 126 mV, slow, 85 C, TR 31
  would sit at about 0.998 V: MP about +12 mV, still under 50, because most of V_R's rise at slow is
  the PMOS threshold, which a weaker follower keeps. And V_SG,F's slope moved by about -0.3 mV/K
  (V_R at slow, TR 31 rose +0.17 mV/K, now falls 0.14), which the starving PMOS, a replica of the
  old follower, would turn into some -2000 ppm/K of f at 0.6 to 0.75 %/mV, far beyond the slope
  code's +-221 ppm/K; keeping the replica means the ring's starving PMOS in the same inversion and
  V_BPU moved with V_REF, a change of principle. Reverted. A fixed, untrimmed I_F would not reach it
  either: the same run's TR 0 point (I_F 4.3 uA) leaves MP 41.3 mV at slow, 85 C, and the PMOS half
  would lose its trim (R1 then trims only I_N). Still open after iref's MQ3 change (MP -24.1 mV at
  slow, 85 C, TR 31; 21.8 typ, 40.4 sf, 4.8 fs, 67.7 fast; headroom bench, commit 7372869).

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
- **CTAT loop margin in the whole circuit.** The stab bench (probe at the gates of M5 and M5T in
  its copy of the cell, double injection) gives 53.2° (fast) to 57.7° (slow), worst at 85 C and
  TR 31 at every corner, UGF 0.99 to 1.16 MHz, gain margin at least 18.5 dB. At the corners' own
  temperatures it reads 59.2° (typ, 27 C), 68.3° (slow, -20 C) and 53.2° (fast, 85 C), about 2°
  under iref_stab's 61.2 / 70.0 / 55.5°, whose voltage injection at the M5 gates read 2.4° high
  (typ, 85 C, TR 31: 57.5 against 55.1°). Met (at least 45°); no change.

- **The M2/MC2 branch and the cascode bias did not fit 1.14 V hot (headroom bench, start-up issue
  part 1).** MC2 53 mV in triode at slow, 85 C, TR 31 (31 to 48 mV in triode at the other corners),
  MCBT 29 to 31 mV at fs and slow there, M2 38 mV at fs, -20 C, TR 0. Cause: the branch stacks
  V_SG(P2) + V_DS,sat(MC2) + V_DS,sat(M2) + V(R1); at slow, 85 C, TR 31 SI was 0.472 V against
  0.468 V needed, so no VB could hold both M2 cold and MC2 hot (the window for M2D was 4 mV wide at
  slow, 1 mV at fs). Fix: P1 and P2 two units each (m=2): P2's V_SG falls and SI rises 60 to 95 mV;
  every copy on SI doubled with them so that its current stays (P3, PB, MSK here; MSI, MV0, MY1, MY2
  in the startup cell); MB 0.35u and MC2 32u/1u (two fingers): lower overdrives, a flatter M2D; PCB
  19u (VCP higher for MCBT) with the output cascodes 32u/1u and 16u/1u in two fingers (PIN, PIF,
  PIOA keep their margin under it). Worst margins after, every corner: M2 63, MC2 71, MCBT 62, P4 69,
  PIN 75 mV (headroom bench). The wider MC2's gate on VB slowed the core's start (iref up at 0.41 /
  0.43 µs typ / slow, startup_tb, against 0.31 / 0.32; the whole circuit's clock-ready at slow 2.42
  -> 2.77 µs with fvf_reg's weak start switch); PB twice (m=4) into two MB diodes brings it back
  (0.34 / 0.34 µs; clock-ready 2.44 µs at slow, startup bench). Side effects: I_N +1.1 % and its TC
  -16 ppm/K at TR 16, typ, which M6 2.80u -> 2.83u brings back (-234.4 ppm/K, iref_dc); I_N's line
  0.160 -> 0.125 % (typ) and 0.160 -> 0.129 % (slow, iref_dc); CTAT loop phase margin 55.1 -> 56.1°
  typ, 53.2 -> 54.2° fast (stab bench); MC2's off leak (SI at VDD through MC2 and M2) 64 -> 246 nA
  at fast, 85 C, 1.26 V, so the power-down current at fast 0.376 -> 0.585 µA (pd bench; row 1 µA,
  over the architecture's 0.2 µA line for the references). Measured and not taken: a 32u single
  finger (PCIN): its V_SG rose in the kit's model, PIN -2 mV; MCBT 8u/0.5u: MCBT -12 mV; MC2 24u/2u
  or 16u/2u (less leak, 184 / 131 nA, but 59 / 54 mV of M2 margin); MC2 at L 0.5u (a poorer trade).
- **M6 could not hold 50 mV hot.** M6 0.2 mV at fast, 85 C, TR 0; 10 fs, 25 typ, 41 sf, 51 slow
  (headroom bench, commit acc6850). Its drain is YB = V_GS(MQ3), the weak-inversion CTAT voltage,
  0.146 V at fast, 85 C, against a V_DS,sat of 0.14 to 0.15 V: M6's gate is Y, so its V_DS,sat is
  set by M1's density, not by its own width. Attempt 1 (earlier): M1 and M2 twice as wide gave M6 -6
  mV. Attempt 2: MQ3 8u/4u -> 4u/4u alone: YB 0.198 V, M6 48.1 mV at fast, but I_N -234 -> +322
  ppm/K (TR 16, typ, iref_dc): the higher V_GS is less CTAT. Attempt 3 (kept): MQ3 4u/4u with the
  PTAT share cut and R2 retuned to hold I_N's level and chord: M6 2.83u -> 1.455u, every R2
  resistance x1.025 (lengths corrected for the rppd head resistance, so the network's shape stays):
  I_N 5.495 uA, -234.9 ppm/K at TR 16 (5.497 uA, -234.4 before; iref_dc, typ), span 1.4997 (1.4998),
  line 0.125 -> 0.106 % (typ), 0.129 -> 0.117 % (slow), 0.102 -> 0.079 % (fast); on the way 1.5u
  gave -229, 0.8u -560 ppm/K at R2 x1. iref's worst margin (headroom bench, commit 7372869, every
  device): typ 70.8 mV (M2), slow 63.5 (M2), fast 57.4 (M6, YB 0.202 V), sf 74.8 (P4), fs 60.8
  (MCBT); M6 itself 82 / 109 / 57 / 99 / 66 mV, MQ3 102 / 148 / 59 / 129 / 76 mV (its higher
  density). ptat_gen, opamp and the other fvf_reg devices keep their margins. Costs: V_GS's corner
  swing is a smaller part of a larger V_GS, so I_N tracks the corner less: I_N at TR 16, 27 C 5.482
  -> 5.438 uA at slow and 5.555 -> 5.601 at fast (iref_dc), TC at slow -317 -> -328, at fast -100 ->
  -84 ppm/K. CTAT loop phase margin 63.6 typ, 65.7 slow, 62.1 deg fast (stab bench; 56.1 typ and
  54.2 deg fast before; the cause is not split). Whole circuit, trimmed (`signoff sim ... trim
  --samples 0`): typ SL 4, TR 15, 19.948 MHz, drift 0.153 %, b +0.091 ppm/K^2, vdd_push 0.225 %
  (0.214 / 0.255 % at -20 / 85 C), 90.11 uA; slow SL 6, TR 27, 19.944 MHz, drift 0.086 %, b -0.127,
  vdd_push 0.274 % (0.274 / 0.306), 93.68 uA; fast SL 2, TR 3, 19.951 MHz, drift 0.243 %, b +0.358,
  vdd_push 0.188 % (0.139 / 0.188), 88.47 uA (CI of f2bb7e2: SL 3 / 6 / 2, TR 16 / 28 / 6). The
  codes moved one to three steps down: fast keeps one code over the two spare ones. Power-down
  current at fast 0.585 uA (pd bench; 0.585 before). Measured and not taken: MQK (the YB sense) as a
  4u/4u copy of the new MQ3: the headroom bench found no operating point at slow (ngspice fell back
  to a transient op), so MQK stays 8u/4u and senses twice I(MQ3) (J released earlier on YB's rise,
  the sense draws ~0.9 uA more): iref_start settles in 1.46 to 1.77 us at typ (1.44 to 1.70 before)
  and 1.46 to 1.73 us at slow over TR 0/16/31.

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
  fast (startup_dc). Open: the slow point has 19 mV of margin below 1.14 V. Superseded by the
  divider detector below (design review D15).
- **SI copies doubled with iref's SI diode.** iref's P2 is two units (iref entry), so the sense MSI and
  the old detector's SI copies MV0, MY1 and MY2 (since replaced by the divider detector below, whose SI
  copies MCT and MGQ are doubled likewise) are two devices each (m=2) and carry the currents they did. Against one-unit copies of the
  same size the thresholds move a little because the copies sit at half the current density
  (startup_dc with its SI stand-in doubled): iref's sense threshold 0.615 -> 0.611 µA (typ), VDD
  detector up at 0.983 V typ (was 0.987), 1.104 V slow (1.121), 0.859 V fast (0.841).

The VDD detector against V_REF (the start-up issue, part 1; design review D15). A divider of VDD
(rppd, 4.8 MOhm, opened by MDE when EN is low) against ptat_gen's V_REF in a PMOS pair biased by an
SI copy, a second stage, a V_BE guard, hysteresis by a shorted divider segment. Figures from the
detector bench (references and start-up cell alone, slow sweep, -20/27/85 C) unless named.

- **A 0.2 % regulation window is iref's line, not a knee.** The supply from which V_R and I_N stay
  within 0.2 % of their 1.2 V values is 1.065 to 1.078 V at -20 C and 1.093 to 1.108 V at 85 C over
  the corners: I_N moves 1.6 to 2 %/V there (iref's ordinary line), while the rail leaves regulation
  only near 1.0 V (slow: V_R -0.4 % at 1.000 V, -2.7 % at 0.975 V) and I_N bends below about 1.0 V.
  With the rise held at 1.11 V the window at slow, 85 C is 1.1082 to 1.11 V. Met, with 1.2 mV and
  0.6 mV of margin there (rise 1.1094 V); every other corner and temperature keeps 2.7 mV or more
  on the low side. Any mismatch of the pair or the divider takes this margin; a criterion at the knee
  (0.5 %: 0.95 to 1.05 V) or at the values at 1.14 V would leave tens of mV.
- **A plain ratio of V_REF follows V_REF's +0.19 mV/K.** The trip rose 0.57 mV/K (60 mV over -20..85
  C) against about 0.3 mV/K for the window above: held under 1.11 V at 85 C it fell 10 to 30 mV under
  the window at -20 C. Fix: a PTAT offset n V_T ln M from an M:1 NMOS mirror under the pair; the
  trip V_REF - n V_T ln M over the ratio then rises 0.26 to 0.28 mV/K. M tried: 3.5 (0.17 mV/K, too
  flat), 2.5 (0.30), 2.67 (0.27 with the body on CS), 3 (kept, with the body on VDD).
- **The comparator said ok at low supplies.** Below V_BE + V_DS,sat (0.54 V at fast 85 C to 0.74 V
  at -20 C) ptat_gen's V_REF collapses (0.13 V at 0.6 V, typ) and the divider stands above it, while
  the cores' senses read up (their mirror gates are pulled low in that state): UP rose at 0.55 V
  (typ, 27 C) on a 1 ms ramp. A guard with an npn on a divider tap clamped the tap at V_BE. Fix: a
  separate guard, VDD > V_BE(20 nA) + V_SG (QG, QG2, MGD), which releases at 0.62 V (fast, 85 C) to
  1.00 V (slow, -20 C) on the 1 ms ramp, 69 mV or more above the collapse and 80 mV or more under the
  trip; MGD 2u/0.5u left 28 mV at fast, 85 C, so 1u/0.5u. The guard first only blocked the second
  stage's pull-down (MC7): at fast and fs, 85 C, CX floated low from power-up and UP was high from
  0.35 to 0.55 V on the 1 ms ramp; MGX now holds CX high while GL is low.
- **The first stage's output could not reach an inverter.** CO stays under the pair's source (about
  0.6 V), so the inverter's threshold (VDD/2) set the trip. Fix: a second stage, and since the first
  stage's gain near the trip is only 40 to 50 (its mirror near triode), its threshold moved the trip
  5 mV per factor of 13 in size: the second stage is one unit of the mirror diode at 1/6 of I1 (MNL,
  MPL, MC6), so CX falls where CO = CA, the pair's balance.
- **A large second-stage gate slowed the comparator.** With 24 um^2 on CO the 1 ms ramp read 45 mV of
  hysteresis (28 mV static). Fix: 0.15u/8u units. The comparator (60 nA tail) still lags a 1 ms ramp
  by about 3 mV, so the bench reads the trip points on a 0.25 mV/us sweep (0.5 mV lag).
- **The detector's edge disturbed iref.** With the second stage's load biased from SI, its triode
  channel coupled CX's 1 V swing into iref's mirror gate: I_N dipped 0.03 % at each trip, enough to
  move the 0.2 % regulation supply onto the trip itself. Fix: the load mirrors one unit of the first
  stage's diode (MNL into MPL): I_N smooth through the trip within 0.001 %.
- **Leakage at ff, 85 C shifted the trip up to 8 mV.** The CO reset (an NMOS to VSS) leaked 1.5 nA
  against 28 nA in the pair's branch, and the mirror's 0.5u/2u units ran at V_GS = 0.07 V. Fix: the
  reset's source on CA (at the trip CO = CA: no leakage), mirror units 0.15u/8u (V_GS 0.10 V).
- **The pair's well on CS delayed UP by 2.4 us.** The divider's EN edge (DIV from VDD down) coupled
  through the pair's gates and the well on CS, pulling CS, CA and CO under ground; the 60 nA tail took
  2 us to recover (startup_tb, typ: UP 2.42 us after both cores). Fix: the pair's body on VDD. Then
  the comparator still waited for the tail to charge CS (UP 0.65 us after the cores, t_ready at slow
  2.78 us, startup bench): CS and, through MC2, CO now sit at VDD while EN is low (MCS), with MC8
  breaking the path from MCE through the second stage: UP 0.30 to 0.32 us after the cores as
  before the redesign (startup_tb typ, slow, fast). That precharge drew 0.34 uA through MC1 in the
  2 us that the open divider takes to reach VDD after EN falls (pd bench at fast: 1.007 uA); MDU now
  takes DIV to VDD at once: ipd 0.403 uA at fast (0.376 before the redesign).
- **Bench traps.** Gear stopped with "timestep too small" (naming the guard's npn) at a detector edge
  at typ, -20 C; trap gives the same trip points within 0.5 mV and is the bench's first method. The
  current of iref's IN read through a 0 V source rang +-1.8 % under trap (the mirror's decoupling gate
  charges through it): I_N is read as the stand-in diode's channel current. The operating point with
  all three cores held (rest bench) fell back to a transient one at slow, -20 C without rshunt.
- **EN rising below the trip gives a false UP (open).** With EN low the divider is open at the
  bottom, so at EN high DIV starts at VDD (the ok side) and takes about 2 us to settle (distributed
  RC of 4.8 MOhm of rppd, 0.9 pF): with VDD held at 1.0 V at typ, UP is high from 0.89 to 3.41 us
  after EN rises (a startup_tb copy at 1.0 V), long enough for RDY. A supply ramp with EN tied high
  is not affected (the divider is then always closed). The detector bench's EN runs (VDD held at 1.00
  and 1.05 V, -20/27/85 C, EN rising, 5 us) count it as en_false_up: 6 of 6 at each of the five
  corners, UP rising 0.24 to 1.12 us after EN (detector bench on the circuit of commit bc02ed2).
  Tried: the divider opened at the top (DIV
  starts at 0, the safe side): UP 1.9 / 2.7 us late at typ / slow; with a MOS capacitor across RDT to
  speed DIV up: its jump spread 81 to 98 % of the final DIV over the corners (an inversion-mode cap
  follows the MOS corner) and UP was still 2.5 us late at slow; an accumulation-mode cap spread 43 to
  53 % for the same area. Then (EN runs of the detector bench, not committed):
  - a divider 4x lower (1.2 MOhm: RDT/RDB/RDH 1623.3/676.95/23 um, MDH and MDE 1.2 um wide so that
    their R_on keeps its share): the trips stayed within 0.3 mV (typ 1.0780 / 1.0910 / 1.1045 V at
    -20 / 27 / 85 C) and DIV settles in 0.1 us, but UP still rose in all 6 runs at typ and at slow
    (0.67 to 1.03 us after EN at slow). Cause: the comparator, not the divider. CO starts at VDD
    (precharged through MC2 with CS) and ptat_gen's V_REF is collapsed for the first 0.25 to 0.5 us
    after EN (the pair then reads ok as well); once V_REF is up, MC4 (a third of the 60 nA tail,
    about 13 nA net) takes CO's ~30 fF from 0.55 V down to CA (0.19 V) in about 1 us: CX flips to
    not ok at 1.2 us (typ, 1.0 V), after UP's 0.4 us filter has run out;
  - with that divider, the tail 4x (MCT m=8) and the pair 4x wider to keep its density: the larger
    gates slowed V_REF (up at 0.5 us) and DIV, and UP still rose (typ, 1.0 V: 0.66 us);
  - with that divider, a reset pulse R = NOR(ENB, ED) from EN's rise (ED charged by a weak PMOS onto a
    3u x 3u gate) holding CO at CA while V_REF starts: with a 0.15u/64u PMOS no run at typ (27 C) or
    slow (-20 C) rose, but the pulse lasts 0.39 to 0.71 us (longer hot) and from balance the
    comparator needs 0.1 to 0.26 us more to reach ok in the normal case, so UP came 0.74 to 1.53 us
    after EN at 1.2 / 1.26 V (0.27 to 0.30 us at fast before); with 0.15u/24u UP at slow, 1.14 V came
    1.06 / 1.05 / 1.92 us after EN at -20 / 27 / 85 C against 0.64 / 0.75 / 0.57 us before (t_ready at
    slow about 0.4 to 1.3 us later, against 2.44 of 3 us), and slow, 1.05 V, -20 C still rose (0.86 us).
  Near its trip the comparator needs 0.5 to 1 us to decide in either direction at 60 nA of tail,
  against the 0.4 us filter after the cores: a fix needs a faster comparator (more tail at the same
  weak-inversion density means larger gates on V_REF and DIV) or an UP that waits for a decision the
  comparator makes after V_REF is up. The 2x divider was not measured (the divider is not the slow
  part once it settles in 0.1 us). Left for the start-up issue's remaining part (on signoff/pending).
- **The detector was too slow for a brown-out and a 10 us ramp (supply benches, CI run of commit
  836b9da).** RDY did not drop in the 1 us dip to 0.8 V at slow and fast (brownout_drop 0), came
  3.3 us after VDD reached 1.14 V on the 10 us ramp at slow (the ramp bench stopped with six gated
  periods), and UP stood high at the 0.85 and 0.90 V plateaus after EN's rise there (plateaus 1 to
  2 at typ, slow, fast). Causes: DIV lags VDD by the divider's distributed RC (about 2 us), and the
  60 nA comparator takes 0.5 to 1 us to decide; on a ramp that is 50 to 120 mV of lag. Fix: the
  divider 4x lower (1.2 MOhm, RDT/RDB/RDH 1623.3/645.6/23 um, MDH and MDE 1.2 um wide), the tail 4x
  (MCT m=8, 240 nA), the pair 16u/1u (the first design's weak-inversion density at the same gate
  area, so V_REF's load is unchanged; at 8u/2u the trips fell 12 to 20 mV), and the PTAT offset's
  mirror 4:1 (MC3 eight units): since iref's M6 change the regulation supply rises only 0.05 to 0.1
  mV/K, and at 3:1 (0.27 mV/K) the window from fast, -20 C to slow, 85 C was 0.2 mV too narrow.
  After (commit of this entry, the five corners): rise 1.083 to 1.109 V, regulation margin 12.2 mV
  or more, hysteresis 27.5 mV or more (detector bench); brown-out: RDY low from 0.45 us into the dip,
  ready 2.78 us (slow) and 2.07 us (fast) after VDD is back; 10 us ramp: ready 2.26 / 2.53 / 2.01 us
  after 1.14 V at typ / slow / fast; plateaus: no UP below 1.14 V at typ, slow and fast; startup
  t_ready 2.357 us at slow; ipd 0.624 uA at fast (supply benches and signoff sim of startup, pd,
  rest). Cost: the cell draws 1.5 to 2.2 uA when done (isu_max_ua), against the architecture's 1 uA
  line; the IP's supply current row is 160 uA against about 90 uA. en_false_up stays 5 to 6 of 6
  (V_REF is collapsed for the first 0.25 to 0.5 us after EN, so the pair reads ok; on pending).
- **Current when done.** 0.78 uA at typ, 0.93 uA at fast, 85 C, 1.26 V (startup_tb), 0.99 uA at
  fast, -20 C, 1.2 V (detector bench): senses 0.2 uA each, divider 0.25 uA, tail 0.06 uA, guard
  0.04 uA, second stage 0.02 uA, against the architecture's 1 uA. The divider is 9.3 mm of 0.5 um
  rppd, about 8,000 um^2 with its spacing (an estimate; not drawn).
- **Rest states and start-up after the change.** Each core held at zero by .ic and released (rest
  bench) starts within 1 % in 0.19 to 0.22 us (PTAT core, fvf_reg's bias pair) and 1.37 to 1.71 us
  (iref, all three) at the five corners. Without iref's own start path (the fault
  tests/faults/iref_no_start.patch) iref takes 3.8 us at typ. Whole circuit (startup bench): t_ready
  2.437 us at slow, 2.159 us at fast (2.422 and 2.136 on the CI run of f2bb7e2); ipd 0.403 uA at
  fast (pd bench; 0.376 before).
- **With mismatch the trip followed ptat_gen's V_REF off the supply range (the supply-detector
  issue).** The rise was 3.43 (V_REF - n V_T ln 4): 3.8 V/V of V_REF, whose mismatch sigma is 7.6 to
  10.1 mV. The kit gives every npn13G2 10 % of area mismatch whatever its size, and the PTAT core's
  Q1 is one device (7.7 mV of V_REF's sigma with Q1's mismatch alone; by estimate a bank would need
  over 100 npn to bring V_REF to 2.5 mV). TR trims V_REF out of the frequency, not out of the detector. On
  the 30 samples (trip bench, a DC sweep of the references and the start-up cell; circuit of
  094db89) the rise had a sigma of 30 to 39 mV and reached 1.230 V at typ, 85 C and 1.238 V at slow,
  85 C: 7 of 90 runs at typ and 10 of 60 at slow and fast above 1.14 V, where UP never rises on a
  slow ramp; 18 and 12 runs rose under the regulation supply. Fix: a reference of the cell's own.
  V_N = 0.2585 V_BE of two npn diodes (QD0, QD1, fed by an SP copy, MDQ) tapped by RG1/RG2, and
  the pair's offset n V_T ln 32 from the current-density ratio (MC1 eight fingers of MC2's 16u/1u,
  MC3:MC4 = 1:4): 108 mV at 27 C, +0.36 mV/K, within 0.1 mV over the five MOS corners (DC runs of
  the pair alone), against V_N's -0.35 mV/K. After (trip bench, 150 runs, on bbdb136): sigma
  6.6 to 9.5 mV, rise 1.078 to 1.110 V at typ, up to 1.116 V at slow and 1.108 V at fast, 85 C; the
  rise stays 2 mV or more above the regulation supply on every sample. The trip's mismatch at typ,
  27 C, split by device (mismatch on one group at a time): mirror MC3/MC4 4.6 mV, pair 2.6, V_N's
  bias (PTAT core and MDQ) 2.2, QD0/QD1 2.0, resistors 1.3, tail and iref 0.9. Nominal (detector
  bench): rise 1.089 to 1.1015 V, 19.9 mV or more above the regulation supply. Failures on the way:
  - V_N's bias from an SI copy of 1u/4u (0.29 uA cold) against a string taking 0.28 uA: the diodes
    starved cold (V_BE 0.552 V at -20 C against 0.586 V at 27 C). SP was kept over a larger SI copy: V_N then comes
    up with ptat_gen (0.2 us), not with iref (1.4 to 1.9 us); its bias error (I_PTAT's) costs 2.2 mV.
  - MC1 as one wide finger: at 32u/4u the trips spread from 1.058 V (slow) to 1.126 V (fast), and at
    128u/1u with ng = 1 the pair's offset came out negative (a DC run of the pair alone); as fingers
    of the MC2 unit it moves under 0.1 mV over the corners.
  - MC3:MC4 = 1:8 (CA carrying a ninth of the 240 nA tail): CA's diode node followed the EN start too
    slowly and UP fell again from 0.88 to 1.72 us after EN (startup bench, typ: t_ready 3.41 us).
  - 1:4 at 240 nA with 0.15u/16u mirror units: on a rising supply CA must fall from the whole tail to
    a fifth of it; on the 10 us ramp UP came only at 1.2 V at typ, and at slow RDY came too late for
    the ramp bench to measure. The tail went to 480 nA and the units back to 0.15u/8u: ramp ready
    2.417 us at slow.
  - Eight separate MC1 devices: their drains loaded CA, and RDY came back 2.911 us after a brown-out
    at slow (brownout bench, 3 us row); one device of eight fingers shares drains: 2.801 us.
  - A fixed SI-copy current into CA with a 1:1 mirror, to shrink CA's swing: the offset then rests on
    the match of two SI copies, and the trip's sigma rose to 19 to 28 mV.
  - MC2 8u/1u with MC1 64u, to unload CA: MC2 ran in moderate inversion and the trips spread to
    1.108 V at fast.
  - The power-down current at fast rose from 0.624 to 0.729 uA: MC1's off leakage at ff, 85 C,
    mirrored 4x by MC4 and fed through MC2 from the precharged CS. MCR holds CA at VSS while EN is
    low: 0.653 uA (pd bench at fast).
  Cost: the cell draws 2.6 to 2.9 uA when done at typ (1.75 to 1.81 before): V_N 0.7 uA, the tail
  0.24 uA more; the string is 3.8 mm of 0.5 um rppd.
- **V_GS CTAT with a loop gain of K = 2.** I(MQ3) came out at +7500 ppm/K and bent f(T): b -4.19
  at slow, -2.91 at sf, sf drift 1.08 % (trim --quick); the loop had only 13 dB and M5's V_DS
  followed VDD (0.80 % of I_N over 1.14-1.26 V, iref_dc). Fix: K = I(P4)/I(M5D) = 4 with
  self-cascoded M5/M5D (tops M5T, M5DT). A cascode on VB instead bent I_N (b -3.0); a self-cascode top
  of only 8x W/L left M5 in triode.
- **K = 8 oscillated.** Phase margin -8 to -12 deg, a limit cycle in iref_hold; the whole-circuit
  trim runs did not show it (each starts at its operating point and measures 0.3 us). Fix: K = 4,
  smaller devices on Z, CYB 34u/34u: phase margin 62.7 / 71.5 / 57.5 deg at typ / slow / fast
  (iref_stab), hold within 0.003 % (iref_hold).
- **The YB sense lost its contrast.** At V_GS 0.2 V the sense copy MQK's off current is 1/300 of its
  on current; with the PTAT-copy sink J floated high on a supply ramp and iref did not start until
  1.26 V (iref_ramp, typ). Fix: J sunk by a fixed 0.09 to 0.25 uA (MJ 0.15u/140u, gate on EN), PKM
  1:1 with PKD: up at 0.59 / 0.65 / 0.70 V on a 20 us ramp (iref_ramp).
- **Start-up overshoot.** YB overshot 55 mV and settled in 2.0 us with MKS 0.15u/1u. Fix: MKS
  0.15u/20u: 1.4 to 1.9 us (iref_start). iref now takes 1.35 to 1.87 us from EN (0.61 to 0.80 before).
- **Mismatch of I_N.** sigma(I_N) 2.68 % from P4 at 1 um2, M6, the Widlar pair and the output ratio;
  P1/P2 4u/4u, P3, P4 2u/2u, the IN/IF output units 4u/2u, M6 2.55u/4u, M5/M5D 2u/8u: 1.70 %.
- **Smaller failures on the way:** the Widlar pair at L = 3u left its regime at ss, -20 C; P4 and the
  outputs at L = 4u lost headroom cold; an early MQ3 of 2u/8u gave I_N +1550 ppm/K; a 1u/4u MQK
  held the start path on; rppd segments under the kit's 0.5 um minimum were widened.
- **Trim network.** R1 and R2 share the normalised shape: TR4 = 0 gives Rf + D4 + (15-k)(dA + dB),
  TR4 = 1 gives Rf + (15-k) dB (k = TR3..TR0); one TR4 switch bypasses D4 and chain A (dA = 0.145 dB).
  One rppd a segment (lengths fitted to the 32 measured resistances, switch R_on included): 20 rppd
  where the binary chains had 65, four switches more per resistor. R1 tables (SL 3, 27 C, 1.2 V):
  typ 17.361 -> 22.992 MHz (span 1.3243, steps 0.853 to 0.969 %), slow 15.709 -> 20.673 (1.3160, 0.829
  to 0.961 %), fast 19.295 -> 25.727 (1.3333, 0.872 to 1.014 %). Every corner and all 30 samples
  trimmed within +-0.5 % with at least three codes to spare (samples TR 10 to 21). The span covers
  the corners plus 3 sigma of mismatch at typ, but only -1.55 sigma at slow and +1.75 sigma at fast
  (-0.8 and +1.0 sigma with two codes kept spare): covering 3 sigma there would need steps of about
  1.3 %, against the +-0.5 % aim and the 1.35 % cap. Not met; on signoff/pending.
- **iref's supply line is the largest part of vdd_push.** At slow, -20 C the 1.14 -> 1.26 V change
  of f (0.733 % accounted of 0.747 % measured) splits into I_N's line through the ring 0.25 to
  0.28 %, I_F's line through V_SG,F 0.29 to 0.33 %, fvf_reg's own line 0.06 %, V_REF's line 0.07 to
  0.09 % and the opamp's supply rejection -0.001 % (line bench and DC runs with the ring held, ring
  on ideal sources for its sensitivities). All of iref's outputs move 0.80 %: the cascode bias VCP
  follows VDD by only 87 %, because MCB (no cascode) draws 9.5 % more over the range, and the PMOS
  mirrors (48 to 51 mV of margin) change their ratio; with VCP forced to track VDD, I_N moves
  0.47 % (a scratch DC run). Mended in the next entry.
- **VCP followed VDD by only 40 to 87 %** (iref since the V_GS change). I_N's line split by cause
  (one bias made ideal at a time, iref alone, TR 16): at slow, -20 C 0.460 % in all, of which VCP's
  tracking 0.304, VB 0.015, the PTAT core 0.078, the CTAT loop 0.063 %; at slow, 85 C, TR 31 0.743 %
  (core 0.475, VCP 0.170). Cause: MCB, a PTAT copy with its drain on VCP, drew 7 to 15 % more over the
  range. Fix: PCB (0.5u/22u) fed by a half copy of the Z self-cascode (MCB 0.5u/4u with a 4u/0.5u top
  MCBT, about 0.17 uA, nearly flat in T), so VCP follows VDD 1:1; output cascodes PCIN/PCIF 16u/1u,
  PCIOA 8u/1u; the core's cascodes PC1 16u/0.5u and PC3 8u/0.5u (VCP no longer falls 2 mV/K, so P1
  and P3 need lower-V_SG cascodes to keep their margin hot). I_N's line after: 0.160 % (slow, -20 C),
  0.292 % (slow, 85 C, TR 31), 0.138 / 0.178 % (typ, -20 / 85 C). Headroom at slow, 1.14 V, -20 C
  (iref_hr) 34.7 mV (PIN, TR 0) -> 53.1 mV (M2, TR 0); CTAT loop phase margin 61.2 / 70.0 / 55.5 deg at
  typ / slow / fast (iref_stab); start 1.71 / 1.89 / 1.67 us (iref_start). Whole circuit at mid codes
  (line bench): df at slow 0.397 -> 0.186 % (-20 C) and 0.383 -> 0.283 % (85 C), typ 0.255 -> 0.140 and
  0.319 -> 0.238 %, fast 0.182 -> 0.090 and 0.288 -> 0.206 %. Measured and not taken: a full-size Z
  copy (5 deg less margin at fast), narrower MCBT tops (VCP tracks 4 to 8x worse), a self-cascode on Y
  (line worse), PB on SC for a flat VB (phase margin 14 to 16 deg lower; with a 0.7 pF cap on VB the
  margin came back but start-up took 3.0 us at fast), a long MB (M2 left 12 to 50 mV cold).
- **MC2 in triode when hot.** VB rose 1.4 mV/K (MB at a PTAT current), so at 85 C M2D reached 0.42 V,
  MC2 sat up to 100 mV in triode and M2's DIBL carried VDD into the core (0.74 % at slow, 85 C, TR 31).
  Partial fix: MB 0.15u -> 0.185u/12u (M2 53 mV cold, MC2 -52 mV hot at slow, 1.14 V, TR 31; 0.15u
  gave 82 / -101 mV, 0.21u 37 / -22 mV). Left: MC2 52 mV in triode there, for the headroom rows of the
  start-up issue.
- **The bias change moved I_N's TC by about -210 ppm/K.** Fix: M6 2.55u -> 2.80u and every R2 length
  x1.029: -233 ppm/K at 5.437 uA (iref_dc, typ, TR 16), the level within 0.7 % at every corner and code.
  I_N's bow rose (typ TR 16 +0.67 -> +1.04 ppm/K^2, slow TR 31 -0.55 -> +0.82), because VCP no longer
  falls hot; the trimmed curvature rose with it (see B_HAT).
- **A slow mode after a fixed kick.** With a fixed 0.2 us kick (iref_tran) I_N is still settling at 2
  to 3 us (1.0 % off at typ, 2.3 % at fast): YB overshoots, Z collapses, MCB turns off, VCP rises and
  starves PC3/PC4 until YB decays through R2 and CYB. The IP's start-up cell is level-sensitive and
  does not kick so (iref_start and the whole circuit's start settle normally; iref_hold 0.0009 %). No
  fix; the forced rest-state starts of the start-up issue will run the whole circuit.

## Long sweeps (`make sweep-long`)

doc/sweep_long.csv (make sweep-long on a clean clone of commit 5984d02, extracted ring core, 530
rows, none failed, 3,332 s of CPU on five jobs): at each corner the trim, its 32-code R1 table, and
every slope code at -20..85 C at the final TR. The 27/85 C chord (D5) picks the code of least drift
at typ, slow, fast and sf (drift 0.104, 0.024, 0.078, 0.118 %, within 0.0003 % of the best). At fs it
picks SL 2 (0.315 %) where SL 3 gives 0.233 %: fs's f(T) bends more (curvature +0.47 ppm/K^2), so
the chord from 27 to 85 C leans the cold end out; both are well inside the 1.0 % row. Not changed:
a third trim temperature would cost a cold measurement on every part for 0.08 %.

## Noise estimate (noise bench)

benches/noise.py: .noise of V_R, V_BP and V_BN of the whole circuit with the ring held at DC (mid
codes), weighted by the ring's own gain (ring_core alone on the three voltages, +-1 mV each), gives
the fractional-frequency spectrum S_y; period jitter = T0 sqrt(integral of S_y sinc^2(f T0) over
1 kHz to f0/2). An estimate: no periodic noise analysis, and the ring's own devices are left out.
- **ngspice's noise plots.** A `noise` command leaves two plots, noise1 (spectra) and noise2
  (integrated, current after the command); `wrdata onoise_spectrum` failed with "no such vector".
  Fix: `setplot noise1` before wrdata and `destroy all` after, so the next analysis is noise1 again.
  The noise input source needs an AC value (`dc 1.2 ac 1`), else "ac input not found".
- **The rppd makes noise.** A lone rppd (w 1u, l 20u, 5.208 kOhm) fed 1 uA: .noise at 10 kHz is
  1.0004 x 4kTR at typ (standalone run on commit d59cae8's bench); the project's row rppd_noise
  holds it within 0.8 to 1.25.
- **The estimate misses the stretch aim.** Standalone runs of the bench on the schematic core
  (commit d59cae8): 129.8 ps at typ, 130.4 slow, 116.9 fast, against 50 ps. V_SG,P's noise and
  V_BN's give about 60 ps each and add nearly in phase (their sources are shared: V_REF and the
  current reference), V_R about 15. 86 % of the variance lies between 300 kHz and 3 MHz: a hump at
  about 1 MHz (V_SG,P 450 nV/rtHz, V_BN 310 nV/rtHz), where the opamp's and the current reference's
  loops peak (unity gain 1.6 and 0.85 MHz, phase margins 64 to 68 deg); below 100 kHz only 1 %.
  Not mended here: a low-pass on V_BN and V_BP in the ring core (a series rppd into CBN and CBP,
  pole near 100 kHz) would take most of the hump, but it changes the drawn core and the loops'
  load; recorded on `signoff/pending` (stretch-jitter).
- **Where the hump comes from.** Standalone copies of the bench's whole-circuit noise deck at typ
  (the bench's gains held, one change at a time; not the bench itself): the hump is mostly the
  current reference's. I_N and I_F (which sets V_R through fvf_reg's replica, hence V_SG,P) both carry
  the noise of iref's CTAT loop devices (P4, P2, P3, MQ3, R1, R2), which the loop suppresses below its
  unity gain and lets through near it: hence the two shares in phase. A doubled opamp Miller
  capacitor gave 132 ps, CBP 20u/20u 140 ps, a 20u/20u capacitor on V_REF 140 ps, CYB 24u/24u
  139 ps (140.7 unchanged). Three attempts followed, each a scratch change outside the repository (not merged),
  judged by `signoff sim signoff/refosc.toml noise --corner typ --samples 0` and by at most two other
  benches at typ; none is kept, so the row stays unmet:
  1. *A low-pass on iref's outputs* (not merged): the output mirrors
     PIN and PIF take their gates from SCF, behind RSF (rppd 0.5u/250u, about 127 kOhm) and CSF
     (PMOS 20u/20u to VDD, about 4.5 pF): pole about 280 kHz, outside the CTAT loop (P4, P5, PIOA stay
     on SC). Noise bench, extracted core: 47.17 ps (V_SG,P 33.2, V_R 9.7, V_BN 17.4 ps), under the
     aim. CSF's gate leakage (1.1 nA) drops 0.14 mV over RSF (V_BN -0.13 mV, V_R -0.19 mV; 0.11 to
     0.19 mV from -20 to 85 C, a standalone run). stab: iref loop 70.0 deg at 0.29 MHz (63.6 deg at
     0.85 MHz before: RSF loads SC), opamp and regulator unchanged. startup: t_ready 2.826 us
     (2.118 before) and ready_error 5.17 % (0.095 %) against 1 %: I_N and I_F reach their value
     through RSF CSF (0.57 us) after iref has started. A larger RC buys nothing (about 70 kHz: 47.0 ps in
     the standalone copy; the rest is not iref's). Variant (not merged):
     MSF (NMOS 1u/0.13u) shorts RSF while iref's start path K is high: 47.17 ps, t_ready
     2.568 us, ready_error 9.39 %: SCF follows the kick down and then lags SC's recovery. Not kept:
     it breaks ready_error. Open: holding SCF to SC until the core has settled (a switch on a signal
     that stays high for about 2 us after UP, which iref does not have).
  2. *A low-pass to the ring's starving gates* (not merged; the
     schematic only, simulated with `--schematic`; the drawn core would need the same change, about
     2 x 1000 squares of rppd and 800 um^2 more of capacitor): RBP and RBN (rppd 0.5u/500u, about
     260 kOhm) from the pins to the gates BPG and BNG, CBP (to V_R, so V_SG,P is filtered) and CBN
     20u/20u; pole about 130 kHz. That change's bench observes the gates. Noise bench on the schematic
     core: 26.83 ps (V_SG,P 10.9, V_R 15.7, V_BN 10.9 ps) against 129.81 ps on the same core before;
     what is left is V_R's own share. startup (`--schematic`): t_ready 3.327 us (1.974 before),
     ready_error 10.18 % (0.073 %), f after 6 us 21.448 MHz (21.942): the gates settle through RC
     after the bias is up. Not kept: both start-up rows fail, and the drawn core changes.
  3. *iref's loop compensation* (not merged): CYB 48u/48u (2x its
     area). Noise bench, extracted core: 141.84 ps (64.9, 20.6, 69.6 ps). The loop's unity gain
     falls (stab: 0.47 MHz, 76.3 deg) and the hump moves down with it, its area nearly the same (the
     noise is the loop's own devices', let through above the loop's bandwidth wherever that is).
     startup: t_ready 1.645 us, ready_error 11.87 %: UP and RDY come before the slower loop has
     settled. Not kept.
  Each filter that takes the hump delays the bias by its time constant, which is the start-up's
  budget (t_ready 3 us, 1 % error after RDY); the aim needs a filter that is bypassed until the
  bias has settled, or lower noise in iref's loop devices themselves.

## model

The Verilog-A model (model/refosc.va) and its bench (refosc/model.py, blocks in refosc/blocks.py):
iref, ptat_gen, fvf_reg and the opamp at DC and ring_core with lvl_shift on ideal sources, fitted at
the corner, compared with the whole circuit at -20/27/85 C, 1.2 V.

- **The plain delay law missed the ring by 0.5 %.** 1/f = A/I_N + B/I_P + C, with the rail as a
  factor (1 + k_R (V_R - 0.95)) and I_P from the follower PMOS's EKV law, left residuals of +0.41 to
  -0.51 % on ring runs at typ where I_N and V_SG,P move apart (eight runs at each of -20, 10, 27, 45
  and 85 C). Cause: the ring is partly switch-limited, so the two halves' edges overlap and their
  delays do not simply add. Fix: an overlap term D/sqrt(I_N I_P) (D comes out negative): at most
  0.08 % on the same runs; the ring runs now sit on the trim's own path (TR 0/16/31 at SL 3, where
  I_N and I_F move together) with single moves of I_N, V_SG,P (+-15 mV) and V_R (+25 mV) around
  mid codes, 7 runs at each of -20, 10, 50 and 85 C; the fit holds 0.13 to 0.19 % over them.
- **Supply current 20 % low.** The first model left out the opamp (typ: -19.7 % at SL 3, TR 16).
  Fix: the opamp as the unity buffer at DC, biased as by iref's I_OA: -1.1 to -2.1 % at the six
  pairs (typ and slow, 27 C). The start-up cell (under 1 uA when done) is left out.
- **pre_osdi is not a command of this ngspice.** ngspice 45 answered "pre_osdi: no such command
  available" and then did not know the model. Fix: an `osdi FILE` line in the run's .spiceinit,
  read before the deck (as the kit's .spiceinit loads PSP); refosc/spice.py's run() takes such lines.
- **Six digits.** `echo $&v(f_mhz)` prints six significant digits (2e-6 relative of f); the bench
  prints the model's outputs with `print` at numdgt=10 and parses each line, refusing one it cannot
  read.
- **Which fault the comparison catches.** The model is fitted from the blocks at the same corner, so
  a fault inside a block (a wrong slope-step resistor in ptat_gen, say) moves the block runs and the
  whole circuit alike and the model follows it (reasoned from the fit, not simulated). What only the
  comparison sees is what joins the blocks: the start-up cell, absent from every block run, and the
  wiring of the top level. The planted fault kick_leak (tests/faults/kick_leak.patch) leaves the
  start-up cell's kick into SI on through a 60 um device: the whole circuit runs at 21.29 MHz against
  20.16 MHz (typ, SL 3, TR 16, 27 C) and err_pct is 7.68 % at typ (`signoff sim ... model --corner
  typ --samples 0` on a patched copy); the row model_error fails.

## CI's CPU budget with the model in

- **CI's CPU sum went over 7,200 s.** With the model bench (about 180 s of CPU a corner) and its
  fault, CI's sum was 7,637 s (CI of 78c6eec, the fault kick_leak rerunning the model at five
  corners: 951 s), then 6,696 s with the fault judged at typ (CI of 4c814fd) and 7,215 s with the same
  benches (CI of 88bfa0b: every bench 5 to 25 % slower in CPU seconds than the run before, with
  nothing else running on the machine). Cause: the sum left no margin for the machine's own spread.
  Fix: the code extremes (SL 0/7 with TR 0/31 at -20 and 85 C and the corner's supply, eight
  whole-circuit runs a corner) are points of the model bench's comparison, which now runs at the
  corner's supply and counts them (row extremes, figure model.extreme_failures); the extremes bench,
  332 to 391 s over the five corners, is gone. The trimmed pair is still searched at 1.2 V, 27 C.
  The model's error at the corner's supply: 0.219 % at slow and 0.321 % at fast (0.151 and 0.239 at
  1.2 V), typ, sf and fs unchanged (CI of f1c4b32). That CI still summed 7,255 s: every bench was
  slower again (trim 3,654 s against 3,376).
- **CPU seconds depend on how many runs share the machine.** The trim at typ took 245.4 s of CPU run
  alone (`signoff sim ... trim --corner typ --samples 0 -j 1`, commit f1c4b32) and 287.2 s inside
  that CI, where signoff ran eight jobs at once on eight cores: about 17 % more for the same work.
  The budget is a two-core machine's, which runs two at a time. Fix: CI runs `signoff run -j 4`.
- **The supply-detector issue's CI summed 8,252 s.** Its trip bench added 373 s (150 DC sweeps),
  and every other bench took 20 to 30 % more CPU than in the CI of ff25372 (startup 586 against 446
  s, trim 3,981 against 3,097): the machine, not the circuit. The old and new circuits' start-up
  decks took 110.8 and 110.3 s alone, and the trim at typ of 094db89 (ff25372's circuit) took 307 s
  alone against 245.4 s measured the same way on f1c4b32. Fixes, each measured: CI runs `signoff run -j 2`, as the
  budget's two-core machine would (trim at typ and slow 309.0 and 335.7 s with two jobs against
  337.8 and 379.0 s with four); the supply benches and the start-up bench step at most 1 ns instead
  of 0.5 ns (ready times within 11 ns, errors within 0.033 %; the ramp at slow 90 s of CPU against
  148 s, its first 7 us of low supply having been time points forced by the max step; the start-up
  bench about 9 % less); the trip bench's typ samples run at -20 and 85 C, not 27 C (120 runs).
  The CI of 20d510b with these still summed 8,039 s: the machine had slowed again while it ran (the
  same trim run took 5.5 s of CPU at 12:03 and 7.7 to 8.0 s at 13:54, the start-up deck of 094db89
  110.8 s at 11:55 and 132.1 s at 13:53, nothing else running; the trip bench 3.1 s a run against
  2.5 s in the CI before). Unmet, on signoff/pending (ci-cpu); the two hours on two cores hold.

## The kit's rules measured by the project's own script

- **LU.b read two ways.** tools/kit_rules.py measures LU.b as the rule reads ("any portion" of an N+
  area outside a well within 20 um of a substrate tie): every point of each N+ area. The kit's
  KLayout deck flags an N+ area only when no part of it comes within 20 um, so it passes a layout
  with one corner of an N+ area 23.7 um from the nearest tie (test case lub_fail, which the script
  flags: viol_lu_b 1, lub_max_um 23.715; the kit's run script, latch-up and metal tables only, one
  thread). The project's script is the stricter reading and stays so; a substrate tie counts only
  with a contact under Metal1 (as the kit's "maximal" deck asks of a well tie).

## clk_ready flow

rtl/clk_ready.sv through OpenROAD-flow-scripts on the kit's stock ihp-sg13g2 platform
(flow/config.mk, flow/clk_ready.sdc), then the platform's KLayout DRC deck and OpenSTA at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each loaded alone, with the routed
parasitics and a 5 % derate (`bash flow/run.sh`, the `flow` bench). Figures: flow bench on commit
b6605a8: setup slack 13.064 ns slow / 14.034 ns fast, hold slack 0.617 ns slow / 0.112 ns fast
(the flow's 0.1 ns hold margin on the sync[0] -> sync[1] pair), clock-gating hold 0.213 ns at fast,
DRC 0 (router 0, KLayout 0), 60 cells (16 of them hold delay cells), 1,083.2 um^2 of cells on a
100 x 100 um die, 54.8 s of CPU for the whole bench (57.9 s with the density fill below).

- **The platform's power grid did not fit a core sized by utilisation.** At 30 % the core was
  48.5 um wide, and the grid's TopMetal1/2 straps (pitch 75.6 um, offset 13.6 um) stop pdngen with
  PDN-0185 ("insufficient width"). Fix: a fixed 100 x 100 um die with a 65 x 65 um core (the
  platform's 17.5 um margin holds its ring); the stock grid is kept.
- **The gated clock's AND was not timed.** clk = clk_raw & gate & run_n; OpenSTA inferred no
  clock-gating check on the AND (neither with its gated-clock checks enabled nor with
  set_clock_gating_check), so the flow never saw the race between gate, launched by clk_raw's
  falling edge, and that same edge reaching the AND: gate rising early would let a runt pulse through
  on clk. On the first routed layout it had 0.23 ns at fast, and -0.02 ns with the 0.25 ns clock
  uncertainty and the 5 % derate. Fix: the SDC finds the AND from the clk port back through buffers
  and puts data checks between its clock input and each enable (setup to clk_raw's rising edge,
  hold to its falling edge); the flow then repairs it (one delay cell in the gate path): 0.213 ns
  at fast. A data check is zero-cycle, so the setup check first landed on the rising edge 25 ns
  before the launch (-25.5 ns); multicycle settings (setup 1, hold -1) put both checks on the right
  edges. The clk port itself is declared a combinational generated clock, so it is never timed as
  data.
- **KLayout DRC: 15 markers, all density rules.** The platform's deck checks global density and
  coverage (Activ 35-55 %, GatPoly 15 % or more, Metal1-5 35-60 %, TopMetal1/2 25-70 %) over the
  block's outline; the routed block alone has Activ 10.5 %, GatPoly 8.4 %, Metal1 10.0 %, Metal2-5
  0.6-1.7 %, TopMetal1/2 21-22 %. The bench first ran the deck with its density rules off. Fix: the
  block is filled (flow/fill.py, on the filler datatype, sizes and clearances of the layout rules'
  filler sections 5.6, 5.9, 5.18, 5.23, 5.26) and the deck runs with every rule on; a separate
  count (drc_fill, part of drc_violations) fails any fill shape that touches or comes closer than the
  filler rules to a drawn shape (seen to catch a fill square put on a Metal2 wire: 4 markers).
  Flow bench on this change: 0 markers (router 0, KLayout 0 with density on, fill 0); densities
  Activ 40.5 %, GatPoly 29.3 %, Metal1 36.4 %, Metal2 38.5 %, Metal3 39.7 %, Metal4 46.5 %, Metal5
  47.1 %, TopMetal1 31.6 %, TopMetal2 32.6 %; slacks, cells and area unchanged (the fill is floating
  and not in the SPEF); 57.9 s of CPU (about 4 s for fill and its check). Failures met on the way:
  - The kit's filler script fills only inside an EdgeSeal's hole, which a block has not. Run on a
    copy with a seal ring drawn around the outline (removed after), it left 7 markers: Activ 33.7 %
    and Metal1-5 24.7-33.9 % (its fixed 3.4 um Activ squares and 3.5-4 um metal squares at 1.5-2 um
    spaces on one grid, without a pass for the leftovers). Its metal spaces are set only in a dialog.
  - ORFS's own metal fill (USE_FILL=1, the platform's fill rules) reached only Metal2-5 9.7-17.9 %
    and put nothing on Metal1.
  - The first own fill kept 1.0 um from every metal: Metal1 29.2 %. Metal1 now keeps the rule's
    0.42 um (with the rule's 0.6 um fill space); Metal2-5 keep 1.0 um.
- **Router pin access took most of the routing CPU** (13 s of 17 s in global routing): the
  platform's tracks miss the cells' grid. Fix: tracks at 0.48 um in x and 0.42 um in y on Metal1 to
  Metal5 (flow/make_tracks.tcl, MAKE_TRACKS); the bench went from 73 to 55 s of CPU, DRC still 0.
- **Reset test, no fault found.** The logic bench now counts every sample of an X or Z clk or rdy
  after the first clear (`x_failures`, row logic_x; sampled at each input or output change and every
  0.5 ns) through enable, count, ready, clear, re-enable, clk_raw stopped high, low and mid-count,
  and en and up dropped 0.5 ns and 10 ps before, on and 10 ps and 0.5 ns after rising and falling
  clk_raw edges, from ready and mid-count: failures 0, x_failures 0 (`bash benches/logic/run.sh`
  on commit 44ff023). rtl/clk_ready.sv is unchanged. The test was seen to catch an X: with the
  count left out of the clear (a copy outside the project), x_failures = 364,303; the planted
  half_count fault still gives failures = 5.

## Leaf schematics redrawn

The seven leaf schematics were redrawn by hand with wires (supply at the top, VSS at the bottom,
signal left to right); the Python writers of tools/sch are gone. tools/netlist_compare.py compared
each new netlist with the one before (commit 1359d9a): 0 differences in ports, devices, parameters
and pin nets for every cell, and `make netlist` writes the same files byte for byte.
- **A wire's net name is not a label.** xschem ignores `lab=` on a wire (`N ... {lab=NET}`) when it
  names the net: the net became netN, and the netlist differed from the old one in every pin on it.
  Fix: a small wire label on each internal net, so every net keeps its name.
- **xschem exits 10 on a shorted or misnamed net.** A wire that carried a net name that no label on it
  gave, and two labels of different names on one wire, made xschem report "Net shorted" and exit
  with status 10; tools/netlist.sh fails on it, as it should. Fix: the labels, per net.
- **No picture from xschem headless.** Its PNG export needs a display, and ImageMagick drops the text
  of its SVG export; the sheets were checked with a small matplotlib rendering of the .sch files
  outside the repository, not in xschem itself (text sizes may differ a little there).
