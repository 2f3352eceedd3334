* ------------------------------------------------------------------------
* int1.spice  first integrator with sampling network and DAC1
* ------------------------------------------------------------------------

.subckt int1 vdda vssa vinp vinn vref vcm x1p x1n pd ib1 vbc p1 p1b p2 p2b
+ tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b
+ dacs dacs_b rst rst_b

* ------------------------------------------------------------------------
* OTA and CMFB
* ------------------------------------------------------------------------
* sump collects the P-side caps and drives x1p through ci1p, so it is the
* inverting input
xota   sumn  sump  x1p   x1n   cmc   ib1   vdda  vssa  pd    ota1
* The CMFB refreshes in phi1, while ota1 only holds x1: its p1 port takes
* phi2 and its p2 port phi1, so the charge sharing of its refresh caps stays
* out of the transfer (doc/failures/ota1-settling.md).
xcmfb  x1p   x1n   cmc   vcm   vbc   p2    p2b   p1    p1b   pd  vdda vssa cmfb_sc

* ------------------------------------------------------------------------
* integrating caps and reset
* ------------------------------------------------------------------------
xci1p  sump  x1p   cap_cmim w=100u l=100u
xci1n  sumn  x1n   cap_cmim w=100u l=100u

* plain reset at VCM, NMOS alone
xrstp  x1p   rst   sump  vssa  sg13_lv_nmos w=4u  l=0.13u
xrstn  x1n   rst   sumn  vssa  sg13_lv_nmos w=4u  l=0.13u

* ------------------------------------------------------------------------
* cap tops
* ------------------------------------------------------------------------
* small top switch to limit signal-dependent sampling charge
xtopsp tp    tops  vcm   vssa  sg13_lv_nmos w=2u  l=0.13u
xtopsn tn    tops  vcm   vssa  sg13_lv_nmos w=2u  l=0.13u

* 10u keeps the Ron pole of the 1.3 pF branch above 250 MHz at slow
xtopip tp    topi  sump  vssa  sg13_lv_nmos w=10u l=0.13u
xtopin tn    topi  sumn  vssa  sg13_lv_nmos w=10u l=0.13u

* ------------------------------------------------------------------------
* input caps, 5 x 100 fF a side
* ------------------------------------------------------------------------
xcinp1 tp    bp    cap_cmim w=8.11u l=8.11u
xcinp2 tp    bp    cap_cmim w=8.11u l=8.11u
xcinp3 tp    bp    cap_cmim w=8.11u l=8.11u
xcinp4 tp    bp    cap_cmim w=8.11u l=8.11u
xcinp5 tp    bp    cap_cmim w=8.11u l=8.11u
xcinn1 tn    bn    cap_cmim w=8.11u l=8.11u
xcinn2 tn    bn    cap_cmim w=8.11u l=8.11u
xcinn3 tn    bn    cap_cmim w=8.11u l=8.11u
xcinn4 tn    bn    cap_cmim w=8.11u l=8.11u
xcinn5 tn    bn    cap_cmim w=8.11u l=8.11u

* input switches and bottom short, bootstrapped
* A transmission gate has a dead band near mid-rail at slow. The pins reach
* 0 V to 1.05 V, where these stay under 0.81 kOhm at slow.
* 156 fF boot caps against the drawn gate and top nets (about 40 fF of
* wiring on 20 fF of devices). With 75 fF the bottom short did not close
* at slow with both plates near 0.8 V.
xbotsp vinp  bp    bots  bots_b  vdda  vssa  bootsw cb=10.15u
xbotsn vinn  bn    bots  bots_b  vdda  vssa  bootsw cb=10.15u
xboti  bp    bn    boti  boti_b  vdda  vssa  bootsw cb=10.15u

* ------------------------------------------------------------------------
* DAC1, 8 x 100 fF a side
* ------------------------------------------------------------------------
xcup1  tp    dp    cap_cmim w=8.11u l=8.11u
xcup2  tp    dp    cap_cmim w=8.11u l=8.11u
xcup3  tp    dp    cap_cmim w=8.11u l=8.11u
xcup4  tp    dp    cap_cmim w=8.11u l=8.11u
xcup5  tp    dp    cap_cmim w=8.11u l=8.11u
xcup6  tp    dp    cap_cmim w=8.11u l=8.11u
xcup7  tp    dp    cap_cmim w=8.11u l=8.11u
xcup8  tp    dp    cap_cmim w=8.11u l=8.11u
xcun1  tn    dn    cap_cmim w=8.11u l=8.11u
xcun2  tn    dn    cap_cmim w=8.11u l=8.11u
xcun3  tn    dn    cap_cmim w=8.11u l=8.11u
xcun4  tn    dn    cap_cmim w=8.11u l=8.11u
xcun5  tn    dn    cap_cmim w=8.11u l=8.11u
xcun6  tn    dn    cap_cmim w=8.11u l=8.11u
xcun7  tn    dn    cap_cmim w=8.11u l=8.11u
xcun8  tn    dn    cap_cmim w=8.11u l=8.11u

* bottoms to VSSA, NMOS alone
xdvsp  dp    dacp  vssa  vssa  sg13_lv_nmos w=4u  l=0.13u
xdvsn  dn    dacn  vssa  vssa  sg13_lv_nmos w=4u  l=0.13u

* bottoms to VREF
* 4 x the minimum gate: 5 kOhm at 0.5 V at slow
xdvrp  vref  dp    dacn  dacn_b  vdda  vssa  tg wn=8u wp=24u
xdvrn  vref  dn    dacp  dacp_b  vdda  vssa  tg wn=8u wp=24u

* bottoms shorted, near 0.25 V
xdacs  dp    dacs  dn    vssa  sg13_lv_nmos w=4u  l=0.13u

.ends int1
