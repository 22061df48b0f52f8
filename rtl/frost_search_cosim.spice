* ----------------------------------------------------------------------------
* frost_search_cosim.spice : search logic in d_cosim behind kit buffers
* ----------------------------------------------------------------------------
* rtl/build_cosim.sh must run first. It writes the d_cosim card with the
* absolute path of the Verilator library, because d_cosim resolves a relative
* path from the simulator's working folder and not from the deck.
* Only one instance per simulation: the Verilator shim keeps global state.
* The kit buffers sit in frost_top on both sides of these nets, so the
* bridges read buffered inputs and drive buffer inputs.

.include ../build/rtl/frost_search_cosim_model.spice

.subckt frost_logic clk rst_n enable vco_clk code0 code1 code2 code3 code4 code5
+ coarse done error kick vss params: vlogic=1.2

* logic
ain [%vd(vco_clk vss) %vd(enable vss) %vd(rst_n vss) %vd(clk vss)]
+ [vco_clk_d enable_d rst_n_d clk_d] frost_logic_in
acosim [vco_clk_d enable_d rst_n_d clk_d]
+ [error_d kick_d done_d coarse_d code5_d code4_d code3_d code2_d code1_d code0_d] frost_search_sim
aout [error_d kick_d done_d coarse_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [%vd(error vss) %vd(kick vss) %vd(done vss) %vd(coarse vss) %vd(code5 vss) %vd(code4 vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)] frost_logic_out

* Thresholds 0.45 V and 0.65 V bracket the switching point of a kit buffer for
* every VDDL from 1.08 V to 1.32 V (0.54 V to 0.66 V) with 0.2 V of hysteresis,
* because d_cosim keeps the last level while the bridge reads unknown.
.model frost_logic_in adc_bridge in_low=0.45 in_high=0.65 rise_delay=100p fall_delay=100p

* vlogic should be the VDDL level. The kit buffers restore the rail either way.
.model frost_logic_out dac_bridge out_low=0 out_high={vlogic} t_rise=100p t_fall=100p

.ends frost_logic
