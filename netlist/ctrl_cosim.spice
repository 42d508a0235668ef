* tuplatch_ctrl co-simulated in Icarus, with kit buffers as its output drivers

.subckt ctrl_cosim CLK RST_N A_ROW0 A_ROW1 A_ROW2 A_ROW3 A_COL0 A_COL1 WE DIN DOUT
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ CS0 CS1 CS2 CS3 CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH READY Q WR_EN WR_DATA VDDB VSS
+ params: clock_to_output=100p

* Input threshold
* The receivers compare each input with half of VDDB, taken from this divider, so that the
* threshold follows the logic's own supply without a parameter.
RHALFHIGH VDDB HALF 1Meg
RHALFLOW HALF VSS 1Meg

* Receivers
* d_cosim maps a bracketed list MSB first: DOUT lands in in[10], CLK in in[0].
ARECEIVE [%vd(DOUT HALF) %vd(DIN HALF) %vd(WE HALF) %vd(A_COL1 HALF) %vd(A_COL0 HALF)
+ %vd(A_ROW3 HALF) %vd(A_ROW2 HALF) %vd(A_ROW1 HALF) %vd(A_ROW0 HALF) %vd(RST_N HALF) %vd(CLK HALF)]
+ [dout_d din_d we_d a_col1_d a_col0_d a_row3_d a_row2_d a_row1_d a_row0_d rst_n_d clk_d]
+ ctrl_receiver
.model ctrl_receiver adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p

* Logic
* The model's delay stands for the registers' clock-to-output time. A bench can hold the outputs back to the
* latest time that the logic's timing constraint allows.
ALOGIC [dout_d din_d we_d a_col1_d a_col0_d a_row3_d a_row2_d a_row1_d a_row0_d rst_n_d clk_d]
+ [trimh_d wr_data_d wr_en_d q_d ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d
+ cs3_d cs2_d cs1_d cs0_d row15_d row14_d row13_d row12_d row11_d row10_d row9_d row8_d
+ row7_d row6_d row5_d row4_d row3_d row2_d row1_d row0_d]
+ ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tuplatch_ctrl.vvp"]
+ delay={clock_to_output}

* Output levels
* The high level is the top of the supply range, so no buffer input ever sits below its own
* VDDB and the buffers draw no static current at any corner.
ADRIVE [trimh_d wr_data_d wr_en_d q_d ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d
+ cs3_d cs2_d cs1_d cs0_d row15_d row14_d row13_d row12_d row11_d row10_d row9_d row8_d
+ row7_d row6_d row5_d row4_d row3_d row2_d row1_d row0_d]
+ [trimh_l wr_data_l wr_en_l q_l ready_l trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l cal_l
+ cs3_l cs2_l cs1_l cs0_l row15_l row14_l row13_l row12_l row11_l row10_l row9_l row8_l
+ row7_l row6_l row5_l row4_l row3_l row2_l row1_l row0_l]
+ ctrl_driver
.model ctrl_driver dac_bridge out_low=0 out_high=1.32 out_undef=0.66 t_rise=50p t_fall=50p

* Output buffers
XBROW0 ROW0 row0_l VDDB VSS sg13g2_buf_2
XBROW1 ROW1 row1_l VDDB VSS sg13g2_buf_2
XBROW2 ROW2 row2_l VDDB VSS sg13g2_buf_2
XBROW3 ROW3 row3_l VDDB VSS sg13g2_buf_2
XBROW4 ROW4 row4_l VDDB VSS sg13g2_buf_2
XBROW5 ROW5 row5_l VDDB VSS sg13g2_buf_2
XBROW6 ROW6 row6_l VDDB VSS sg13g2_buf_2
XBROW7 ROW7 row7_l VDDB VSS sg13g2_buf_2
XBROW8 ROW8 row8_l VDDB VSS sg13g2_buf_2
XBROW9 ROW9 row9_l VDDB VSS sg13g2_buf_2
XBROW10 ROW10 row10_l VDDB VSS sg13g2_buf_2
XBROW11 ROW11 row11_l VDDB VSS sg13g2_buf_2
XBROW12 ROW12 row12_l VDDB VSS sg13g2_buf_2
XBROW13 ROW13 row13_l VDDB VSS sg13g2_buf_2
XBROW14 ROW14 row14_l VDDB VSS sg13g2_buf_2
XBROW15 ROW15 row15_l VDDB VSS sg13g2_buf_2
XBCS0 CS0 cs0_l VDDB VSS sg13g2_buf_2
XBCS1 CS1 cs1_l VDDB VSS sg13g2_buf_2
XBCS2 CS2 cs2_l VDDB VSS sg13g2_buf_2
XBCS3 CS3 cs3_l VDDB VSS sg13g2_buf_2
XBCAL CAL cal_l VDDB VSS sg13g2_buf_2
XBTRIM0 TRIM0 trim0_l VDDB VSS sg13g2_buf_2
XBTRIM1 TRIM1 trim1_l VDDB VSS sg13g2_buf_2
XBTRIM2 TRIM2 trim2_l VDDB VSS sg13g2_buf_2
XBTRIM3 TRIM3 trim3_l VDDB VSS sg13g2_buf_2
XBTRIM4 TRIM4 trim4_l VDDB VSS sg13g2_buf_2
XBTRIM5 TRIM5 trim5_l VDDB VSS sg13g2_buf_2
XBTRIMH TRIMH trimh_l VDDB VSS sg13g2_buf_2
XBREADY READY ready_l VDDB VSS sg13g2_buf_2
XBQ Q q_l VDDB VSS sg13g2_buf_2
XBWR_EN WR_EN wr_en_l VDDB VSS sg13g2_buf_2
XBWR_DATA WR_DATA wr_data_l VDDB VSS sg13g2_buf_2

.ends ctrl_cosim
