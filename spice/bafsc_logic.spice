* bafsc calibration logic through d_cosim

* d_cosim draws no supply current, so benches load VOUT with 3 uA for the logic.
* That estimate is for 23 sg13g2 flops and about 70 gates at 4 MHz on a 1.1 V rail.
* The typical Liberty gives 30 fJ per flop and clock (2.5 uA), and the clock tree,
* data switching and leakage add about 0.5 uA. Only the output inverters below draw
* real current from VOUT.

.subckt bafsc_logic VOUT VSS CLK_R RSTN_R DEC_R CAL_R TRIM_R4 TRIM_R3 TRIM_R2 TRIM_R1
+ TRIM_R0 BLEED_R CAL_DONE PGOOD

* Convert the inputs to digital
* Both thresholds are equal so that no input is ever unknown. An unknown between
* 0 and 1 would give Verilog two rising edges on one clock edge.
ain [%vd(DEC_R VSS) %vd(RSTN_R VSS) %vd(CLK_R VSS)] [dec_d rstn_d clk_d] logic_in
.model logic_in adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p

* Run the calibration logic in Icarus
* The vector order is MSB first: in_bits is {dec, rst_n, clk} and out_bits is the
* complement of {pgood, cal_done, bleed, cal, trim[4:0]}, which the output
* inverters restore.
alogic [dec_d rstn_d clk_d] [pgood_d done_d bleed_d cal_d trim4_d trim3_d trim2_d
+ trim1_d trim0_d] logic_cal
.model logic_cal d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/logic/bafsc_cal.vvp"]

* Convert the outputs back to analog
aout [pgood_d done_d bleed_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [pgood_a done_a bleed_a cal_a trim4_a trim3_a trim2_a trim1_a trim0_a] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.1 out_undef=0.55 t_rise=2n t_fall=2n

* Drive the outputs from the rail
xinv_pgood PGOOD pgood_a VOUT VSS sg13g2_inv_1
xinv_done CAL_DONE done_a VOUT VSS sg13g2_inv_1
xinv_bleed BLEED_R bleed_a VOUT VSS sg13g2_inv_1
xinv_cal CAL_R cal_a VOUT VSS sg13g2_inv_1
xinv_trim4 TRIM_R4 trim4_a VOUT VSS sg13g2_inv_1
xinv_trim3 TRIM_R3 trim3_a VOUT VSS sg13g2_inv_1
xinv_trim2 TRIM_R2 trim2_a VOUT VSS sg13g2_inv_1
xinv_trim1 TRIM_R1 trim1_a VOUT VSS sg13g2_inv_1
xinv_trim0 TRIM_R0 trim0_a VOUT VSS sg13g2_inv_1

.ends bafsc_logic
