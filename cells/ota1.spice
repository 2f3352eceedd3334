* ------------------------------------------------------------------------
* ota1.spice  first-integrator two-stage Miller OTA
* ------------------------------------------------------------------------
.subckt ota1 inp inn outp outn cmc ib vdda vssa pd

* bias diode, sunk by the bias block
* l=2u as the tail, so the 10:1 copy holds at the tail's 0.23 V at slow
xmib   ib    ib    vdda  vdda  sg13_lv_pmos w=24u  l=2u  ng=3

* tail, 10 x ib
* wide, so it saturates at 0.12 V and keeps 0.1 V of margin at slow
xmt    tail  ib    vdda  vdda  sg13_lv_pmos w=240u l=2u  ng=30

* input pair
* 160u/1u sits in weak inversion (gm/I near 24 at slow), so the loads and
* the flicker refer small, and 160 um2 gives 0.17 mV of offset a side
xm1p   d1p   inp   tail  vdda  sg13_lv_pmos w=160u l=1u  ng=32
xm1n   d1n   inn   tail  vdda  sg13_lv_pmos w=160u l=1u  ng=32

* first-stage loads, fixed part, 3 x ib a side
* Current sources with their gates off d1, so d1 carries only m5. l=3u
* and 200 um2 keep their offset and flicker share under the pair's.
xmlb   vlf   ib    vdda  vdda  sg13_lv_pmos w=8u   l=2u  ng=1
xmlfd  vlf   vlf   vssa  vssa  sg13_lv_nmos w=7.5u l=3u  ng=1
xmlfp  d1p   vlf   vssa  vssa  sg13_lv_nmos w=67.5u l=3u ng=9
xmlfn  d1n   vlf   vssa  vssa  sg13_lv_nmos w=67.5u l=3u ng=9

* first-stage loads, common-mode part, 1.9 x ib a side at cmc = vbc
* 3.8 copies of the 2u/1u vbc diode feed a mirror of twice their current.
* With the fixed part the loads take 4.9 of the 5 x ib of each pair half,
* so the CMFB holds cmc a little under vbc and the output common mode under
* VCM, most at fast; the wake bench takes a common-mode loop as working
* within 30 mV of VCM (doc/failures/ota1-settling.md).
xmcc   vlc   cmc   vdda  vdda  sg13_lv_pmos w=7.6u l=1u  ng=4
xmlcd  vlc   vlc   vssa  vssa  sg13_lv_nmos w=22.5u l=3u ng=3
xmlcp  d1p   vlc   vssa  vssa  sg13_lv_nmos w=45u  l=3u  ng=6
xmlcn  d1n   vlc   vssa  vssa  sg13_lv_nmos w=45u  l=3u  ng=6

* second stage
* 80u/1u keeps its output resistance at the bottom of the swing (x1n at
* 0.18 V with x1 at 0.34 V), where ota1's gain sets the transfer's settling
* error; its 80 um2 of gate on d1 lowers the second pole, which the Miller
* caps below take into account
xm5p   outp  d1p   vssa  vssa  sg13_lv_nmos w=80u  l=1u    ng=8
xm5n   outn  d1n   vssa  vssa  sg13_lv_nmos w=80u  l=1u    ng=8

* output loads, driven by the CMFB
* 40 copies of the 2u/1u vbc diode, 10 x ib a side when cmc sits at vbc
xm6p   outp  cmc   vdda  vdda  sg13_lv_pmos w=80u  l=1u  ng=40
xm6n   outn  cmc   vdda  vdda  sg13_lv_pmos w=80u  l=1u  ng=40

* Miller compensation
* 2.1 pF keeps the phi2 margin over 60 deg at fast with m5's gate on d1,
* with 30 uA of slew current a side at slow. rz of 1.6 kOhm places the zero
* near the output pole; 1.1 kOhm and 2.1 kOhm both lose margin at fast.
xccp   zp    outp  cap_cmim w=38u l=38u
xccn   zn    outn  cap_cmim w=38u l=38u
xrzp   d1p   zp    vssa  rppd w=1u l=6u
xrzn   d1n   zn    vssa  rppd w=1u l=6u

* power-down
* d1 is held low, because its loads alone leave it floating when cold
xmpdn  pdb   pd    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xmpdp  pdb   pd    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u
xmoff  ib    pdb   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u
xmclp  outp  pd    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u
xmcln  outn  pd    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u
xmcdp  d1p   pd    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xmcdn  d1n   pd    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u

* wire loads
xcw_inp   inp   vssa  cparasitic c=8f
xcw_inn   inn   vssa  cparasitic c=8f
xcw_outp  outp  vssa  cparasitic c=10f
xcw_outn  outn  vssa  cparasitic c=10f
xcw_cmc   cmc   vssa  cparasitic c=5f
xcw_ib    ib    vssa  cparasitic c=8f
xcw_tail  tail  vssa  cparasitic c=10f
xcw_d1p   d1p   vssa  cparasitic c=8f
xcw_d1n   d1n   vssa  cparasitic c=8f
xcw_vlf   vlf   vssa  cparasitic c=5f
xcw_vlc   vlc   vssa  cparasitic c=5f
xcw_zp    zp    vssa  cparasitic c=2f
xcw_zn    zn    vssa  cparasitic c=2f
xcw_pd    pd    vssa  cparasitic c=3f
xcw_pdb   pdb   vssa  cparasitic c=2f
.ends ota1
