* ------------------------------------------------------------------------------
* pa_branch.spice  flume-tank branch: leaf blocks, pad and calibration logic
* ------------------------------------------------------------------------------
* The calibration logic runs in Icarus through d_cosim. The deck that includes
* this file defines the model cal_sar_logic, because only the deck knows where
* the compiled image was linked.

* ---------------------------------------------------------------- analog blocks
.subckt pa_analog rf_in vb vcas vref pol code3 code2 code1 code0 decide cmp valid sw vdd vss
xdrv  rf_in vb gate cas_drive samp_n strobe vdd vss pa_driver
xcore gate cas_drive sw vcas code3 code2 code1 code0 vdd vss pa_core
xsens sw vref samp_n hold hold_sw hold_ref vdd vss zvs_sensor
xcmp  hold_sw hold_ref strobe decide pol cmp valid hold vdd vss strongarm

* switch-node pad and its wire
* An 80 um pad on the top metal over substrate, 30 fF of wire to the core.
xpad  sw vss cparasitic c=100f
xwire sw vss cparasitic c=30f
.ends pa_analog

* ---------------------------------------------------------------- whole branch
.subckt pa_branch rf_in vb vcas vref clk_cal rst_n pol code3 code2 code1 code0
+ done at_limit sw vdd vss
xana rf_in vb vcas vref pol code3 code2 code1 code0 decide cmp valid sw vdd vss pa_analog

* Bridges switch at mid-supply with no unknown band: an X between 0 and 1 would
* count as two clock edges in the Verilog.
abridge_in [clk_cal rst_n pol cmp valid] [d_clk d_rst_n d_pol d_cmp d_valid] branch_to_logic
alogic [d_clk d_rst_n d_pol d_cmp d_valid] [d_code3 d_code2 d_code1 d_code0 d_decide d_done d_at_limit] cal_sar_logic
abridge_out [d_code3 d_code2 d_code1 d_code0 d_decide d_done d_at_limit]
+ [code3 code2 code1 code0 decide done at_limit] logic_to_branch

.model branch_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model logic_to_branch dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends pa_branch
