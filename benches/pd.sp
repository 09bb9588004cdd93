pd bench: power-down supply current from a transient (mean over 1 us, 2 us after EN falls)
* The circuit runs first (EN high at 10 ns), so the figure is the current after a real turn-off,
* not an operating point that never started.
.include $ROOT/netlist/refosc.spice
VDD vdd 0 {vdd}
VEN en_d 0 PWL(0 0 10n 0 11n {vdd} 2u {vdd} 2.001u 0)
REN en_d en 1k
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
.options method=gear
.save i(VDD) v(xdut.vr) v(clk_raw)
.control
tran 0.1n 5u 0 0.5n
meas tran ion avg i(VDD) from=1.5u to=2u
meas tran vron avg v(xdut.vr) from=1.5u to=2u
meas tran vclkpp pp v(clk_raw) from=1.5u to=2u
meas tran ioff avg i(VDD) from=4u to=5u
meas tran vroff avg v(xdut.vr) from=4u to=5u
let ion_ua = -ion * 1e6
let vr_on_v = vron
let clk_on_pp_v = vclkpp
let ipd_ua = -ioff * 1e6
let vr_off_v = vroff
print ion_ua vr_on_v clk_on_pp_v ipd_ua vr_off_v
rusage time
.endc
.end
