# suwake_refosc — review table

The project's one review table: each finding D1..D12 of the design review of the plan, and the
cases of its second review (R1..R3, held here in the project's own words), with the bench or test
that shows each and its status. "Owed" means the run is not built yet; it is on signoff/pending.

| id | finding, in short | shown by | status |
|---|---|---|---|
| D1 | The ring alone speeds up with temperature; I_REF must be made CTAT by that slope | `ring` bench (ring_core on ideal sources: f(T), intrinsic ppm/K, d ln f/dV_SG,P, d ln f/dV_R) at every corner | run: at typ +84.8 ppm/K, 0.213 %/mV, +0.040 %/mV (ring bench, typ, signoff sim); the reference current is made CTAT (iref −153 ppm/K at TR 16, iref_dc typ) |
| D2 | Slope tap too coarse; the tilt must pivot at 27 C | `trim` prints f(27 C) and ppm/K for SL 0..7 at TR 0, 16, 31 (typ); ptat_gen_dc prints the pivot error and the slope step | run: at TR 16, typ, SL 0..7 give −205 … +197 ppm/K in steps of 54–61 ppm/K, f(27 C) within ±0.008 % across codes (trim, signoff run); pivot error 30 µV typ (ptat_gen_dc) |
| D3 | Binary R1 cannot give a wide span with steps under 1.5 % | `trim` prints the 32-code R1 table, r1_step_pct and the worst code at every corner | met: largest step 0.845–0.871 % at the five corners (signoff run); span 17.58–22.01 MHz at typ |
| D4 | R1 moves the slope after SL is chosen | `trim` order: provisional TR, SL, final TR; SL tables at TR 0, 16, 31 at typ | run: the TC moves −3.7 ppm/K per R1 code at SL 0 and −7.8 at SL 7 (SL tables at TR 0 and 31, typ), inside the 8 ppm/K per code of the budget |
| D5 | A 27/85 C chord leaves curvature at −20 C | `trim` prints fit_a_ppmK, fit_b_ppmK2 and the worst temperature; SL aims at c = 2726·b̂ | run: b̂ = −2.48 ppm/K² (typ, c = 0) is the product constant in the trim; trimmed fit b −2.11 typ … −4.00 slow against |b| ≤ 1.0: unmet, on the pending list (project row curvature); `make sweep-long` owed |
| D6 | The references must fit 1.14 V at slow | iref_hr, ptat_gen_dc, opamp_dc, fvf_dc block benches print the worst V_DS − V_DS,sat at slow | run per block; margins under 50 mV in iref and fvf_reg (pending); owed to the corners issue as a bench per corner |
| D7 | Supply pushing under-counted; follower drain, I_F sink and I_N cascoded | `trim` prints vdd_push_pct at every corner; block line figures in fvf_dc, iref_dc, opamp_dc | owed to the corners issue: the `line` bench (ΔV_R, ΔV_BP, ΔI_N per corner) |
| D8 | Supply ramp with EN high; kick too early; clear on !(en & up) | logic bench (clear from an all-ones state while up is low; 50 ns EN-low pulse); startup_ramp block bench | logic part run; `ramp` bench owed to the corners issue |
| D9 | A core resting at zero can look alive | every whole-circuit run checks V_REF, V_R and V_BN in band (trim, startup post); the runner refuses a transient-op fallback; measure refuses flat, dying, glitching, truncated and out-of-band waveforms (tests) | run; forced rest-state starts owed to the corners issue |
| D10 | Trim runs measured a start-up transient | `trim`: each run starts from the saved settled state of the run before it and is measured only when its two half-windows agree within 0.05 %; prints settle_err_pct | run: settle_err_pct ≤ 0.05 % in every run by construction |
| D11 | CI simulation budget | `trim` prints cpu_s_per_run and cpu_s_per_us; `make typ` prints CPU per simulated µs; CI prints CPU per bench | run: 13.7–15.8 s CPU per simulated µs (trim, signoff run) against the 3 s/µs budget: unmet, runs made cheaper instead (design notes); the whole CI took 33 min of wall time on 8 cores (CI run on f148627) |
| D12 | The rail straddles the trip points across corners | `ring` prints f at V_R 0.90/0.95/1.00 V and the curvature b per corner | run: the ring alone −0.40 ppm/K² typ, +0.77 slow, −1.31 fast (the cause was the switches' overlap current, not the straddle: design notes); project row ring_curvature, unmet at fast, on the pending list |
| R1 | Trimming only R1 cannot keep the TC once I_REF is a summed current | iref: TR shorts matched binary segments in both R1 and the V_BE/R2 resistor, so all of I_REF scales; iref_dc prints the TC at TR 0, 16, 31 | fixed: iref TC −182 / −153 / −130 ppm/K at TR 0 / 16 / 31 (iref_dc, typ); in the whole circuit the TC moves 3.7–7.8 ppm/K per R1 code (trim SL tables, typ) |
| R2 | Regulator headroom is worst hot, but the supply sweep at slow ran only at −20 C | project rows vdd_push_cold and vdd_push_hot: `trim` prints the 1.14–1.26 V change at −20 C and at 85 C at every corner | still open and listed: hot 0.243–0.770 % met at every corner; cold 0.810 % at slow, unmet, on the pending list. V_REF now has zero TC, so V_R no longer rises with temperature |
| R3 | The model row's three code pairs lie on one diagonal, where errors can cancel | the model bench (not built) takes err_pct also at (0,31), (7,0) and the corner's trimmed pair | not built yet: in the model's entry on signoff/pending |
