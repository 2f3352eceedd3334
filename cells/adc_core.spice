* ------------------------------------------------------------------------
* adc_core.spice  analog core of the converter
* ------------------------------------------------------------------------
.subckt adc_core vdda vssa vinp vinn vref clk pd rst_int selp seln s2 i2 cmp d2_6 d2_5 d2_4 d2_3
+ d2_2 d2_1 d2_0 therm_6 therm_5 therm_4 therm_3 therm_2 therm_1 therm_0

* power-down complement
xinv_en en pd vdda vssa sg13g2_inv_1

* reference decoupling
* 7.3 pF holds VREF within about 30 mV of its pin through a DAC1 charge step (0.2 pC),
* about 100 mV through the DAC2 step (0.7 pC), and returns it with a 1.5 ns time
* constant through the 200 Ohm source, well inside the 55 ns phase
xcref vref vssa cap_cmim w=70u l=70u

* references
xbias vdda vssa pd ib1 ib2 vbc bias
xvcm  vref vssa en vcm vcm

* clock phases and switch drivers
xphase clk en p1 p1b p1d p1db p2 p2b p2d p2db vdda vssa phasegen
xdrv vdda vssa p1 p1b p1d p1db p2 p2b p2d p2db pd rst_int selp seln s2 i2 cmp d2_6 d2_5 d2_4
+ d2_3 d2_2 d2_1 d2_0 tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b
+ dacs dacs_b rst rst_b t2s t2s_b b2s b2s_b t2i t2i_b b2i b2i_b dp2_0 dp2_0_b dp2_1 dp2_1_b
+ dp2_2 dp2_2_b dp2_3 dp2_3_b dp2_4 dp2_4_b dp2_5 dp2_5_b dp2_6 dp2_6_b dn2_0 dn2_0_b dn2_1
+ dn2_1_b dn2_2 dn2_2_b dn2_3 dn2_3_b dn2_4 dn2_4_b dn2_5 dn2_5_b dn2_6 dn2_6_b ftop ftop_b fbot
+ fbot_b ftap ftap_b fck swdrv

* integrators
xint1 vdda vssa vinp vinn vref vcm x1p x1n pd ib1 vbc p1 p1b p2 p2b tops tops_b bots bots_b topi
+ topi_b boti boti_b dacp dacp_b dacn dacn_b dacs dacs_b rst rst_b int1
xint2 vdda vssa x1p x1n x2p x2n vref vcm pd ib2 vbc p1 p1b p2 p2b t2s t2s_b b2s b2s_b t2i t2i_b
+ b2i b2i_b dp2_0 dp2_0_b dp2_1 dp2_1_b dp2_2 dp2_2_b dp2_3 dp2_3_b dp2_4 dp2_4_b dp2_5 dp2_5_b
+ dp2_6 dp2_6_b dn2_0 dn2_0_b dn2_1 dn2_1_b dn2_2 dn2_2_b dn2_3 dn2_3_b dn2_4 dn2_4_b dn2_5
+ dn2_5_b dn2_6 dn2_6_b rst rst_b int2

* quantizer
xflash x2p x2n vref vcm vdda vssa pd therm_6 therm_5 therm_4 therm_3 therm_2 therm_1 therm_0
+ ftop ftop_b fbot fbot_b ftap ftap_b fck flash

* wire loads
xcw_vinp vinp vssa cparasitic c=20f
xcw_vinn vinn vssa cparasitic c=20f
xcw_vref vref vssa cparasitic c=40f
xcw_clk clk vssa cparasitic c=15f
xcw_pd pd vssa cparasitic c=30f
xcw_en en vssa cparasitic c=30f
xcw_rst_int rst_int vssa cparasitic c=10f
xcw_selp selp vssa cparasitic c=10f
xcw_seln seln vssa cparasitic c=10f
xcw_s2 s2 vssa cparasitic c=10f
xcw_i2 i2 vssa cparasitic c=10f
xcw_cmp cmp vssa cparasitic c=10f
xcw_vcm vcm vssa cparasitic c=40f
xcw_ib1 ib1 vssa cparasitic c=10f
xcw_ib2 ib2 vssa cparasitic c=10f
xcw_vbc vbc vssa cparasitic c=15f
xcw_x1p x1p vssa cparasitic c=15f
xcw_x1n x1n vssa cparasitic c=15f
xcw_x2p x2p vssa cparasitic c=20f
xcw_x2n x2n vssa cparasitic c=20f
xcw_p1 p1 vssa cparasitic c=10f
xcw_p1b p1b vssa cparasitic c=10f
xcw_p1d p1d vssa cparasitic c=10f
xcw_p1db p1db vssa cparasitic c=10f
xcw_p2 p2 vssa cparasitic c=10f
xcw_p2b p2b vssa cparasitic c=10f
xcw_p2d p2d vssa cparasitic c=10f
xcw_p2db p2db vssa cparasitic c=10f
xcw_d2_6 d2_6 vssa cparasitic c=10f
xcw_d2_5 d2_5 vssa cparasitic c=10f
xcw_d2_4 d2_4 vssa cparasitic c=10f
xcw_d2_3 d2_3 vssa cparasitic c=10f
xcw_d2_2 d2_2 vssa cparasitic c=10f
xcw_d2_1 d2_1 vssa cparasitic c=10f
xcw_d2_0 d2_0 vssa cparasitic c=10f
xcw_therm_6 therm_6 vssa cparasitic c=10f
xcw_therm_5 therm_5 vssa cparasitic c=10f
xcw_therm_4 therm_4 vssa cparasitic c=10f
xcw_therm_3 therm_3 vssa cparasitic c=10f
xcw_therm_2 therm_2 vssa cparasitic c=10f
xcw_therm_1 therm_1 vssa cparasitic c=10f
xcw_therm_0 therm_0 vssa cparasitic c=10f
xcw_tops tops vssa cparasitic c=10f
xcw_tops_b tops_b vssa cparasitic c=10f
xcw_bots bots vssa cparasitic c=10f
xcw_bots_b bots_b vssa cparasitic c=10f
xcw_topi topi vssa cparasitic c=10f
xcw_topi_b topi_b vssa cparasitic c=10f
xcw_boti boti vssa cparasitic c=10f
xcw_boti_b boti_b vssa cparasitic c=10f
xcw_dacp dacp vssa cparasitic c=10f
xcw_dacp_b dacp_b vssa cparasitic c=10f
xcw_dacn dacn vssa cparasitic c=10f
xcw_dacn_b dacn_b vssa cparasitic c=10f
xcw_dacs dacs vssa cparasitic c=10f
xcw_dacs_b dacs_b vssa cparasitic c=10f
xcw_rst rst vssa cparasitic c=10f
xcw_rst_b rst_b vssa cparasitic c=10f
xcw_t2s t2s vssa cparasitic c=10f
xcw_t2s_b t2s_b vssa cparasitic c=10f
xcw_b2s b2s vssa cparasitic c=10f
xcw_b2s_b b2s_b vssa cparasitic c=10f
xcw_t2i t2i vssa cparasitic c=10f
xcw_t2i_b t2i_b vssa cparasitic c=10f
xcw_b2i b2i vssa cparasitic c=10f
xcw_b2i_b b2i_b vssa cparasitic c=10f
xcw_dp2_0 dp2_0 vssa cparasitic c=10f
xcw_dp2_0_b dp2_0_b vssa cparasitic c=10f
xcw_dp2_1 dp2_1 vssa cparasitic c=10f
xcw_dp2_1_b dp2_1_b vssa cparasitic c=10f
xcw_dp2_2 dp2_2 vssa cparasitic c=10f
xcw_dp2_2_b dp2_2_b vssa cparasitic c=10f
xcw_dp2_3 dp2_3 vssa cparasitic c=10f
xcw_dp2_3_b dp2_3_b vssa cparasitic c=10f
xcw_dp2_4 dp2_4 vssa cparasitic c=10f
xcw_dp2_4_b dp2_4_b vssa cparasitic c=10f
xcw_dp2_5 dp2_5 vssa cparasitic c=10f
xcw_dp2_5_b dp2_5_b vssa cparasitic c=10f
xcw_dp2_6 dp2_6 vssa cparasitic c=10f
xcw_dp2_6_b dp2_6_b vssa cparasitic c=10f
xcw_dn2_0 dn2_0 vssa cparasitic c=10f
xcw_dn2_0_b dn2_0_b vssa cparasitic c=10f
xcw_dn2_1 dn2_1 vssa cparasitic c=10f
xcw_dn2_1_b dn2_1_b vssa cparasitic c=10f
xcw_dn2_2 dn2_2 vssa cparasitic c=10f
xcw_dn2_2_b dn2_2_b vssa cparasitic c=10f
xcw_dn2_3 dn2_3 vssa cparasitic c=10f
xcw_dn2_3_b dn2_3_b vssa cparasitic c=10f
xcw_dn2_4 dn2_4 vssa cparasitic c=10f
xcw_dn2_4_b dn2_4_b vssa cparasitic c=10f
xcw_dn2_5 dn2_5 vssa cparasitic c=10f
xcw_dn2_5_b dn2_5_b vssa cparasitic c=10f
xcw_dn2_6 dn2_6 vssa cparasitic c=10f
xcw_dn2_6_b dn2_6_b vssa cparasitic c=10f
xcw_ftop ftop vssa cparasitic c=10f
xcw_ftop_b ftop_b vssa cparasitic c=10f
xcw_fbot fbot vssa cparasitic c=10f
xcw_fbot_b fbot_b vssa cparasitic c=10f
xcw_ftap ftap vssa cparasitic c=10f
xcw_ftap_b ftap_b vssa cparasitic c=10f
xcw_fck fck vssa cparasitic c=10f
.ends adc_core
