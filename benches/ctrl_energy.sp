* ctrl_energy: energy per CLK cycle of the ctrl on transistors, clock running and clock gated
* The ctrl is build/logic/gurtick_ctrl.spice (the synthesised netlist on the kit's cells), fed from
* {vddd}; its inputs come from sources through 50 ohm with 50 ps edges. CLK 4.7 ns from 2.35 ns,
* so rising edges cross vddd/2 at 2.375 ns + k x 4.7 ns. RST_N rises at 10 ns: the wake runs with
* the clock on for 32 cycles (edges k = 2 to 33). COUNT9 is held high (a count of 512), so on the
* first armed cycle the ctrl ends the conversion (DONE, OVF) and goes idle with its clock gated.
* Figures:
*   e_cycle_active_fj  VDD energy per cycle, 20 whole cycles from 1 ns before edge 5 (waking)
*   e_cycle_gated_fj   VDD energy per cycle, 20 whole cycles from 1 ns before edge 37 (idle)
*   done               DONE at the end (1: the idle state was reached)
*   gclk_gated_high    1 if the gated clock rose above vddd/2 in the idle window (must be 0)
*   gclk_active_low    1 if the gated clock stayed below vddd/2 in the waking window (must be 0)
* Energy = average supply current x vddd x 4.7 ns. Charge drawn by the inputs from their sources
* (CLK about 5 fF) is not in the figures.
* Every .meas here feeds a printed parameter, so a failed one voids the run; none may fail.
.include $ROOT/build/logic/gurtick_ctrl.spice
.param tclk=4.7n
VDDD vddd 0 {vddd}
VCLK clk_s 0 pulse(0 {vddd} 2.35n 50p 50p {tclk/2-50p} {tclk})
RCLK clk_s clk 50
VRSTN rstn_s 0 pwl(0 0 10n 0 10.05n {vddd})
RRSTN rstn_s rst_n 50
VHI hi_s 0 {vddd}
RHI hi_s count9 50
XCTL clk rst_n 0 0 0 0 0 0 0 0 0 0 0 0 0 count9 0 0 rst clr done ovf err load
+ trim_ok trim_err tsel trial0 trial1 trial2 trial3 trial4 vddd 0 gurtick_ctrl
XW1 rst 0 cparasitic c=5f
XW2 clr 0 cparasitic c=10f
.options savecurrents=0
.save v(clk) v(rst_n) v(done) v(xctl.n_gclk) i(vddd)
.tran 100p 270n
.meas tran i_active avg i(vddd) from=24.875n to=118.875n
.meas tran i_gated avg i(vddd) from=175.275n to=269.275n
.meas tran e_cycle_active_fj param='-i_active*vddd*tclk*1e15'
.meas tran e_cycle_gated_fj param='-i_gated*vddd*tclk*1e15'
.meas tran v_done find v(done) at=269.5n
.meas tran done param='v_done>vddd/2'
.meas tran g_gated max v(xctl.n_gclk) from=175.275n to=269.275n
.meas tran gclk_gated_high param='g_gated>vddd/2'
.meas tran g_active max v(xctl.n_gclk) from=24.875n to=118.875n
.meas tran gclk_active_low param='g_active<vddd/2'
.end
