* ------------------------------------------------------------------------
* flash.spice  seven-comparator flash quantizer on the ladder
* ------------------------------------------------------------------------
.subckt flash x2p x2n vref vcm vdda vssa pd therm_6 therm_5 therm_4 therm_3
+ therm_2 therm_1 therm_0 ftop ftop_b fbot fbot_b ftap ftap_b fck

* ladder enable
xmen_n  en  pd  vssa  vssa  sg13_lv_nmos w=0.3u l=0.13u ng=1
xmen_p  en  pd  vdda  vdda  sg13_lv_pmos w=0.6u l=0.13u ng=1

* ladder
xladder vref vssa en tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 ladder

* tap decoupling
* The ladder is 50 kOhm at mid-tap and its slowest mode is near 10 ns, so
* without these the fire kicks the floating tops through the taps and
* swaps 10 mV decisions. 2 pF holds the x2-dependent tap kick under 4 mV.
xcd_tap4   tap4   vssa  cap_cmim w=36.5u l=36.5u
xcd_tap6   tap6   vssa  cap_cmim w=36.5u l=36.5u
xcd_tap8   tap8   vssa  cap_cmim w=36.5u l=36.5u
xcd_tap10  tap10  vssa  cap_cmim w=36.5u l=36.5u
xcd_tap12  tap12  vssa  cap_cmim w=36.5u l=36.5u
xcd_tap14  tap14  vssa  cap_cmim w=36.5u l=36.5u
xcd_tap16  tap16  vssa  cap_cmim w=36.5u l=36.5u

* ---- comparator 0, threshold -300 mV, taps 4 and 16 ---------------------
* 100 fF against about 15 fF of comparator input keeps alpha near 0.85
xcs_p0   top_p0  bot_p0  cap_cmim w=8.11u l=8.11u
xcs_n0   top_n0  bot_n0  cap_cmim w=8.11u l=8.11u
* top switches see only VCM, so a small NMOS alone
xmt_p0   top_p0  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt_n0   top_n0  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
* x2 spans 0.15 to 0.55 V a side, where a 1u/2u gate left 9 mV of the
* old tap level on the bottoms at slow
xsb_p0   bot_p0  x2p  fbot fbot_b vdda vssa tg wn=2u wp=6u
xsb_n0   bot_n0  x2n  fbot fbot_b vdda vssa tg wn=2u wp=6u
* taps are 0.1 to 0.4 V, so NMOS alone. Width grows with the tap level for
* equal Ron at slow, because the fire kick through unequal Ron on the two
* taps of one comparator moved the outer thresholds by 8 mV.
xmb_p0   bot_p0  ftap  tap4  vssa  sg13_lv_nmos w=4u l=0.13u ng=1
xmb_n0   bot_n0  ftap  tap16  vssa  sg13_lv_nmos w=11u l=0.13u ng=1
xcmp0    top_p0  top_n0  fck  therm_0  thermb_0  vdda  vssa  sacmp

* ---- comparator 1, threshold -200 mV, taps 6 and 14 ---------------------
xcs_p1   top_p1  bot_p1  cap_cmim w=8.11u l=8.11u
xcs_n1   top_n1  bot_n1  cap_cmim w=8.11u l=8.11u
xmt_p1   top_p1  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt_n1   top_n1  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb_p1   bot_p1  x2p  fbot fbot_b vdda vssa tg wn=2u wp=6u
xsb_n1   bot_n1  x2n  fbot fbot_b vdda vssa tg wn=2u wp=6u
xmb_p1   bot_p1  ftap  tap6  vssa  sg13_lv_nmos w=4.5u l=0.13u ng=1
xmb_n1   bot_n1  ftap  tap14  vssa  sg13_lv_nmos w=8.5u l=0.13u ng=1
xcmp1    top_p1  top_n1  fck  therm_1  thermb_1  vdda  vssa  sacmp

* ---- comparator 2, threshold -100 mV, taps 8 and 12 ---------------------
xcs_p2   top_p2  bot_p2  cap_cmim w=8.11u l=8.11u
xcs_n2   top_n2  bot_n2  cap_cmim w=8.11u l=8.11u
xmt_p2   top_p2  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt_n2   top_n2  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb_p2   bot_p2  x2p  fbot fbot_b vdda vssa tg wn=2u wp=6u
xsb_n2   bot_n2  x2n  fbot fbot_b vdda vssa tg wn=2u wp=6u
xmb_p2   bot_p2  ftap  tap8  vssa  sg13_lv_nmos w=5u l=0.13u ng=1
xmb_n2   bot_n2  ftap  tap12  vssa  sg13_lv_nmos w=7u l=0.13u ng=1
xcmp2    top_p2  top_n2  fck  therm_2  thermb_2  vdda  vssa  sacmp

* ---- comparator 3, threshold 0 mV, taps 10 and 10 ---------------------
xcs_p3   top_p3  bot_p3  cap_cmim w=8.11u l=8.11u
xcs_n3   top_n3  bot_n3  cap_cmim w=8.11u l=8.11u
xmt_p3   top_p3  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt_n3   top_n3  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb_p3   bot_p3  x2p  fbot fbot_b vdda vssa tg wn=2u wp=6u
xsb_n3   bot_n3  x2n  fbot fbot_b vdda vssa tg wn=2u wp=6u
xmb_p3   bot_p3  ftap  tap10  vssa  sg13_lv_nmos w=6u l=0.13u ng=1
xmb_n3   bot_n3  ftap  tap10  vssa  sg13_lv_nmos w=6u l=0.13u ng=1
xcmp3    top_p3  top_n3  fck  therm_3  thermb_3  vdda  vssa  sacmp

* ---- comparator 4, threshold 100 mV, taps 12 and 8 ---------------------
xcs_p4   top_p4  bot_p4  cap_cmim w=8.11u l=8.11u
xcs_n4   top_n4  bot_n4  cap_cmim w=8.11u l=8.11u
xmt_p4   top_p4  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt_n4   top_n4  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb_p4   bot_p4  x2p  fbot fbot_b vdda vssa tg wn=2u wp=6u
xsb_n4   bot_n4  x2n  fbot fbot_b vdda vssa tg wn=2u wp=6u
xmb_p4   bot_p4  ftap  tap12  vssa  sg13_lv_nmos w=7u l=0.13u ng=1
xmb_n4   bot_n4  ftap  tap8  vssa  sg13_lv_nmos w=5u l=0.13u ng=1
xcmp4    top_p4  top_n4  fck  therm_4  thermb_4  vdda  vssa  sacmp

* ---- comparator 5, threshold 200 mV, taps 14 and 6 ---------------------
xcs_p5   top_p5  bot_p5  cap_cmim w=8.11u l=8.11u
xcs_n5   top_n5  bot_n5  cap_cmim w=8.11u l=8.11u
xmt_p5   top_p5  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt_n5   top_n5  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb_p5   bot_p5  x2p  fbot fbot_b vdda vssa tg wn=2u wp=6u
xsb_n5   bot_n5  x2n  fbot fbot_b vdda vssa tg wn=2u wp=6u
xmb_p5   bot_p5  ftap  tap14  vssa  sg13_lv_nmos w=8.5u l=0.13u ng=1
xmb_n5   bot_n5  ftap  tap6  vssa  sg13_lv_nmos w=4.5u l=0.13u ng=1
xcmp5    top_p5  top_n5  fck  therm_5  thermb_5  vdda  vssa  sacmp

* ---- comparator 6, threshold 300 mV, taps 16 and 4 ---------------------
xcs_p6   top_p6  bot_p6  cap_cmim w=8.11u l=8.11u
xcs_n6   top_n6  bot_n6  cap_cmim w=8.11u l=8.11u
xmt_p6   top_p6  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt_n6   top_n6  ftop  vcm    vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb_p6   bot_p6  x2p  fbot fbot_b vdda vssa tg wn=2u wp=6u
xsb_n6   bot_n6  x2n  fbot fbot_b vdda vssa tg wn=2u wp=6u
xmb_p6   bot_p6  ftap  tap16  vssa  sg13_lv_nmos w=11u l=0.13u ng=1
xmb_n6   bot_n6  ftap  tap4  vssa  sg13_lv_nmos w=4u l=0.13u ng=1
xcmp6    top_p6  top_n6  fck  therm_6  thermb_6  vdda  vssa  sacmp

* wire load
xcw_x2p     x2p     vssa  cparasitic c=10f
xcw_x2n     x2n     vssa  cparasitic c=10f
xcw_vcm     vcm     vssa  cparasitic c=5f
xcw_vref    vref    vssa  cparasitic c=5f
xcw_pd      pd      vssa  cparasitic c=2f
xcw_en      en      vssa  cparasitic c=2f
xcw_ftop    ftop    vssa  cparasitic c=8f
xcw_ftop_b  ftop_b  vssa  cparasitic c=2f
xcw_fbot    fbot    vssa  cparasitic c=8f
xcw_fbot_b  fbot_b  vssa  cparasitic c=8f
xcw_ftap    ftap    vssa  cparasitic c=8f
xcw_ftap_b  ftap_b  vssa  cparasitic c=2f
xcw_fck     fck     vssa  cparasitic c=8f
xcw_top_p0   top_p0   vssa  cparasitic c=1f
xcw_top_n0   top_n0   vssa  cparasitic c=1f
xcw_bot_p0   bot_p0   vssa  cparasitic c=2f
xcw_bot_n0   bot_n0   vssa  cparasitic c=2f
xcw_therm_0  therm_0  vssa  cparasitic c=3f
xcw_thermb_0 thermb_0 vssa  cparasitic c=0.5f
xcw_top_p1   top_p1   vssa  cparasitic c=1f
xcw_top_n1   top_n1   vssa  cparasitic c=1f
xcw_bot_p1   bot_p1   vssa  cparasitic c=2f
xcw_bot_n1   bot_n1   vssa  cparasitic c=2f
xcw_therm_1  therm_1  vssa  cparasitic c=3f
xcw_thermb_1 thermb_1 vssa  cparasitic c=0.5f
xcw_top_p2   top_p2   vssa  cparasitic c=1f
xcw_top_n2   top_n2   vssa  cparasitic c=1f
xcw_bot_p2   bot_p2   vssa  cparasitic c=2f
xcw_bot_n2   bot_n2   vssa  cparasitic c=2f
xcw_therm_2  therm_2  vssa  cparasitic c=3f
xcw_thermb_2 thermb_2 vssa  cparasitic c=0.5f
xcw_top_p3   top_p3   vssa  cparasitic c=1f
xcw_top_n3   top_n3   vssa  cparasitic c=1f
xcw_bot_p3   bot_p3   vssa  cparasitic c=2f
xcw_bot_n3   bot_n3   vssa  cparasitic c=2f
xcw_therm_3  therm_3  vssa  cparasitic c=3f
xcw_thermb_3 thermb_3 vssa  cparasitic c=0.5f
xcw_top_p4   top_p4   vssa  cparasitic c=1f
xcw_top_n4   top_n4   vssa  cparasitic c=1f
xcw_bot_p4   bot_p4   vssa  cparasitic c=2f
xcw_bot_n4   bot_n4   vssa  cparasitic c=2f
xcw_therm_4  therm_4  vssa  cparasitic c=3f
xcw_thermb_4 thermb_4 vssa  cparasitic c=0.5f
xcw_top_p5   top_p5   vssa  cparasitic c=1f
xcw_top_n5   top_n5   vssa  cparasitic c=1f
xcw_bot_p5   bot_p5   vssa  cparasitic c=2f
xcw_bot_n5   bot_n5   vssa  cparasitic c=2f
xcw_therm_5  therm_5  vssa  cparasitic c=3f
xcw_thermb_5 thermb_5 vssa  cparasitic c=0.5f
xcw_top_p6   top_p6   vssa  cparasitic c=1f
xcw_top_n6   top_n6   vssa  cparasitic c=1f
xcw_bot_p6   bot_p6   vssa  cparasitic c=2f
xcw_bot_n6   bot_n6   vssa  cparasitic c=2f
xcw_therm_6  therm_6  vssa  cparasitic c=3f
xcw_thermb_6 thermb_6 vssa  cparasitic c=0.5f
.ends flash
