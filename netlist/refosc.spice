* suwake_refosc top level (hand-written): the seven leaf cells of netlist/CELL.spice, wired as in
* the architecture's block diagram. The clock-ready counter (rtl/clk_ready.sv) is not in here: the
* whole-circuit benches run it through d_cosim on CLK_RAW, EN and UP.
*
* Internal nets: SP, SI   sense/kick gates of the PTAT core and the current reference (SP also
*                         biases the start-up cell's V_N, SI its comparator)
*                VREF     ~0.358 V reference of ptat_gen (+0.19 mV/K): the regulator's follower gate
*                         (the start-up cell's VDD detector has a reference of its own, V_N)
*                VBPU     V_REF tilted by the slope code; VBP its unity-buffered copy (PMOS starving gates)
*                VR       0.95 V ring rail;  IBN  I_N into the ring's NMOS mirror diode
*                IF, IOA  bias currents into the regulator's and the opamp's NMOS diodes
.subckt refosc VDD VSS EN SL0 SL1 SL2 TR0 TR1 TR2 TR3 TR4 CLK_RAW UP
XSU VDD VSS EN SP SI UP startup
XPT VDD VSS EN SL0 SL1 SL2 SP VREF VBPU ptat_gen
XIR VDD VSS EN TR0 TR1 TR2 TR3 TR4 SI IBN IF IOA iref
XOA VDD VSS EN IOA VBPU VBP VBP opamp
XRG VDD VSS EN IF VREF VR fvf_reg
XRC VR VSS VBP IBN RING ring_core
XLS VDD VR VSS EN RING CLK_RAW lvl_shift
* Wire loads between the blocks, estimates until the top level is drawn: about 100 um of route
* from block to block, at 0.1 fF/um (the kit's Magic extraction rules for Metal2: 18 aF/um2 of
* area, 35 aF/um of fringe per edge and 41 aF/um to a neighbour at minimum space, for a 0.2 um
* line with a neighbour on one side). V_R is a 2 um Metal3 rail (12 aF/um2, 31 aF/um per edge).
* Wires inside the ring core are ring_core's own.
CWREF VREF VSS 10f
CWBPU VBPU VSS 5f
CWBP VBP VSS 10f
CWBN IBN VSS 10f
CWR VR VSS 10f
.ends refosc
