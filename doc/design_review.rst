suwake_refosc: design review cases
==================================

The project's one table of the design review's cases: D1 to D12 from the review of the plan, D13
to D15 from the review of the design as built, R1 to R3 from the second review of the plan, and M1
to M3 from the minor points that the first review folded into the plan (held here in the project's
own words), and F1 and F2 from faults found later in the built design. Each row gives the failing case, its severity, the fix (or
the reason for none) and the bench, test or run that covers it. "Owed" names the part of an issue
that still owes the run; every owed or unmet item also stands on ``signoff/pending``.

Severity: **binding** -- without the fix a binding row of the specification fails at some corner;
**major** -- a mode or a figure that a user meets goes wrong, or a check would pass a broken part;
**minor** -- a budget or a figure is off, with margin left.

Figures name the run that gave them. "signoff run" is ``signoff run signoff/refosc.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - D1
     - binding
     - The ring alone speeds up with temperature (trip points fall about 0.7 mV/K), so a ring
       starved by flat currents drifts by several %.
     - I_REF is made CTAT by the ring's own slope; the PTAT tilt of V_BP cancels the rest.
     - ``ring`` bench (ring_core on ideal sources: f(T), intrinsic ppm/K, d ln f/dV_SG,P,
       d ln f/dV_R) at every corner; ``trim`` drift at every corner.
   * - D2
     - binding
     - The slope tap was too coarse and moved f(27 C) by up to 21 %.
     - The tilt pivots at 27 C (V_PT and V_CT equal there); steps sized from the measured
       sensitivity.
     - ``trim`` SL tables (``python3 -m refosc.trim --tables``, in ``make corners``, outside CI);
       ptat_gen_dc block bench (pivot error, slope step).
   * - D3
     - binding
     - A binary R1 cannot span the corner spread with every step under 1.5 %.
     - TR decodes into two binary halves whose LSBs differ by 1.15x (see D13): steps 0.83 to
       1.01 % over a span of 1.32 (R1 tables at typ, slow, fast).
     - ``trim`` prints the 32-code table, r1_step_pct and the worst code at every corner (row
       r1_step).
   * - D4
     - major
     - R1 moves the slope after the slope code is chosen.
     - Provisional TR, then SL, then the final TR within two codes; TR scales all of I_REF (R1),
       so the slope moves only +0.76 ppm/K per code.
     - ``trim`` order of choice; SL tables at TR 0 and 31 (``make corners``, slow and fast).
   * - D5
     - binding
     - A slope chosen from 27 C and 85 C leaves a parabola's residual at -20 C.
     - The chord aims at c = 2726 b^ (b^ = +0.09 measured at typ, a product constant); the tilt
       carries a bow against the references' curvature (ptat_gen's V_REF star and V_CT divider):
       \|b\| <= 0.5 ppm/K^2 at every corner (CI of 78c6eec, extracted core).
     - ``trim`` prints fit_a, fit_b, the worst temperature; project row ``curvature``;
       ``make sweep-long`` (doc/sweep_long.csv, clean clone of 5984d02): the chord picks the code of
       least drift at four corners; at fs SL 2 gives 0.315 % where SL 3 gives 0.233 %.
   * - D6
     - binding
     - The self-biased references do not fit 1.14 V at slow.
     - One V_GS or V_BE plus one V_DS,sat per branch; npn collectors under the PMOS mirror; R1
       segments low.
     - ``headroom`` bench at every corner (the whole circuit at DC, 1.14 V, -20 and 85 C, TR 0/16/31
       x SL 0/3/7), rows hr_ptat_gen, hr_opamp, hr_iref, hr_fvf (at least 50 mV) and the stretch rows
       sup_iref, sup_ptat (D6's I(1.14 V)/I(1.26 V) - 1, aim 0.2 %). Met: ptat_gen (190.7 mV or more)
       and opamp (76.1 mV or more) at every corner, iref at every corner (57.4 mV or more, M6 at fast,
       85 C, after MQ3 4u/4u raised YB, its V_DS). Open (signoff/pending): fvf_reg's pass device
       (-24.1 mV at slow, 85 C, TR 31: V_R 1.03 V leaves 107 mV at 1.14 V; three attempts recorded);
       every other device keeps 57 mV or more (M6 at fast; MQ3 59 mV there). sup_iref 0.17 to
       0.20 %, sup_ptat 0.96 to 0.99 %. Headroom bench on commit 7372869; the causes
       and fixes are in the design notes.
   * - D7
     - binding
     - Supply pushing was under-counted; a plain follower cannot meet the 0.8 % row.
     - Follower drain, I_F sink and I_N cascoded; one budget line for V_R - V_BP.
     - ``trim`` vdd_push at every corner and at -20 and 85 C (rows vdd_push, vdd_push_cold,
       vdd_push_hot); ``line`` bench at every corner (V_R, V_BP, V_R - V_BP, I_N and f over 1.14 to
       1.26 V at -20 and 85 C).
   * - D8
     - major
     - A supply ramp with EN high leaves the counter uncleared and the kick too early.
     - Level-sensitive start-up per core; UP; counter cleared on !(en & up).
     - ``logic`` bench (clear from all-ones while up is low; 50 ns EN-low pulse; reset test: no X
       or Z on clk or rdy after the first clear, clk_raw stopped, en and up toggled near clk_raw's
       edges, row ``logic_x``); ``flow`` bench (the counter placed and routed, the gating AND's
       clock-gating checks in its STA, rows ``flow_hold_slow``, ``flow_hold_fast``); supply benches
       of the whole circuit with the counter at typ, slow and fast: ``ramp`` (10 us ramp with EN tied
       high, rows ``ramp_ready``, ``ramp_error``), ``brownout`` (0.8 V for 1 us at slow and fast, rows
       ``brownout_drop``, ``brownout_ready``, ``brownout_error``); ``detector`` bench: a 1 ms ramp
       0 -> 1.2 V of the references and the start-up cell at -20, 27 and 85 C, every corner (UP's
       supply, V_REF, I_N and V_R in band at the end: row ``ramp_in_band``). Stability of the loops
       (the start-up issue, part 2): ``stab`` bench at every corner, rows ``stab_opamp`` (opamp
       buffer on the ring's V_BP load, at least 60 deg), ``stab_fvf_noload`` and ``stab_fvf_load``
       (fvf_reg at 0 and 33 uA, at least 45 deg) and ``stab_iref`` (iref's CTAT loop, at least 45
       deg).
   * - D9
     - major
     - A core resting at zero can look alive.
     - A sense per core; every whole-circuit run checks V_REF, V_R and V_BN in band and refuses
       an operating point that fell back to a transient one; measurement refuses flat, dying and
       out-of-band waveforms.
     - ``trim``, ``startup`` post script; tests/test_measure.py; ``rest`` bench at every corner:
       the PTAT core, iref, fvf_reg's bias pair and all three held at zero by .ic and released,
       each within 1 % by 2.5 us (0.19 to 1.71 us; row ``rest_failures``); the fault
       ``iref_no_start`` (iref without its own start path: 3.8 us at typ) must fail that row.
   * - D10
     - major
     - Trim runs measured a start-up transient.
     - Every run starts from its own operating point and is measured over counted periods only
       when their two halves agree within 0.05 %.
     - ``trim`` prints settle_err_pct; a run that fails the check is an error.
   * - D11
     - major
     - The CI simulation budget was not grounded.
     - CPU per bench measured and printed; runs from their own operating point over counted
       periods, banks as one kit device. The architecture's 3 s of CPU per simulated us is not met
       (11.8 s/us in the trim at typ, ``make typ`` on a8c66bc): the runs were made fewer and
       shorter instead; the CPU sum over all benches is 5,260 s (CI run of 62e8fa4).
     - CI prints CPU per bench and their sum (``tools/cpu_report.py``); on ``signoff/pending``.
   * - D12
     - binding
     - The rail straddles the ring's trip points across corners, bending f(T).
     - Not the cause found: the bend came from the switches' overlap current; minimum-size
       switches.
     - ``ring`` bench: f at V_R 0.90/0.95/1.00 V and curvature b per corner; project row
       ``ring_curvature``.
   * - D13
     - binding
     - A binary R1 cannot cover the corner spread (16.30 to 23.66 MHz at mid codes) with steps
       under 1.5 %.
     - The cause cut: iref's CTAT current is V_GS/R2 of a weak-inversion NMOS, which moves with the
       MOS corner against the switch-limited ring (fast/slow at mid codes 1.452 -> 1.22); TR decodes
       into two pieces. The span covers the corners plus 3 sigma of mismatch at typ, but only about
       1.5 sigma at slow and fast (on ``signoff/pending``).
     - ``trim`` at every corner (f_mid_mhz, R1 table); rows f_trim, r1_step, tr_spare and
       tr_spare_mismatch (30 samples), stretch row f_mid_sigma.
   * - D14
     - binding
     - The R1 code carries slope, so slow runs out of slope code.
     - TR leaves the slope nearly alone (+0.76 ppm/K per code) and the slope step is 35 uV/K with
       code 3.5 at +35 uV/K: each corner's own trimmed TR needs SL 1.9 (fast) to 5.6 (slow).
     - ``trim`` SL tables at TR 0 and 31 at slow and fast (``make corners``); rows sl_spare and
       sl_spare_mismatch.
   * - D15
     - major
     - The VDD detector tracks MOS thresholds, so UP can rise while the rail is out of
       regulation.
     - A divider of VDD (rppd, open while EN is low) against the cell's own reference (a tap on two
       npn V_BE), with the comparator pair's PTAT offset set so that the trip follows the regulation
       supply's temperature slope, a V_BE guard below 1 V and 28 mV of hysteresis: UP rises at 1.089
       to 1.1015 V over the corners and -20..85 C (detector bench, CI of 20d510b). Open: EN rising
       while VDD is below the trip gives a false UP (on ``signoff/pending``).
     - ``detector`` bench at every corner, -20/27/85 C, slow sweep: rows ``detector_rise`` (at most
       1.11 V; worst 1.1015 V, sf, 85 C) and ``detector_regulation`` (the rise above the supply
       where V_R and I_N are within 0.2 % of their 1.2 V values; worst 19.9 mV, fast, 85 C);
       ``plateaus`` bench (the whole circuit with the counter at 0.80 to 1.14 V in 50 mV steps, typ,
       slow and fast: row ``plateaus``, no plateau with UP or RDY high and f more than 1 % from its
       1.2 V value). EN rising below the trip: the ``detector`` bench's EN runs (1.00 and 1.05 V,
       -20/27/85 C), row ``en_false_up``: 5 or 6 of 6 at every corner (open, on ``signoff/pending``).
   * - F1
     - binding
     - Mismatch put the detector's trip above 1.14 V (V_REF's spread, 3.8 V/V).
     - Own reference: npn V_BE tap plus a density-ratio pair offset.
     - ``trip`` bench, 30 samples: rows ``detector_rise_mismatch``, ``detector_regulation_mismatch``.
   * - F2
     - major
     - Supply ramps under 10 us with EN high let RDY rise with f over 1 % off.
     - Datasheet: EN-tied-high starts need ramps of 10 us or more.
     - ``ramp`` bench (10 us).
   * - R1
     - binding
     - Trimming only R1 cannot keep the TC once I_REF is a summed current.
     - TR sets R1 and R2 with the same normalised network (now R2 carries the V_GS/R2 current).
     - iref_dc block bench (TC at TR 0, 16, 31); ``trim`` SL tables.
   * - R2
     - binding
     - Regulator headroom is worst hot, but the supply sweep at slow ran only at -20 C.
     - Project rows ``vdd_push_cold`` and ``vdd_push_hot``: the sweep at -20 C and at 85 C at
       every process.
     - ``trim`` (vdd_push_m20c_pct, vdd_push_85c_pct).
   * - R3
     - minor
     - The model's three code pairs lie on one diagonal, where errors can cancel.
     - err_pct also at (0, 31), (7, 0) and the corner's trimmed pair.
     - ``model`` bench at every corner: the six pairs at -20/27/85 C and the corner's supply, the
       trimmed pair found by the trim's search (1.2 V, 27 C) inside the bench; row ``model_error``:
       worst 0.321 % (fast; typ 0.147, slow 0.221, sf 0.149, fs 0.164; CI of 20d510b).
       Fault ``kick_leak`` (a start-up kick never released) fails the row: 7.69 % at typ.
   * - M1
     - minor
     - The opamp's input range is 0.29 to 0.42 V over temperature, not 0.30 to 0.40 V.
     - The PMOS-input pair works over 0.29 to 0.42 V (the opamp schematic states this range).
     - ``stab`` (opamp phase margin at every corner) and ``headroom`` (hr_opamp at 1.14 V, -20 and
       85 C, every code pair on its path): 76 mV or more (CI of 78c6eec).
   * - M2
     - minor
     - The pass device's width belongs in the power-down budget.
     - fvf_reg pulls the pass gate to VDD and V_R to VSS when EN is low; its leakage is in the
       measured power-down current.
     - ``pd`` bench, row ipd: 0.653 uA at fast, 85 C, 1.26 V (limit 1.0; CI of 20d510b).
   * - M3
     - minor
     - The jitter estimate must state its flicker-noise band.
     - The noise bench integrates from 1 kHz (slower noise is wander, held by the drift and supply
       rows) to f0/2, with one period's sinc^2 window; it prints band_lo_khz and band_hi_mhz.
     - ``noise`` bench at every corner: 124.0 to 152.2 ps, an estimate, against the 50 ps stretch
       aim (unmet, on ``signoff/pending``; CI of 20d510b).
