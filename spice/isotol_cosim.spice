* Isotol macro for the chain transients: analog core on transistors, the logic's gate netlist in d_cosim
* The deck defines the models logic_gates (d_cosim), logic_in (adc_bridge) and logic_out (dac_bridge).

.include isotol_core.spice

.subckt isotol VDD VSS PD RFIN CLK THR0 THR1 THR2 THR3 TRIM WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 WAKE
xcore VDD VSS PD RFIN SETTLE DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 COMP FIRE_S FIRE_L BIAS_OK
+ isotol_core
* the logic on its own rail, off in power-down; WAKE is held low there, SETTLE and DLY_RST high
xlogic VDD_LOGIC VSS CLK PD BIAS_OK THR0 THR1 THR2 THR3 TRIM COMP FIRE_S FIRE_L LOGIC_WAKE LOGIC_SETTLE
+ LOGIC_DLY_RST isotol_logic_cosim
xpower VDD VSS PD LOGIC_WAKE LOGIC_SETTLE LOGIC_DLY_RST VDD_LOGIC WAKE SETTLE DLY_RST logic_power
.ends isotol

.subckt isotol_logic_cosim VDD VSS CLK PD BIAS_OK THR0 THR1 THR2 THR3 TRIM COMP FIRE_S FIRE_L
+ WAKE SETTLE DLY_RST

* BOUNDARY INPUTS
* Each net that an analog block or the host drives meets a kit cell on transistors, as it would
* meet the logic's first gate; the bridge reads that cell's rail-to-rail output.
xin_clk clk_cell CLK VDD VSS sg13g2_buf_1
xin_pd pd_cell PD VDD VSS sg13g2_buf_1
xin_bias_ok bias_ok_cell BIAS_OK VDD VSS sg13g2_buf_1
xin_comp comp_cell COMP VDD VSS sg13g2_buf_1
xin_fire_s fire_s_cell FIRE_S VDD VSS sg13g2_buf_1
xin_fire_l fire_l_cell FIRE_L VDD VSS sg13g2_buf_1
abridge_in [clk_cell pd_cell bias_ok_cell THR0 THR1 THR2 THR3 TRIM comp_cell fire_s_cell fire_l_cell]
+ [clk_d pd_d bias_ok_d thr0_d thr1_d thr2_d thr3_d trim_d comp_d fire_s_d fire_l_d] logic_in

* GATE NETLIST
alogic [clk_d pd_d bias_ok_d thr0_d thr1_d thr2_d thr3_d trim_d comp_d fire_s_d fire_l_d]
+ [wake_d settle_d dly_rst_d count0_d count1_d count2_d count3_d count4_d] logic_gates

* BOUNDARY OUTPUTS
* kit buffers on transistors drive the analog blocks and the WAKE pin
abridge_out [wake_d settle_d dly_rst_d] [wake_cell settle_cell dly_rst_cell] logic_out
xout_wake WAKE wake_cell VDD VSS sg13g2_buf_1
xout_settle SETTLE settle_cell VDD VSS sg13g2_buf_1
xout_dly_rst DLY_RST dly_rst_cell VDD VSS sg13g2_buf_1

* PROBES
* the period counter, for the window bench
abridge_count [count0_d count1_d count2_d count3_d count4_d] [count_0 count_1 count_2 count_3 count_4] logic_out
.ends isotol_logic_cosim
