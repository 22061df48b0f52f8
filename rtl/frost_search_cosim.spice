* ----------------------------------------------------------------------------
* frost_search_cosim.spice : search logic in d_cosim between kit buffers
* ----------------------------------------------------------------------------
* rtl/build_cosim.sh must run first. It writes the d_cosim card with the
* absolute path of the Verilator library, because d_cosim resolves a relative
* path from the simulator's working folder and not from the deck.
* Only one instance per simulation: the Verilator shim keeps global state.

.include ../build/rtl/frost_search_cosim_model.spice

.subckt frost_logic clk rst_n enable vco_clk code0 code1 code2 code3 code4 code5
+ done error kick vddl vss params: vlogic=1.2

* input buffers, the load that the pins see
xbuf_clk     clk_b     clk     vddl vss sg13g2_buf_1
xbuf_rst_n   rst_n_b   rst_n   vddl vss sg13g2_buf_1
xbuf_enable  enable_b  enable  vddl vss sg13g2_buf_1
xbuf_vco_clk vco_clk_b vco_clk vddl vss sg13g2_buf_1

* logic
ain [%vd(vco_clk_b vss) %vd(enable_b vss) %vd(rst_n_b vss) %vd(clk_b vss)]
+ [vco_clk_d enable_d rst_n_d clk_d] frost_logic_in
acosim [vco_clk_d enable_d rst_n_d clk_d]
+ [error_d kick_d done_d code5_d code4_d code3_d code2_d code1_d code0_d] frost_search_sim
aout [error_d kick_d done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [%vd(error_a vss) %vd(kick_a vss) %vd(done_a vss) %vd(code5_a vss) %vd(code4_a vss)
+ %vd(code3_a vss) %vd(code2_a vss) %vd(code1_a vss) %vd(code0_a vss)] frost_logic_out

* output buffers
xbuf_code0 code0 code0_a vddl vss sg13g2_buf_1
xbuf_code1 code1 code1_a vddl vss sg13g2_buf_1
xbuf_code2 code2 code2_a vddl vss sg13g2_buf_1
xbuf_code3 code3 code3_a vddl vss sg13g2_buf_1
xbuf_code4 code4 code4_a vddl vss sg13g2_buf_1
xbuf_code5 code5 code5_a vddl vss sg13g2_buf_1
xbuf_done  done  done_a  vddl vss sg13g2_buf_1
xbuf_error error error_a vddl vss sg13g2_buf_1
xbuf_kick  kick  kick_a  vddl vss sg13g2_buf_1

* Thresholds 0.45 V and 0.65 V bracket the switching point of a kit buffer for
* every VDDL from 1.08 V to 1.32 V (0.54 V to 0.66 V) with 0.2 V of hysteresis,
* because d_cosim keeps the last level while the bridge reads unknown.
.model frost_logic_in adc_bridge in_low=0.45 in_high=0.65 rise_delay=100p fall_delay=100p

* vlogic should be the VDDL level. The kit buffers restore the rail either way.
.model frost_logic_out dac_bridge out_low=0 out_high={vlogic} t_rise=100p t_fall=100p

.ends frost_logic
