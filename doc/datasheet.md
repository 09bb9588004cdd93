# suwake_refosc — datasheet

20 MHz temperature-compensated current-starved ring oscillator for IHP SG13G2 (1.2 V core
devices: sg13_lv MOS, npn13G2, rppd), the housekeeping clock of an optical-link transceiver. It
runs the monitor and sleep controller while the crystal and the PLL are off.

Every figure below names the run that gave it and says what was simulated: **extracted** (the
whole circuit in ngspice with the drawn ring core's extraction, capacitance only, and the other
cells as schematics), **schematic**, **model** (the Verilog-A model) or **estimate**. "CI run"
is the signoff run of `signoff/refosc.toml` in the CI on a clean clone of the commit named, over
the specification's five corners (typ: tt, 1.2 V, 27 C; slow: ss, 1.14 V, −20 C, wcs passives;
fast: ff, 1.26 V, 85 C, bcs passives; sf and fs: the cross corners) and 30 fixed-seed mismatch
samples at typ.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.14 – 1.26 V | supply |
| VSS | supply | 0 V | ground |
| EN | input | CMOS, VDD levels | enable, active high; low: every block off (power-down) |
| SL0..SL2 | input | CMOS, VDD levels, static | slope code SL (0..7): the PTAT tilt of the PMOS starving gates |
| TR0..TR4 | input | CMOS, VDD levels, static | frequency code TR (0..31): R1 of the current reference |
| CLK | output | CMOS, VDD levels | the gated clock: low until ready, then the ring's clock |
| RDY | output | CMOS, VDD levels | ready: high from the first whole CLK pulse on |

Inside: CLK_RAW (the level-shifted ring clock) and UP (both references up and VDD above the
detector's trip) feed the clock-ready counter (rtl/clk_ready.sv), which gives CLK and RDY. The
code pins are static: change them only with EN low.

## Operating range

| quantity | min | max |
|---|---|---|
| VDD | 1.14 V | 1.26 V |
| temperature | −20 C | 85 C |
| output load on CLK (benches) | | 20 fF |

## Start-up and power-down

- EN rises, or VDD ramps in 10 µs or more with EN tied high: the start-up cell kicks both
  self-biased references (the PTAT core and the current reference) and holds UP low until both are up
  and VDD is above its detector's trip (1.0945 – 1.1015 V, worst of −20/27/85 C at the five corners, 27 – 28 mV
  hysteresis; over 30 mismatch samples at most 1.110 V at typ and 1.116 V at slow, 85 C, on a
  quasi-static ramp; CI run of 20d510b). The counter is held clear until UP. A faster supply ramp
  with EN tied high fails, because RDY can rise while the clock is still more than 1 % off; hold EN
  low until VDD is within its range.
- After UP the counter counts 32 ring cycles, then opens a glitch-free gate: CLK follows the ring and
  RDY rises.
- EN low: every current off, V_R pulled to VSS, CLK and RDY low; EN high from any state restarts
  cleanly. Known limit: EN rising while VDD sits between about 0.85 V and the detector's trip gives
  a false UP (5 – 6 of 6 runs at 1.00 and 1.05 V; open, on `signoff/pending`); a supply ramp with EN
  tied high is not affected.

![start-up](plot_startup.png)

Start-up at typ, mid codes SL 3, TR 16 (start-up bench, CI run of 20d510b, extracted; plot by
tools/datasheet_plots.py).

## Trim procedure

At 1.2 V, on each part, with EN high (codes changed with EN low):
1. SL = 3: TR nearest 20 MHz at 27 C (provisional).
2. At that TR: f at 27 C and 85 C; choose the SL whose f(85 C)/f(27 C) − 1 is nearest the
   product constant c = 2726 · b̂ ppm, b̂ = +0.09 ppm/K² (the trimmed curvature at typ): c = +245 ppm.
3. At that SL: the final TR, nearest 20 MHz at 27 C.
TR covers 17.51 to 23.00 MHz at typ at the chosen SL (31.3 %, steps under 1 %); the corners trim within TR 2 – 28 and SL 2 – 5,
the 30 mismatch samples within TR 11 – 23 and SL 1 – 4 (CI run of 20d510b, extracted). The trim
covers the corners plus 3 sigma of mismatch at typ, but not at slow and fast (−1.55 / +1.75 sigma;
on `signoff/pending`, trim-3sigma).

![code tables](plot_codes.png)

R1 table at the chosen SL, each corner (trim bench, CI run of 20d510b), and every slope code at the
final TR at typ (`make sweep-long` on a clean clone of 5984d02, doc/sweep_long.csv). The 27/85 C
choice gives the code of least drift at typ, slow, fast and sf; at fs it picks SL 2 (0.315 %) where
SL 3 would give 0.233 % (design notes, "Long sweeps").

## Electrical characteristics

After trim, over the five corners (min / typ / max: the smallest, the typ corner's and the largest
value), 1.2 V and 27 C unless stated. CI run of 20d510b unless stated.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| frequency after trim | 27 C, 1.2 V | 19.928 | 19.975 | 20.015 | MHz | extracted |
| largest step between adjacent TR codes | 27 C, 1.2 V | 0.916 | 0.951 | 0.980 | % | extracted |
| drift, −20 to 85 C | largest \|f(T)/f(27 C) − 1\|, corners | 0.022 | 0.109 | 0.313 | % | extracted |
| drift, −20 to 85 C | 30 mismatch samples at typ | 0.028 | | 0.252 | % | extracted |
| curvature of f(T) | quadratic fit | −0.048 | +0.152 | +0.457 | ppm/K² | extracted |
| supply push, 1.14 → 1.26 V | peak to peak over f(1.2 V), corner's temperature | 0.169 | 0.231 | 0.283 | % | extracted |
| supply push, 1.14 → 1.26 V | at −20 C and 85 C | 0.154 | 0.206 / 0.258 | 0.299 | % | extracted |
| enable to clock-ready | EN 50 % to RDY 50 %, f within 1 % after; mid codes | 1.864 | 1.969 | 2.238 | µs | extracted, with the counter |
| period error after ready | against the final period; mid codes | 0.026 | 0.084 | 0.137 | % | extracted |
| 10 µs supply ramp: ready after VDD = 1.14 V | EN tied high; typ, slow, fast; mid codes | 1.956 | 2.186 | 2.418 | µs | extracted |
| brown-out to 0.8 V for 1 µs: ready again | slow, fast; mid codes | 2.080 | | 2.809 | µs | extracted |
| enabled supply current | typ only | | 92.17 | | µA | extracted |
| power-down current | fast, 85 C, 1.26 V | | | 0.653 | µA | extracted |
| untrimmed f spread | sigma over 30 samples, mid codes | | 2.61 | | % | extracted |
| ring rail V_R | 27 C, mid codes (line bench) | | 0.953 | | V | extracted |
| supply detector, rising trip | worst of −20/27/85 C, mid codes, quasi-static sweep | 1.0945 | 1.0980 | 1.1015 | V | references and start-up cell, schematic (detector bench) |
| supply detector, hysteresis | least of −20/27/85 C | 27.0 | 27.5 | 27.5 | mV | same |
| supply detector, rising trip with mismatch | 30 samples: typ at −20/85 C, slow and fast at 85 C | 1.078 | | 1.116 | V | same (trip bench, a DC sweep of VDD) |

f against temperature after trim, each corner (trim bench, CI run of 20d510b, extracted):

![f against T](plot_f_vs_t.png)

f against supply after trim, each corner, at −20 and 85 C (same run):

![f against VDD](plot_f_vs_vdd.png)

## Stretch figures

| figure | aim | value | source |
|---|---|---|---|
| drift at typ, −20 to 85 C | ≤ 0.5 % | 0.109 % | extracted, CI run of 20d510b |
| untrimmed f sigma | ≤ 3 % | 2.61 % | extracted, CI run of 20d510b |
| period jitter, rms | ≤ 50 ps | 124.0 – 152.2 ps (typ 139.7; unmet) | ESTIMATE (noise bench, extracted, CI run of 20d510b) |

Period jitter is an **estimate**: ngspice has no periodic noise analysis. The noise bench takes
.noise of V_R, V_BP and V_BN with the ring held at DC, weights them by the ring's measured gain
(d ln f/dV of each), and integrates the fractional-frequency noise over 1 kHz to f0/2 with one
period's sinc² window. The ring's own device noise is not in it. By corner (typ / slow / fast / sf /
fs): 139.7 / 142.8 / 124.0 / 131.1 / 152.2 ps; V_SG,P's and V_BN's shares are 53 to 84 ps each, V_R's
14 to 28 ps (CI run of 20d510b). Most of it comes from a hump near 1 MHz where the bias loops peak
(design notes, "Noise estimate"). The kit's rppd resistors make their thermal noise (a lone rppd: 1.000 × 4kTR).

## Behavioural model

model/refosc.va (Verilog-A, continuous time, no events; OpenVAF) gives f and the supply current from
temperature, VDD and the codes, as the architecture's delay law with I_N(T, TR), V_SG,P(T, SL) and
V_R(T, VDD) as its terms; its parameters are fitted at each corner from block simulations alone.
Against the whole circuit (extracted) over −20/27/85 C at the corner's supply, at (SL, TR) = (3, 16),
(0, 0), (7, 31), (0, 31), (7, 0) and the corner's trimmed pair, its largest frequency error is
0.147 / 0.221 / 0.321 / 0.149 / 0.164 % at typ / slow / fast / sf / fs (limit 0.5 %; model bench, CI
run of 20d510b). Its
supply current is 1.0 to 4.7 % under the transistors' at 27 C (the start-up cell, which draws 2.6 to 2.9 µA
when done at typ, is left out; same run). `make model`
sweeps it over −20..85 C in 1 C steps for all 256 code pairs at each corner; after its own trim the
model's drift is 0.055 / 0.043 / 0.078 / 0.045 / 0.274 % (model figures, `make model` on commit
1364169 on a clean clone; the plots are from that run).

![model: f after trim](model_f_trimmed.png)
![model: R1 code table](model_r1_table.png)
![model: slope code table](model_sl_table.png)

## Clock-ready counter

rtl/clk_ready.sv (SystemVerilog), placed and routed with the stock OpenROAD-flow-scripts platform
ihp-sg13g2 (flow bench, CI run of 20d510b): 60 cells, 1,083 µm² of cells in a 100 × 100 µm block,
0 router and KLayout DRC violations (density rules on, after the block's own fill: flow/fill.py), and at
20 MHz with a 5 % derate a setup slack of 13.06 / 14.03 ns and a hold slack of 0.617 / 0.112 ns at
the library's slow / fast corners. Its Icarus bench: 0 failed checks and no X or Z on CLK or RDY at
any time after the first clear.

## Area

| part | area | source |
|---|---|---|
| ring core (five stages, bias mirror, decoupling) | 2,226 µm² | drawn, from the extraction (signoff/ring_core.toml, CI of 20d510b) |
| the six other cells | 42,930 µm² | ESTIMATE from device areas (tools/area_estimate.py, CI of 20d510b) |
| the IP | about 45,200 µm² (0.045 mm²) | drawn core + ESTIMATE, without the wiring between the cells |

![ring core layout](ring_core_layout.png)

## Open items

Everything unmet or not built is on `signoff/pending` with its figure and reason; among them: the
regulator's pass device keeps less than 50 mV of headroom at 1.14 V and 85 C (−24.1 mV at slow), the
ring core alone bends −1.27 ppm/K² at fast (the trimmed whole circuit stays within ±1.0), and the
false UP on EN at low supply.
