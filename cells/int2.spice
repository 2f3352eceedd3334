* ------------------------------------------------------------------------
* int2.spice  second integrator with C21 sampling and DAC2
* ------------------------------------------------------------------------
.subckt int2 vdda vssa x1p x1n x2p x2n vref vcm pd ib2 vbc p1 p1b p2 p2b
+ t2s t2s_b b2s b2s_b t2i t2i_b b2i b2i_b
+ dp2_0 dp2_0_b dp2_1 dp2_1_b dp2_2 dp2_2_b dp2_3 dp2_3_b dp2_4 dp2_4_b
+ dp2_5 dp2_5_b dp2_6 dp2_6_b
+ dn2_0 dn2_0_b dn2_1 dn2_1_b dn2_2 dn2_2_b dn2_3 dn2_3_b dn2_4 dn2_4_b
+ dn2_5 dn2_5_b dn2_6 dn2_6_b rst rst_b

* ------------------------------------------------------------------------
* OTA and CMFB
* ------------------------------------------------------------------------
* sump collects the P-side caps and drives x2p through ci2p, so it is the
* inverting input
xota   sumn  sump  x2p   x2n   cmc   ib2   vdda  vssa  pd    ota2
xcmfb  x2p   x2n   cmc   vcm   vbc   p1    p1b   p2    p2b   pd  vdda vssa cmfb_sc

* ------------------------------------------------------------------------
* integrating caps and reset
* ------------------------------------------------------------------------
xci2p  sump  x2p   cap_cmim w=25.77u l=25.77u
xci2n  sumn  x2n   cap_cmim w=25.77u l=25.77u

* plain reset at VCM, NMOS alone
xrstp  x2p   rst   sump  vssa  sg13_lv_nmos w=2u  l=0.13u
xrstn  x2n   rst   sumn  vssa  sg13_lv_nmos w=2u  l=0.13u

* ------------------------------------------------------------------------
* cap tops, shared by C21 and DAC2
* ------------------------------------------------------------------------
xtopsp tp    t2s   vcm   vssa  sg13_lv_nmos w=2u  l=0.13u
xtopsn tn    t2s   vcm   vssa  sg13_lv_nmos w=2u  l=0.13u

* 8u keeps the Ron pole of the 3.3 pF branch near 100 MHz at slow
xtopip tp    t2i   sump  vssa  sg13_lv_nmos w=8u  l=0.13u
xtopin tn    t2i   sumn  vssa  sg13_lv_nmos w=8u  l=0.13u

* ------------------------------------------------------------------------
* C21, 1.875 pF a side
* ------------------------------------------------------------------------
xc21p  tp    bp    cap_cmim w=35.3u l=35.3u
xc21n  tn    bn    cap_cmim w=35.3u l=35.3u

* sampling of x1, bootstrapped
* x1 reaches 0.1 V to 0.6 V a side, where a transmission gate runs out of
* drive at slow and its resistance depends on the level.
xb2sp  x1p   bp    b2s   b2s_b  vdda  vssa  bootsw
xb2sn  x1n   bn    b2s   b2s_b  vdda  vssa  bootsw
xb2i   bp    bn    b2i   b2i_b  vdda  vssa  tg wn=8u wp=24u

* ------------------------------------------------------------------------
* DAC2, 7 pairs of 200 fF
* ------------------------------------------------------------------------
* the VSSA side needs only an NMOS, the VREF side a minimum gate. It has
* 28.7 kOhm at 0.5 V at slow, so 200 fF reaches 1e-4 in about 53 ns, which
* leaves almost no margin in the 56 ns phase there
xcdp0  tp     dacp0  cap_cmim w=11.49u l=11.49u
xcdn0  tn     dacn0  cap_cmim w=11.49u l=11.49u
xmdpp0 dacp0 dp2_0  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xsdnp0 dacp0 vref    dn2_0 dn2_0_b vdda vssa tg wn=2u wp=6u
xsdpn0 dacn0 vref    dp2_0 dp2_0_b vdda vssa tg wn=2u wp=6u
xmdnn0 dacn0 dn2_0  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xmdsh0 dacp0 b2i     dacn0 vssa  sg13_lv_nmos w=2u l=0.13u

xcdp1  tp     dacp1  cap_cmim w=11.49u l=11.49u
xcdn1  tn     dacn1  cap_cmim w=11.49u l=11.49u
xmdpp1 dacp1 dp2_1  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xsdnp1 dacp1 vref    dn2_1 dn2_1_b vdda vssa tg wn=2u wp=6u
xsdpn1 dacn1 vref    dp2_1 dp2_1_b vdda vssa tg wn=2u wp=6u
xmdnn1 dacn1 dn2_1  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xmdsh1 dacp1 b2i     dacn1 vssa  sg13_lv_nmos w=2u l=0.13u

xcdp2  tp     dacp2  cap_cmim w=11.49u l=11.49u
xcdn2  tn     dacn2  cap_cmim w=11.49u l=11.49u
xmdpp2 dacp2 dp2_2  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xsdnp2 dacp2 vref    dn2_2 dn2_2_b vdda vssa tg wn=2u wp=6u
xsdpn2 dacn2 vref    dp2_2 dp2_2_b vdda vssa tg wn=2u wp=6u
xmdnn2 dacn2 dn2_2  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xmdsh2 dacp2 b2i     dacn2 vssa  sg13_lv_nmos w=2u l=0.13u

xcdp3  tp     dacp3  cap_cmim w=11.49u l=11.49u
xcdn3  tn     dacn3  cap_cmim w=11.49u l=11.49u
xmdpp3 dacp3 dp2_3  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xsdnp3 dacp3 vref    dn2_3 dn2_3_b vdda vssa tg wn=2u wp=6u
xsdpn3 dacn3 vref    dp2_3 dp2_3_b vdda vssa tg wn=2u wp=6u
xmdnn3 dacn3 dn2_3  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xmdsh3 dacp3 b2i     dacn3 vssa  sg13_lv_nmos w=2u l=0.13u

xcdp4  tp     dacp4  cap_cmim w=11.49u l=11.49u
xcdn4  tn     dacn4  cap_cmim w=11.49u l=11.49u
xmdpp4 dacp4 dp2_4  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xsdnp4 dacp4 vref    dn2_4 dn2_4_b vdda vssa tg wn=2u wp=6u
xsdpn4 dacn4 vref    dp2_4 dp2_4_b vdda vssa tg wn=2u wp=6u
xmdnn4 dacn4 dn2_4  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xmdsh4 dacp4 b2i     dacn4 vssa  sg13_lv_nmos w=2u l=0.13u

xcdp5  tp     dacp5  cap_cmim w=11.49u l=11.49u
xcdn5  tn     dacn5  cap_cmim w=11.49u l=11.49u
xmdpp5 dacp5 dp2_5  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xsdnp5 dacp5 vref    dn2_5 dn2_5_b vdda vssa tg wn=2u wp=6u
xsdpn5 dacn5 vref    dp2_5 dp2_5_b vdda vssa tg wn=2u wp=6u
xmdnn5 dacn5 dn2_5  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xmdsh5 dacp5 b2i     dacn5 vssa  sg13_lv_nmos w=2u l=0.13u

xcdp6  tp     dacp6  cap_cmim w=11.49u l=11.49u
xcdn6  tn     dacn6  cap_cmim w=11.49u l=11.49u
xmdpp6 dacp6 dp2_6  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xsdnp6 dacp6 vref    dn2_6 dn2_6_b vdda vssa tg wn=2u wp=6u
xsdpn6 dacn6 vref    dp2_6 dp2_6_b vdda vssa tg wn=2u wp=6u
xmdnn6 dacn6 dn2_6  vssa   vssa  sg13_lv_nmos w=1u l=0.13u
xmdsh6 dacp6 b2i     dacn6 vssa  sg13_lv_nmos w=2u l=0.13u

* ------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------
xcw_x1p   x1p   vssa  cparasitic c=10f
xcw_x1n   x1n   vssa  cparasitic c=10f
xcw_x2p   x2p   vssa  cparasitic c=10f
xcw_x2n   x2n   vssa  cparasitic c=10f
xcw_sump  sump  vssa  cparasitic c=5f
xcw_sumn  sumn  vssa  cparasitic c=5f
xcw_tp    tp    vssa  cparasitic c=8f
xcw_tn    tn    vssa  cparasitic c=8f
xcw_bp    bp    vssa  cparasitic c=4f
xcw_bn    bn    vssa  cparasitic c=4f
xcw_cmc   cmc   vssa  cparasitic c=3f
xcw_vcm   vcm   vssa  cparasitic c=5f
xcw_vref  vref  vssa  cparasitic c=8f
xcw_ib2   ib2   vssa  cparasitic c=5f
xcw_vbc   vbc   vssa  cparasitic c=5f
xcw_pd    pd    vssa  cparasitic c=2f
xcw_t2s   t2s   vssa  cparasitic c=3f
xcw_t2i   t2i   vssa  cparasitic c=4f
xcw_b2s   b2s   vssa  cparasitic c=4f
xcw_b2s_b b2s_b vssa  cparasitic c=4f
xcw_b2i   b2i   vssa  cparasitic c=6f
xcw_b2i_b b2i_b vssa  cparasitic c=3f
xcw_rst   rst   vssa  cparasitic c=3f
xcw_dacp0 dacp0 vssa  cparasitic c=1f
xcw_dacn0 dacn0 vssa  cparasitic c=1f
xcw_dacp1 dacp1 vssa  cparasitic c=1f
xcw_dacn1 dacn1 vssa  cparasitic c=1f
xcw_dacp2 dacp2 vssa  cparasitic c=1f
xcw_dacn2 dacn2 vssa  cparasitic c=1f
xcw_dacp3 dacp3 vssa  cparasitic c=1f
xcw_dacn3 dacn3 vssa  cparasitic c=1f
xcw_dacp4 dacp4 vssa  cparasitic c=1f
xcw_dacn4 dacn4 vssa  cparasitic c=1f
xcw_dacp5 dacp5 vssa  cparasitic c=1f
xcw_dacn5 dacn5 vssa  cparasitic c=1f
xcw_dacp6 dacp6 vssa  cparasitic c=1f
xcw_dacn6 dacn6 vssa  cparasitic c=1f
.ends int2
