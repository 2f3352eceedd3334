* ------------------------------------------------------------------------
* tmadc.spice  converter macro, logic in d_cosim around the analog core
* ------------------------------------------------------------------------
.subckt tmadc vdda vssa vddd vssd vinp vinn vref clk rst_n req fast code_13 code_12 code_11 code_10
+ code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid busy

* logic input receivers
xrx_clk clk_rx clk vddd vssd sg13g2_buf_1
xrx_rst_n rst_n_rx rst_n vddd vssd sg13g2_buf_1
xrx_req req_rx req vddd vssd sg13g2_buf_1
xrx_fast fast_rx fast vddd vssd sg13g2_buf_1
xrx_therm_6 therm_6_rx therm_6 vddd vssd sg13g2_buf_1
xrx_therm_5 therm_5_rx therm_5 vddd vssd sg13g2_buf_1
xrx_therm_4 therm_4_rx therm_4 vddd vssd sg13g2_buf_1
xrx_therm_3 therm_3_rx therm_3 vddd vssd sg13g2_buf_1
xrx_therm_2 therm_2_rx therm_2 vddd vssd sg13g2_buf_1
xrx_therm_1 therm_1_rx therm_1 vddd vssd sg13g2_buf_1
xrx_therm_0 therm_0_rx therm_0 vddd vssd sg13g2_buf_1

* logic
arx [clk_rx rst_n_rx req_rx fast_rx therm_6_rx therm_5_rx therm_4_rx therm_3_rx therm_2_rx
+ therm_1_rx therm_0_rx] [clk_d rst_n_d req_d fast_d therm_6_d therm_5_d therm_4_d therm_3_d
+ therm_2_d therm_1_d therm_0_d] tmadc_rx
alogic [clk_d rst_n_d req_d fast_d therm_6_d therm_5_d therm_4_d therm_3_d therm_2_d therm_1_d
+ therm_0_d] [pd_d rst_int_d selp_d seln_d s2_d i2_d cmp_d d2_6_d d2_5_d d2_4_d d2_3_d d2_2_d d2_1_d
+ d2_0_d code_13_d code_12_d code_11_d code_10_d code_9_d code_8_d code_7_d code_6_d code_5_d
+ code_4_d code_3_d code_2_d code_1_d code_0_d valid_d busy_d] tmadc_logic
atx [pd_d rst_int_d selp_d seln_d s2_d i2_d cmp_d d2_6_d d2_5_d d2_4_d d2_3_d d2_2_d d2_1_d d2_0_d
+ code_13_d code_12_d code_11_d code_10_d code_9_d code_8_d code_7_d code_6_d code_5_d code_4_d
+ code_3_d code_2_d code_1_d code_0_d valid_d busy_d] [pd_tx rst_int_tx selp_tx seln_tx s2_tx i2_tx
+ cmp_tx d2_6_tx d2_5_tx d2_4_tx d2_3_tx d2_2_tx d2_1_tx d2_0_tx code_13_tx code_12_tx code_11_tx
+ code_10_tx code_9_tx code_8_tx code_7_tx code_6_tx code_5_tx code_4_tx code_3_tx code_2_tx
+ code_1_tx code_0_tx valid_tx busy_tx] tmadc_tx
.model tmadc_rx adc_bridge in_low={vdd/2} in_high={vdd/2}
.model tmadc_tx dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model tmadc_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/adc_logic.vvp"]

* logic output drivers
xtx_pd pd pd_tx vddd vssd sg13g2_buf_2
xtx_rst_int rst_int rst_int_tx vddd vssd sg13g2_buf_2
xtx_selp selp selp_tx vddd vssd sg13g2_buf_2
xtx_seln seln seln_tx vddd vssd sg13g2_buf_2
xtx_s2 s2 s2_tx vddd vssd sg13g2_buf_2
xtx_i2 i2 i2_tx vddd vssd sg13g2_buf_2
xtx_cmp cmp cmp_tx vddd vssd sg13g2_buf_2
xtx_d2_6 d2_6 d2_6_tx vddd vssd sg13g2_buf_2
xtx_d2_5 d2_5 d2_5_tx vddd vssd sg13g2_buf_2
xtx_d2_4 d2_4 d2_4_tx vddd vssd sg13g2_buf_2
xtx_d2_3 d2_3 d2_3_tx vddd vssd sg13g2_buf_2
xtx_d2_2 d2_2 d2_2_tx vddd vssd sg13g2_buf_2
xtx_d2_1 d2_1 d2_1_tx vddd vssd sg13g2_buf_2
xtx_d2_0 d2_0 d2_0_tx vddd vssd sg13g2_buf_2
xtx_code_13 code_13 code_13_tx vddd vssd sg13g2_buf_2
xtx_code_12 code_12 code_12_tx vddd vssd sg13g2_buf_2
xtx_code_11 code_11 code_11_tx vddd vssd sg13g2_buf_2
xtx_code_10 code_10 code_10_tx vddd vssd sg13g2_buf_2
xtx_code_9 code_9 code_9_tx vddd vssd sg13g2_buf_2
xtx_code_8 code_8 code_8_tx vddd vssd sg13g2_buf_2
xtx_code_7 code_7 code_7_tx vddd vssd sg13g2_buf_2
xtx_code_6 code_6 code_6_tx vddd vssd sg13g2_buf_2
xtx_code_5 code_5 code_5_tx vddd vssd sg13g2_buf_2
xtx_code_4 code_4 code_4_tx vddd vssd sg13g2_buf_2
xtx_code_3 code_3 code_3_tx vddd vssd sg13g2_buf_2
xtx_code_2 code_2 code_2_tx vddd vssd sg13g2_buf_2
xtx_code_1 code_1 code_1_tx vddd vssd sg13g2_buf_2
xtx_code_0 code_0 code_0_tx vddd vssd sg13g2_buf_2
xtx_valid valid valid_tx vddd vssd sg13g2_buf_2
xtx_busy busy busy_tx vddd vssd sg13g2_buf_2

* analog core
xcore vdda vssa vinp vinn vref clk pd rst_int selp seln s2 i2 cmp d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ therm_6 therm_5 therm_4 therm_3 therm_2 therm_1 therm_0 adc_core

* wire loads
xcw_clk clk vssd cparasitic c=10f
xcw_rst_n rst_n vssd cparasitic c=10f
xcw_req req vssd cparasitic c=10f
xcw_fast fast vssd cparasitic c=10f
xcw_therm_6 therm_6 vssd cparasitic c=10f
xcw_therm_5 therm_5 vssd cparasitic c=10f
xcw_therm_4 therm_4 vssd cparasitic c=10f
xcw_therm_3 therm_3 vssd cparasitic c=10f
xcw_therm_2 therm_2 vssd cparasitic c=10f
xcw_therm_1 therm_1 vssd cparasitic c=10f
xcw_therm_0 therm_0 vssd cparasitic c=10f
xcw_pd pd vssd cparasitic c=10f
xcw_rst_int rst_int vssd cparasitic c=10f
xcw_selp selp vssd cparasitic c=10f
xcw_seln seln vssd cparasitic c=10f
xcw_s2 s2 vssd cparasitic c=10f
xcw_i2 i2 vssd cparasitic c=10f
xcw_cmp cmp vssd cparasitic c=10f
xcw_d2_6 d2_6 vssd cparasitic c=10f
xcw_d2_5 d2_5 vssd cparasitic c=10f
xcw_d2_4 d2_4 vssd cparasitic c=10f
xcw_d2_3 d2_3 vssd cparasitic c=10f
xcw_d2_2 d2_2 vssd cparasitic c=10f
xcw_d2_1 d2_1 vssd cparasitic c=10f
xcw_d2_0 d2_0 vssd cparasitic c=10f
xcw_code_13 code_13 vssd cparasitic c=10f
xcw_code_12 code_12 vssd cparasitic c=10f
xcw_code_11 code_11 vssd cparasitic c=10f
xcw_code_10 code_10 vssd cparasitic c=10f
xcw_code_9 code_9 vssd cparasitic c=10f
xcw_code_8 code_8 vssd cparasitic c=10f
xcw_code_7 code_7 vssd cparasitic c=10f
xcw_code_6 code_6 vssd cparasitic c=10f
xcw_code_5 code_5 vssd cparasitic c=10f
xcw_code_4 code_4 vssd cparasitic c=10f
xcw_code_3 code_3 vssd cparasitic c=10f
xcw_code_2 code_2 vssd cparasitic c=10f
xcw_code_1 code_1 vssd cparasitic c=10f
xcw_code_0 code_0 vssd cparasitic c=10f
xcw_valid valid vssd cparasitic c=10f
xcw_busy busy vssd cparasitic c=10f
.ends tmadc
