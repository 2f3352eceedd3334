* ------------------------------------------------------------------------
* bias.spice  beta-multiplier bias with start-up
* ------------------------------------------------------------------------
.subckt bias vdda vssa pd ib1 ib2 vbc

* core
* 0.5u/1u fingers throughout so every mirror ratio is a finger count.
* l=1u keeps the output currents within a few % over the OTA diode levels.
xmn1  vbn  vbn  vssa  vssa  sg13_lv_nmos w=4u  l=1u ng=8
* 4x the diode: sets the gate-source difference across rs
xmn2  vbp  vbn  src   vssa  sg13_lv_nmos w=16u l=1u ng=32
* 8u/1u keeps VSG near 0.5 V at typical, leaving VBN headroom at 1.08 V
xmp1  vbn  vbp  vdda  vdda  sg13_lv_pmos w=8u  l=1u ng=4
xmp2  vbp  vbp  vdda  vdda  sg13_lv_pmos w=8u  l=1u ng=4
* 17.5u (35 squares) sets 10 uA at typical. gm then tracks 1/R over temperature
xrs   src  vssa vssa  rppd  w=0.5u l=17.5u

* outputs, 8, 4 and 2 fingers for 10, 5 and 2.5 uA
xmib1 ib1  vbn  vssa  vssa  sg13_lv_nmos w=4u  l=1u ng=8
xmib2 ib2  vbn  vssa  vssa  sg13_lv_nmos w=2u  l=1u ng=4
xmbcn vbc  vbn  vssa  vssa  sg13_lv_nmos w=1u  l=1u ng=2
* the common-mode reference diode that every CMC device copies
xmbcp vbc  vbc  vdda  vdda  sg13_lv_pmos w=2u  l=1u

* start-up
* four 0.15u/20u in series: the pull-up only has to beat leakage, and it
* stays on once the core is up, so it is made as weak as possible
xmsu1 arm  vbn  su1   vdda  sg13_lv_pmos w=0.15u l=20u
xmsu2 su1  vbn  su2   vdda  sg13_lv_pmos w=0.15u l=20u
xmsu3 su2  vbn  su3   vdda  sg13_lv_pmos w=0.15u l=20u
xmsu4 su3  vbn  vdda  vdda  sg13_lv_pmos w=0.15u l=20u
* the detector pull-down is 1/8 of the diode, about 30x the pull-up at fast
xmsd  arm  vbn  vssa  vssa  sg13_lv_nmos w=0.5u  l=1u
* short 0.5u/0.5u device pulls VBP well past the point where the loop takes over
xmss  vbp  arm  sst   vssa  sg13_lv_nmos w=0.5u  l=0.5u
* the start-up path is cut in power-down so that arm can wait there armed
xmsg  sst  pdb  vbn   vssa  sg13_lv_nmos w=0.5u  l=0.13u

* power-down, minimum devices that only hold static levels
* arm is held high, so the start-up acts at once when pd falls
xminp pdb  pd   vdda  vdda  sg13_lv_pmos w=0.3u l=0.13u
xminn pdb  pd   vssa  vssa  sg13_lv_nmos w=0.15u l=0.13u
xmpdn vbn  pd   vssa  vssa  sg13_lv_nmos w=0.3u l=0.13u
xmpda arm  pdb  vdda  vdda  sg13_lv_pmos w=0.3u l=0.13u
xmpdp vbp  pdb  vdda  vdda  sg13_lv_pmos w=0.3u l=0.13u
xmpdc vbc  pdb  vdda  vdda  sg13_lv_pmos w=0.3u l=0.13u

* wire load
xcw_vbn vbn  vssa cparasitic c=5f
xcw_vbp vbp  vssa cparasitic c=3f
xcw_src src  vssa cparasitic c=2f
xcw_vbc vbc  vssa cparasitic c=10f
xcw_ib1 ib1  vssa cparasitic c=10f
xcw_ib2 ib2  vssa cparasitic c=10f
xcw_arm arm  vssa cparasitic c=1f
xcw_sst sst  vssa cparasitic c=1f
xcw_su1 su1  vssa cparasitic c=1f
xcw_su2 su2  vssa cparasitic c=1f
xcw_su3 su3  vssa cparasitic c=1f
xcw_pdb pdb  vssa cparasitic c=1f
.ends bias
