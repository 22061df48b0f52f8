* logic_cosim : search logic in d_cosim with a fixed 210 MHz vco_clk
* ----------------------------------------------------------------------------
* logic_cosim.sp : smoke run of the co-simulated search logic
* ----------------------------------------------------------------------------

* kit models for a run by hand, dropped and supplied again by signoff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include ../rtl/frost_search_cosim.spice

.param vdd_logic = 1.2
.param tenable   = 200n

* supplies
vvddl vddl 0 {vdd_logic}
vvss  vss  0 0

* sources, 1 kohm each, squared by kit buffers
vclk    clk_s    0 pulse(0 {vdd_logic} 20n 200p 200p 19.8n 40n)
venable enable_s 0 pulse(0 {vdd_logic} {tenable} 200p 200p 10u 20u)
vrst_n  rst_n_s  0 pulse(0 {vdd_logic} 100n 200p 200p 10u 20u)
vvco    vco_s    0 pulse(0 {vdd_logic} 1n 200p 200p 2.181n 4.762n)

rclk    clk_s    clk_r    1k
renable enable_s enable_r 1k
rrst_n  rst_n_s  rst_n_r  1k
rvco    vco_s    vco_r    1k

xdrive_clk    clk    clk_r    vddl vss sg13g2_buf_1
xdrive_enable enable enable_r vddl vss sg13g2_buf_1
xdrive_rst_n  rst_n  rst_n_r  vddl vss sg13g2_buf_1
xdrive_vco    vco    vco_r    vddl vss sg13g2_buf_1

* logic under test
xlogic clk rst_n enable vco code0 code1 code2 code3 code4 code5 coarse done error kick vss
+ frost_logic vlogic={vdd_logic}

* next-stage loads
xload_code0 code0_l code0 vddl vss sg13g2_buf_1
xload_code1 code1_l code1 vddl vss sg13g2_buf_1
xload_code2 code2_l code2 vddl vss sg13g2_buf_1
xload_code3 code3_l code3 vddl vss sg13g2_buf_1
xload_code4 code4_l code4 vddl vss sg13g2_buf_1
xload_code5 code5_l code5 vddl vss sg13g2_buf_1
xload_coarse coarse_l coarse vddl vss sg13g2_buf_1
xload_done  done_l  done  vddl vss sg13g2_buf_1
xload_error error_l error vddl vss sg13g2_buf_1
xload_kick  kick_l  kick  vddl vss sg13g2_buf_1

.tran 50p 4.2u
.save v(done) v(error) v(kick) v(coarse) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* figures
.meas tran tdone       when v(done)={vdd_logic/2} rise=1
.meas tran tkick       when v(kick)={vdd_logic/2} rise=1
.meas tran done_level  find v(done)  at=4.2u
.meas tran error_level find v(error) at=4.2u
.meas tran coarse_level find v(coarse) at=4.2u
.meas tran bit0 find v(code0) at=4.2u
.meas tran bit1 find v(code1) at=4.2u
.meas tran bit2 find v(code2) at=4.2u
.meas tran bit3 find v(code3) at=4.2u
.meas tran bit4 find v(code4) at=4.2u
.meas tran bit5 find v(code5) at=4.2u
.meas tran done_time_us param='(tdone - tenable) * 1e6'
.meas tran kick_time_ns param='(tkick - tenable) * 1e9'
.meas tran code param='(bit0 > vdd_logic/2) + 2*(bit1 > vdd_logic/2) + 4*(bit2 > vdd_logic/2)
+ + 8*(bit3 > vdd_logic/2) + 16*(bit4 > vdd_logic/2) + 32*(bit5 > vdd_logic/2)'

.end
