* ------------------------------------------------------------------------
* phasegen.spice  non-overlapping two-phase clock generator
* ------------------------------------------------------------------------
.subckt phasegen clk en p1 p1b p1d p1db p2 p2b p2d p2db vdda vssa

* clock and enable inverters, small loads only
xmck_n clkb  clk   vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xmck_p clkb  clk   vdda  vdda  sg13_lv_pmos w=1u   l=0.13u
xmen_n enb   en    vssa  vssa  sg13_lv_nmos w=0.3u l=0.13u
xmen_p enb   en    vdda  vdda  sg13_lv_pmos w=0.6u l=0.13u

* phase 1 nor: clk low, phase 2 delayed low, enabled
* 2u PMOS in a stack of three against 0.5u NMOS, near-equal edges
xm1n_a n1    clk   vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xm1n_b n1    fb2r  vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xm1n_c n1    enb   vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xm1p_a n1sa  enb   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u
xm1p_b n1sb  fb2r  n1sa  vdda  sg13_lv_pmos w=2u   l=0.13u
xm1p_c n1    clk   n1sb  vdda  sg13_lv_pmos w=2u   l=0.13u

* phase 2 nor: clk high, phase 1 delayed low, enabled
xm2n_a n2    clkb  vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xm2n_b n2    fb1r  vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xm2n_c n2    enb   vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xm2p_a n2sa  enb   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u
xm2p_b n2sb  fb1r  n2sa  vdda  sg13_lv_pmos w=2u   l=0.13u
xm2p_c n2    clkb  n2sb  vdda  sg13_lv_pmos w=2u   l=0.13u

* phase 1 drivers
* 2u/4u drivers: the phase lines reach the latches, gates and both CMFBs
xm1bn  p1b   n1    vssa  vssa  sg13_lv_nmos w=2u   l=0.13u ng=2
xm1bp  p1b   n1    vdda  vdda  sg13_lv_pmos w=4u   l=0.13u ng=2
xm1xn  x1    n1    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xm1xp  x1    n1    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u
xm1dn  p1    x1    vssa  vssa  sg13_lv_nmos w=2u   l=0.13u ng=2
xm1dp  p1    x1    vdda  vdda  sg13_lv_pmos w=4u   l=0.13u ng=2

* phase 1 delayed copy
* long-channel stage into 15 fF sets the p1 to p1d delay
xm1sn  dl1   p1    vssa  vssa  sg13_lv_nmos w=0.3u l=0.5u
xm1sp  dl1   p1    vdda  vdda  sg13_lv_pmos w=0.6u l=0.5u
xc1s   dl1   vssa  cap_cmim w=3u l=3u
xm1en  p1d   dl1   vssa  vssa  sg13_lv_nmos w=1u   l=0.13u
xm1ep  p1d   dl1   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u
xm1fn  p1db  p1d   vssa  vssa  sg13_lv_nmos w=1u   l=0.13u
xm1fp  p1db  p1d   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u

* phase 2 drivers
xm2bn  p2b   n2    vssa  vssa  sg13_lv_nmos w=2u   l=0.13u ng=2
xm2bp  p2b   n2    vdda  vdda  sg13_lv_pmos w=4u   l=0.13u ng=2
xm2xn  x2    n2    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xm2xp  x2    n2    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u
xm2dn  p2    x2    vssa  vssa  sg13_lv_nmos w=2u   l=0.13u ng=2
xm2dp  p2    x2    vdda  vdda  sg13_lv_pmos w=4u   l=0.13u ng=2

* phase 2 delayed copy
xm2sn  dl2   p2    vssa  vssa  sg13_lv_nmos w=0.3u l=0.5u
xm2sp  dl2   p2    vdda  vdda  sg13_lv_pmos w=0.6u l=0.5u
xc2s   dl2   vssa  cap_cmim w=3u l=3u
xm2en  p2d   dl2   vssa  vssa  sg13_lv_nmos w=1u   l=0.13u
xm2ep  p2d   dl2   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u
xm2fn  p2db  p2d   vssa  vssa  sg13_lv_nmos w=1u   l=0.13u
xm2fp  p2db  p2d   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u

* non-overlap delay
* rppd and cmim rather than gates: the RC moves only 1.5x from ff to ss,
* which holds the gap above 2 ns at ff without eating the ss phase width
xr1f   p1d   fb1   vssa  rppd w=0.5u l=40u
xc1f   fb1   vssa  cap_cmim w=10.5u l=10.5u
xr2f   p2d   fb2   vssa  rppd w=0.5u l=40u
xc2f   fb2   vssa  cap_cmim w=10.5u l=10.5u

* restoring pairs on the delay outputs
* The slow RC tail must not drive a NOR input, which launches a whole phase. The pair alone
* does not keep ngspice from failing a step across that launch, so the convert bench also
* forces short steps there. The 0.3u/0.9u input stage trips within 5 mV of the NOR input that
* it replaces at every corner, so the gap keeps its corner tracking.
xm1rn  fb1i  fb1   vssa  vssa  sg13_lv_nmos w=0.3u l=0.13u
xm1rp  fb1i  fb1   vdda  vdda  sg13_lv_pmos w=0.9u l=0.13u
xm1sn2 fb1r  fb1i  vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xm1sp2 fb1r  fb1i  vdda  vdda  sg13_lv_pmos w=1u   l=0.13u
xm2rn  fb2i  fb2   vssa  vssa  sg13_lv_nmos w=0.3u l=0.13u
xm2rp  fb2i  fb2   vdda  vdda  sg13_lv_pmos w=0.9u l=0.13u
xm2sn2 fb2r  fb2i  vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xm2sp2 fb2r  fb2i  vdda  vdda  sg13_lv_pmos w=1u   l=0.13u

* wire load
xcw_clk  clk  vssa cparasitic c=3f
xcw_clkb clkb vssa cparasitic c=2f
xcw_en   en   vssa cparasitic c=2f
xcw_enb  enb  vssa cparasitic c=2f
xcw_n1   n1   vssa cparasitic c=2f
xcw_n2   n2   vssa cparasitic c=2f
xcw_n1sa n1sa vssa cparasitic c=1f
xcw_n1sb n1sb vssa cparasitic c=1f
xcw_n2sa n2sa vssa cparasitic c=1f
xcw_n2sb n2sb vssa cparasitic c=1f
xcw_x1   x1   vssa cparasitic c=1f
xcw_x2   x2   vssa cparasitic c=1f
xcw_dl1  dl1  vssa cparasitic c=1f
xcw_dl2  dl2  vssa cparasitic c=1f
xcw_fb1  fb1  vssa cparasitic c=2f
xcw_fb2  fb2  vssa cparasitic c=2f
xcw_fb1i fb1i vssa cparasitic c=1f
xcw_fb2i fb2i vssa cparasitic c=1f
xcw_fb1r fb1r vssa cparasitic c=1f
xcw_fb2r fb2r vssa cparasitic c=1f
xcw_p1   p1   vssa cparasitic c=20f
xcw_p1b  p1b  vssa cparasitic c=20f
xcw_p1d  p1d  vssa cparasitic c=10f
xcw_p1db p1db vssa cparasitic c=10f
xcw_p2   p2   vssa cparasitic c=20f
xcw_p2b  p2b  vssa cparasitic c=20f
xcw_p2d  p2d  vssa cparasitic c=10f
xcw_p2db p2db vssa cparasitic c=10f
.ends phasegen
