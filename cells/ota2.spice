* ------------------------------------------------------------------------
* ota2.spice  second-integrator two-stage Miller OTA
* ------------------------------------------------------------------------
.subckt ota2 inp inn outp outn cmc ib vdda vssa pd

* bias diode, 5 uA sunk by the bias block
* 8u/1u keeps the overdrive low, so the tail copy keeps headroom at 1.08 V
xmib   ib    ib    vdda  vdda  sg13_lv_pmos w=8u   l=1u  ng=2

* tail, 2 x ib
xmt    tail  ib    vdda  vdda  sg13_lv_pmos w=16u  l=1u  ng=4

* input pair
* 60u/1u: 60 um2 a device keeps the pair near 0.4 mV of the 0.5 mV offset
* budget, weak inversion at 5 uA a side
* The bulk is tied to the tail in its own well. With the bulk at vdda the
* body effect left the tail without headroom at slow, its current fell as
* the input common mode rose, and the output common mode ran away upward.
xm1p   d1p   inp   tail  tail  sg13_lv_pmos w=60u  l=1u  ng=12
xm1n   d1n   inn   tail  tail  sg13_lv_pmos w=60u  l=1u  ng=12

* ------------------------------------------------------------------------
* first-stage loads
* ------------------------------------------------------------------------
* Diode and cross halves as in ota1. Every half is a stack of four 6u/2u
* segments, 48 um2 and strong inversion for a small offset share. The
* second stage is one such segment, so it mirrors at the same length and
* the current ratio holds over the corners.
xm3a1  d1p   d1p   s3a1  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm3a2  s3a1  d1p   s3a2  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm3a3  s3a2  d1p   s3a3  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm3a4  s3a3  d1p   vssa  vssa  sg13_lv_nmos w=6u   l=2u  ng=1

xm3b1  d1p   d1n   s3b1  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm3b2  s3b1  d1n   s3b2  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm3b3  s3b2  d1n   s3b3  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm3b4  s3b3  d1n   vssa  vssa  sg13_lv_nmos w=6u   l=2u  ng=1

xm4a1  d1n   d1n   s4a1  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm4a2  s4a1  d1n   s4a2  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm4a3  s4a2  d1n   s4a3  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm4a4  s4a3  d1n   vssa  vssa  sg13_lv_nmos w=6u   l=2u  ng=1

xm4b1  d1n   d1p   s4b1  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm4b2  s4b1  d1p   s4b2  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm4b3  s4b2  d1p   s4b3  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm4b4  s4b3  d1p   vssa  vssa  sg13_lv_nmos w=6u   l=2u  ng=1

* ------------------------------------------------------------------------
* second stage and output loads
* ------------------------------------------------------------------------
* one load segment, 4 x 2.5 uA = 10 uA a side
xm5p   outp  d1p   vssa  vssa  sg13_lv_nmos w=6u   l=2u  ng=1
xm5n   outn  d1n   vssa  vssa  sg13_lv_nmos w=6u   l=2u  ng=1

* 4 copies of the 2u/1u vbc diode, 10 uA when cmc sits at vbc
xm6p   outp  cmc   vdda  vdda  sg13_lv_pmos w=8u   l=1u  ng=4
xm6n   outn  cmc   vdda  vdda  sg13_lv_pmos w=8u   l=1u  ng=4

* Miller compensation
* Set for beta = 1 in reset, which needs 0.63 pF and 42u for 45 deg at
* fast. A larger cap slows the transfer (beta near 0.22) past 0.1 % in the
* six windows at slow.
xccp   zp    outp  cap_cmim w=25u l=25u
xccn   zn    outn  cap_cmim w=25u l=25u
xrzp   d1p   zp    vssa  rppd w=0.5u l=42u
xrzn   d1n   zn    vssa  rppd w=0.5u l=42u

* ------------------------------------------------------------------------
* power-down
* ------------------------------------------------------------------------
* d1 is held low too, because the stacked loads leave it floating
xmpdn  pdb   pd    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xmpdp  pdb   pd    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u
xmoff  ib    pdb   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u
xmclp  outp  pd    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u
xmcln  outn  pd    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u
xmcdp  d1p   pd    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xmcdn  d1n   pd    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------
xcw_inp   inp   vssa  cparasitic c=5f
xcw_inn   inn   vssa  cparasitic c=5f
xcw_outp  outp  vssa  cparasitic c=8f
xcw_outn  outn  vssa  cparasitic c=8f
xcw_cmc   cmc   vssa  cparasitic c=4f
xcw_ib    ib    vssa  cparasitic c=3f
* tail carries the pair's own n-well, about 35 fF to the substrate
xcw_tail  tail  vssa  cparasitic c=40f
xcw_d1p   d1p   vssa  cparasitic c=5f
xcw_d1n   d1n   vssa  cparasitic c=5f
xcw_s3a1  s3a1  vssa  cparasitic c=0.5f
xcw_s3a2  s3a2  vssa  cparasitic c=0.5f
xcw_s3a3  s3a3  vssa  cparasitic c=0.5f
xcw_s3b1  s3b1  vssa  cparasitic c=0.5f
xcw_s3b2  s3b2  vssa  cparasitic c=0.5f
xcw_s3b3  s3b3  vssa  cparasitic c=0.5f
xcw_s4a1  s4a1  vssa  cparasitic c=0.5f
xcw_s4a2  s4a2  vssa  cparasitic c=0.5f
xcw_s4a3  s4a3  vssa  cparasitic c=0.5f
xcw_s4b1  s4b1  vssa  cparasitic c=0.5f
xcw_s4b2  s4b2  vssa  cparasitic c=0.5f
xcw_s4b3  s4b3  vssa  cparasitic c=0.5f
xcw_zp    zp    vssa  cparasitic c=1f
xcw_zn    zn    vssa  cparasitic c=1f
xcw_pd    pd    vssa  cparasitic c=2f
xcw_pdb   pdb   vssa  cparasitic c=1f
.ends ota2
