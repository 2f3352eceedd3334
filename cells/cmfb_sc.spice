* ------------------------------------------------------------------------
* cmfb_sc.spice  switched-capacitor common-mode feedback
* ------------------------------------------------------------------------
.subckt cmfb_sc outp outn cmc vcm vbc p1 p1b p2 p2b pd vdda vssa

* sense caps, always across output and cmc
xcsp   outp  cmc   cap_cmim w=8.11u l=8.11u
xcsn   outn  cmc   cap_cmim w=8.11u l=8.11u

* refresh caps, charged to vcm and vbc in p1, across the sense caps in p2
* Cr equal to Cs halves the common-mode error every cycle
xcrp   rop   rcp   cap_cmim w=8.11u l=8.11u
xcrn   ron   rcn   cap_cmim w=8.11u l=8.11u

* VCM side, NMOS alone
xm1p   rop   p1    vcm   vssa  sg13_lv_nmos w=0.5u l=0.13u
xm1n   ron   p1    vcm   vssa  sg13_lv_nmos w=0.5u l=0.13u

* output side swings up to 0.55 V with the integrator, where a lone 0.5u NMOS
* no longer follows at slow, so these are small transmission gates
xtg2p  rop   outp  p2    p2b   vdda  vssa  tg wn=0.5u wp=1.5u
xtg2n  ron   outn  p2    p2b   vdda  vssa  tg wn=0.5u wp=1.5u

* cmc side, vbc runs from 0.55 V at slow to 0.83 V at fast
* 2u/4u stays under 50 kOhm at slow, where a 0.5u/1u gate reaches 280 kOhm
xtg3p  rcp   vbc   p1    p1b   vdda  vssa  tg wn=2u wp=4u
xtg4p  rcp   cmc   p2    p2b   vdda  vssa  tg wn=2u wp=4u
xtg3n  rcn   vbc   p1    p1b   vdda  vssa  tg wn=2u wp=4u
xtg4n  rcn   cmc   p2    p2b   vdda  vssa  tg wn=2u wp=4u

* power-down, cmc to vdda so the output loads are off
xmpdn  pdb   pd    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xmpdp  pdb   pd    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u
xmoff  cmc   pdb   vdda  vdda  sg13_lv_pmos w=1u   l=0.13u

* wire loads
xcw_outp  outp  vssa  cparasitic c=3f
xcw_outn  outn  vssa  cparasitic c=3f
xcw_cmc   cmc   vssa  cparasitic c=5f
xcw_vcm   vcm   vssa  cparasitic c=3f
xcw_vbc   vbc   vssa  cparasitic c=3f
xcw_rop   rop   vssa  cparasitic c=1f
xcw_ron   ron   vssa  cparasitic c=1f
xcw_rcp   rcp   vssa  cparasitic c=1f
xcw_rcn   rcn   vssa  cparasitic c=1f
xcw_p1    p1    vssa  cparasitic c=2f
xcw_p1b   p1b   vssa  cparasitic c=2f
xcw_p2    p2    vssa  cparasitic c=2f
xcw_p2b   p2b   vssa  cparasitic c=2f
xcw_pd    pd    vssa  cparasitic c=1f
xcw_pdb   pdb   vssa  cparasitic c=1f
.ends cmfb_sc
