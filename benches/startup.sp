startup bench: EN to clock-ready at mid codes (SL 3, TR 16), with the clock-ready counter in d_cosim
* Prints through benches/startup_post.py: t_ready_us (EN 50 % to RDY 50 %) and ready_err_pct
* (largest |T_i/T_final - 1| * 100 of the gated clock after RDY; T_final: last 20 periods of 6 us).
.include $ROOT/netlist/refosc.spice
VDD vdd 0 {vdd}
VEN en_d 0 PWL(0 0 10n 0 11n {vdd})
REN en_d en 1k
* mid codes: SL 3 = 011, TR 16 = 10000
VSL0 sl0_d 0 {vdd}
RSL0 sl0_d sl0 1k
VSL1 sl1_d 0 {vdd}
RSL1 sl1_d sl1 1k
VSL2 sl2_d 0 0
RSL2 sl2_d sl2 1k
VTR0 tr0_d 0 0
RTR0 tr0_d tr0 1k
VTR1 tr1_d 0 0
RTR1 tr1_d tr1 1k
VTR2 tr2_d 0 0
RTR2 tr2_d tr2 1k
VTR3 tr3_d 0 0
RTR3 tr3_d tr3 1k
VTR4 tr4_d 0 {vdd}
RTR4 tr4_d tr4 1k
XDUT vdd 0 en sl0 sl1 sl2 tr0 tr1 tr2 tr3 tr4 clk_raw up refosc
CL clk_raw 0 20f
* clock-ready counter (rtl/clk_ready.sv, compiled by 'make rtl' to build/clk_ready.vvp)
AADC [clk_raw en up] [d_clk d_en d_up] adc_th
.model adc_th adc_bridge(in_low=0.6 in_high=0.6)
* one threshold: a band between in_low and in_high gives X states, and 0->X counts as an edge
ACNT [d_clk d_en d_up] [d_clko d_rdy] cnt
.model cnt d_cosim simulation="ivlng" sim_args=["$ROOT/build/clk_ready.vvp"]
ADAC [d_clko d_rdy] [clk rdy] dac_l
.model dac_l dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)
RCLK clk 0 1meg
RRDY rdy 0 1meg
.options method=trap reltol=1e-3
* 1 ns max step: t_ready and ready_err_pct within 2.2 ns and 0.033 % of a 0.5 ns run at the five
* corners (signoff sim on bbdb136, the step changed), for about 9 % less CPU (CI's CPU budget, design
* notes).
.save v(clk) v(rdy) v(en) v(clk_raw) v(up) i(VDD) v(xdut.vref) v(xdut.vr) v(xdut.ibn)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 6.2u 0 1n
wrdata startup.txt v(clk) v(rdy) v(en) v(up) v(xdut.vref) v(xdut.vr) v(xdut.ibn)
rusage time
.endc
.end
