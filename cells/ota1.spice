* ------------------------------------------------------------------------
* ota1.spice  first-integrator two-stage Miller OTA
* ------------------------------------------------------------------------
.subckt ota1 inp inn outp outn cmc ib vdda vssa pd
* The gain is 687 V/V at typical, 25 V/V a stage, short of the plan's 70 dB:
* the first-stage loads and m5 sit at Vds near 0.35 V, where their Early
* voltage is about 2.4 V (benches/model_ota.sp, doc/failures/model-sndr.md).

* bias diode, 10 uA sunk by the bias block
* 8u/1u keeps its overdrive low, so the tail copy keeps headroom at 1.08 V
xmib   ib    ib    vdda  vdda  sg13_lv_pmos w=8u   l=1u  ng=2

* tail, 8 x ib
xmt    tail  ib    vdda  vdda  sg13_lv_pmos w=64u  l=1u  ng=16

* input pair
* 60u/1u: 60 um2 for offset, short L for gm per gate area (beta 0.88)
xm1p   d1p   inp   tail  vdda  sg13_lv_pmos w=60u  l=1u  ng=12
xm1n   d1n   inn   tail  vdda  sg13_lv_pmos w=60u  l=1u  ng=12

* first-stage loads
* Each side is two halves, one gated by its own drain and one by the other
* side. Differential current cancels, so the load is a current source for
* the signal and a diode for the common mode, which sets the d1 level.
* 15u/2u each, 60 um2 a side, with d1 near 0.35 V
xm3a   d1p   d1p   vssa  vssa  sg13_lv_nmos w=15u  l=2u  ng=3
xm3b   d1p   d1n   vssa  vssa  sg13_lv_nmos w=15u  l=2u  ng=3
xm4a   d1n   d1n   vssa  vssa  sg13_lv_nmos w=15u  l=2u  ng=3
xm4b   d1n   d1p   vssa  vssa  sg13_lv_nmos w=15u  l=2u  ng=3

* second stage
* 100 uA a side, 2.5 x a side of the loads at the same L, so the ratio and
* the output common mode hold over the corners
xm5p   outp  d1p   vssa  vssa  sg13_lv_nmos w=68u  l=2u   ng=10
xm5n   outn  d1n   vssa  vssa  sg13_lv_nmos w=68u  l=2u   ng=10

* output loads, driven by the CMFB
* 40 copies of the 2u/1u vbc diode, 2.5 uA each when cmc sits at vbc
xm6p   outp  cmc   vdda  vdda  sg13_lv_pmos w=80u  l=1u  ng=40
xm6n   outn  cmc   vdda  vdda  sg13_lv_pmos w=80u  l=1u  ng=40

* Miller compensation
* rz above 1/gm5 puts the zero in the left half plane. A longer rz adds
* phase margin at fast but leaves a slow settling tail at slow, so 8u is a
* compromise between the two.
xccp   zp    outp  cap_cmim w=31.6u l=31.6u
xccn   zn    outn  cap_cmim w=31.6u l=31.6u
xrzp   d1p   zp    vssa  rppd w=1u l=8u
xrzn   d1n   zn    vssa  rppd w=1u l=8u

* power-down
* d1 is held low as well, because its loads alone leave it floating when cold
xmpdn  pdb   pd    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xmpdp  pdb   pd    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u
xmoff  ib    pdb   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u
xmclp  outp  pd    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u
xmcln  outn  pd    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u
xmcdp  d1p   pd    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u
xmcdn  d1n   pd    vssa  vssa  sg13_lv_nmos w=0.5u l=0.13u

* wire loads
xcw_inp   inp   vssa  cparasitic c=4f
xcw_inn   inn   vssa  cparasitic c=4f
xcw_outp  outp  vssa  cparasitic c=8f
xcw_outn  outn  vssa  cparasitic c=8f
xcw_cmc   cmc   vssa  cparasitic c=6f
xcw_ib    ib    vssa  cparasitic c=3f
xcw_tail  tail  vssa  cparasitic c=5f
xcw_d1p   d1p   vssa  cparasitic c=4f
xcw_d1n   d1n   vssa  cparasitic c=4f
xcw_zp    zp    vssa  cparasitic c=2f
xcw_zn    zn    vssa  cparasitic c=2f
xcw_pd    pd    vssa  cparasitic c=2f
xcw_pdb   pdb   vssa  cparasitic c=2f
.ends ota1
