* ------------------------------------------------------------------------
* vcm.spice  0.7 VREF common-mode divider
* ------------------------------------------------------------------------
.subckt vcm vref vssa en vcm

* divider
* ten equal 4 kOhm units, 3 above vcm and 7 below: 8.4 kOhm Thevenin, 12.5 uA from VREF
xru1  vref  nt1   vssa rppd w=0.5u l=7.5u
xru2  nt1   nt2   vssa rppd w=0.5u l=7.5u
xru3  nt2   vcm   vssa rppd w=0.5u l=7.5u
xrl1  vcm   nb1   vssa rppd w=0.5u l=7.5u
xrl2  nb1   nb2   vssa rppd w=0.5u l=7.5u
xrl3  nb2   nb3   vssa rppd w=0.5u l=7.5u
xrl4  nb3   nb4   vssa rppd w=0.5u l=7.5u
xrl5  nb4   nb5   vssa rppd w=0.5u l=7.5u
xrl6  nb5   nb6   vssa rppd w=0.5u l=7.5u
xrl7  nb6   ncut  vssa rppd w=0.5u l=7.5u

* cut
* the switch sits at the VSSA end, where its 0.1 kOhm adds 0.1 % to the ratio
xmcut ncut  en    vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2

* decoupling
* 2 pF takes the common-mode kicks of the switched tops and keeps the wake time constant near 85 ns
xcdec vcm   vssa  cap_cmim w=35u l=35u

* wire load
xcw_vcm  vcm  vssa cparasitic c=40f
xcw_nt1  nt1  vssa cparasitic c=1f
xcw_nt2  nt2  vssa cparasitic c=1f
xcw_nb1  nb1  vssa cparasitic c=1f
xcw_nb2  nb2  vssa cparasitic c=1f
xcw_nb3  nb3  vssa cparasitic c=1f
xcw_nb4  nb4  vssa cparasitic c=1f
xcw_nb5  nb5  vssa cparasitic c=1f
xcw_nb6  nb6  vssa cparasitic c=1f
xcw_ncut ncut vssa cparasitic c=2f
.ends vcm
