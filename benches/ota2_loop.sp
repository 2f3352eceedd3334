ota2_loop: second-integrator OTA loop gains in transfer and reset
* ------------------------------------------------------------------------
* ota2_loop.sp  ota2 differential, common-mode and reset loop gains
* ------------------------------------------------------------------------
.include ../cells/tg.spice
.include ../cells/ota2.spice
.include ../cells/cmfb_sc.spice
.include ../cells/int2.spice

* ------------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------------
vdd    vdda    0  {vdd}
* own supply for the OTA of loop A, to read its current
vddota vddota  0  {vdd}
vcm    vcm   0  {0.7*vref}

* vbc reference diode and its 2.5 uA
xmbc   vbc   vbc   vdda  vdda  sg13_lv_pmos w=2u l=1u
ibc    vbc   0     2.5u

* ------------------------------------------------------------------------
* transfer-phase network of one side: CI2, C21, DAC2 and switches
* ------------------------------------------------------------------------
* sum is the summing node, out the OTA output, botx the C21 bottom of the
* other side and dacx its shorted DAC2 bottoms. Gate levels are static.
.subckt phase2 out sum top bot dac botx dacx vdda vcm
xci    sum   out   cap_cmim w=25.77u l=25.77u
xc21   top   bot   cap_cmim w=35.3u  l=35.3u
* seven DAC2 units lumped, their seven shorting NMOS in parallel
xcd    top   dac   cap_cmim w=30.5u  l=30.5u
xtopi  sum   vdda  top   0  sg13_lv_nmos w=8u  l=0.13u
xtops  top   0     vcm   0  sg13_lv_nmos w=2u  l=0.13u
xrst   sum   0     out   0  sg13_lv_nmos w=2u  l=0.13u
xb2i   bot   botx  vdda  0  vdda 0 tg wn=8u wp=24u
xdsh   dac   vdda  dacx  0  sg13_lv_nmos w=14u l=0.13u
rbot   bot   vcm   1g
rdac   dac   bias  1g
vbias  bias  0     {0.5*vref}
.ends phase2

* reset: CI2 shorted by its switch, tops to VCM, t2i open
.subckt phase0 out sum vdda vcm
xci    sum   out   cap_cmim w=25.77u l=25.77u
xc21   top   bot   cap_cmim w=35.3u  l=35.3u
xcd    top   dac   cap_cmim w=30.5u  l=30.5u
xtopi  sum   0     top   0  sg13_lv_nmos w=8u  l=0.13u
xtops  top   vdda  vcm   0  sg13_lv_nmos w=2u  l=0.13u
xrst   sum   vdda  out   0  sg13_lv_nmos w=2u  l=0.13u
rbot   bot   0     1g
rdac   dac   0     1g
.ends phase0

* flash load on each x2 line in transfer: seven bottom switches held open
.subckt flashload x2 vdda
xsb1   x2  b1  0  vdda  vdda 0 tg wn=1u wp=2u
xsb2   x2  b2  0  vdda  vdda 0 tg wn=1u wp=2u
xsb3   x2  b3  0  vdda  vdda 0 tg wn=1u wp=2u
xsb4   x2  b4  0  vdda  vdda 0 tg wn=1u wp=2u
xsb5   x2  b5  0  vdda  vdda 0 tg wn=1u wp=2u
xsb6   x2  b6  0  vdda  vdda 0 tg wn=1u wp=2u
xsb7   x2  b7  0  vdda  vdda 0 tg wn=1u wp=2u
rb1    b1  0  1g
rb2    b2  0  1g
rb3    b3  0  1g
rb4    b4  0  1g
rb5    b5  0  1g
rb6    b6  0  1g
rb7    b7  0  1g
cx2    x2  0  10f
.ends flashload

* CMFB hold state: Cs and Cr in parallel from each output to cmc
.subckt cmhold outp outn cmc
xcsp   outp  cmc   cap_cmim w=8.11u l=8.11u
xcrp   outp  cmc   cap_cmim w=8.11u l=8.11u
xcsn   outn  cmc   cap_cmim w=8.11u l=8.11u
xcrn   outn  cmc   cap_cmim w=8.11u l=8.11u
.ends cmhold

* ------------------------------------------------------------------------
* A: differential loop, voltage injected between summing node and gate
* ------------------------------------------------------------------------
xa     ainp  ainn  aoutp aoutn acmc  aib  vddota 0 0  ota2
iaib   aib   0     5u
xanp   aoutp asumn atopn abotp adacp abotn adacn vdda vcm phase2
xann   aoutn asump atopp abotn adacn abotp adacp vdda vcm phase2
xafp   aoutp vdda  flashload
xafn   aoutn vdda  flashload
vainp  asump ainp  dc 0 ac  0.5
vainn  asumn ainn  dc 0 ac -0.5
lap    aoutp asumn 1e6
lan    aoutn asump 1e6
xacm   aoutp aoutn acmc cmhold
eacm   acmx  0     vol='v(vbc)+0.5*(v(aoutp)+v(aoutn))-v(vcm)'
lacm   acmx  acmc  1e6

* ------------------------------------------------------------------------
* B: common-mode loop, voltage injected between outputs and CMFB caps
* ------------------------------------------------------------------------
xb     binp  binn  boutp boutn bcmc  bib  vdda 0 0  ota2
ibib   bib   0     5u
xbnp   boutp bsumn btopn bbotp bdacp bbotn bdacn vdda vcm phase2
xbnn   boutn bsump btopp bbotn bdacn bbotp bdacp vdda vcm phase2
xbfp   boutp vdda  flashload
xbfn   boutn vdda  flashload
vbinp  bsump binp  0
vbinn  bsumn binn  0
lbp    boutp bsumn 1e6
lbn    boutn bsump 1e6
vbsp   bsenp boutp dc 0 ac 1
vbsn   bsenn boutn dc 0 ac 1
xbcm   bsenp bsenn bcmc cmhold
ebcm   bcmx  0     vol='v(vbc)+0.5*(v(boutp)+v(boutn))-v(vcm)'
lbcm   bcmx  bcmc  1e6

* ------------------------------------------------------------------------
* C: reset loop, beta = 1 through the reset switch
* ------------------------------------------------------------------------
xc     cinp  cinn  coutp coutn ccmc  cib  vdda 0 0  ota2
icib   cib   0     5u
xcnp   coutp csumn vdda vcm phase0
xcnn   coutn csump vdda vcm phase0
xcfp   coutp vdda  flashload
xcfn   coutn vdda  flashload
vcinp  csump cinp  dc 0 ac  0.5
vcinn  csumn cinn  dc 0 ac -0.5
xccm   coutp coutn ccmc cmhold
eccm   ccmx  0     vol='v(vbc)+0.5*(v(coutp)+v(coutn))-v(vcm)'
lccm   ccmx  ccmc  1e6

* ------------------------------------------------------------------------
* D: int2 switches on, 1 uA through each, for the Ron record
* ------------------------------------------------------------------------
vlev   lev   0     0.35
isc21  0     sc21  1u
xswc21 lev   sc21  vdda  0  vdda 0 tg wn=8u wp=24u
isvr   0     svr   1u
xswvr  lev   svr   vdda  0  vdda 0 tg wn=2u wp=6u
istop  0     stop  1u
xswtop lev   vdda  stop  0  sg13_lv_nmos w=8u  l=0.13u

* ------------------------------------------------------------------------
* F: int2 transient, reset for 1 us, then one x2 step of about 0.4 V
* ------------------------------------------------------------------------
* x1 = 0.16 V and code k = 3 (three dp2 pairs, four dn2 pairs) ask for
* 0.3 V + 0.1 V. The transfer runs twelve phi2 windows so the sixth can be
* compared with a settled value.
vreff  vref_s 0  {vref}
rreff  vref_s fvref 200
vvcmf  vcm_s  0  {0.7*vref}
rvcmf  vcm_s  fvcm  10k
cvcmf  fvcm   0  8p
vx1p   x1p_s  0  {0.7*vref+0.08}
vx1n   x1n_s  0  {0.7*vref-0.08}
rx1p   x1p_s  fx1p  1k
rx1n   x1n_s  fx1n  1k
ifib   fib2   0  5u
xmbcf  fvbc   fvbc  vdda  vdda  sg13_lv_pmos w=2u l=1u
ifbc   fvbc   0  2.5u
* int2 starts powered down, so the operating point of the AC loops does not
* depend on its floating cap nodes. The transient starts from zero anyway.
vfpd   fpd_s  0  pwl(0 {vdd} 10n {vdd} 11n 0)
rfpd   fpd_s  fpd  500

* clocks, 1 ns edges through 500 Ohm
vfp1   fp1_s   0  pulse(0 {vdd} 1.5n 1n 1n 59n 125n)
vfp1b  fp1b_s  0  pulse({vdd} 0 1.5n 1n 1n 59n 125n)
vfp2   fp2_s   0  pulse(0 {vdd} 65n 1n 1n 56n 125n)
vfp2b  fp2b_s  0  pulse({vdd} 0 65n 1n 1n 56n 125n)
rfp1   fp1_s   fp1   500
rfp1b  fp1b_s  fp1b  500
rfp2   fp2_s   fp2   500
rfp2b  fp2b_s  fp2b  500

* gate lines of sub-period 0 and the transfer windows after it
vfrst  frst_s  0  pwl(0 {vdd} 1003n {vdd} 1004n 0)
vfrstb frstb_s 0  pwl(0 0 1003n 0 1004n {vdd})
vft2s  ft2s_s  0  pwl(0 0 1001.5n 0 1002.5n {vdd} 1061n {vdd} 1062n 0)
vft2sb ft2sb_s 0  pwl(0 {vdd} 1001.5n {vdd} 1002.5n 0 1061n 0 1062n {vdd})
vfb2s  fb2s_s  0  pwl(0 0 1003.5n 0 1004.5n {vdd} 1063n {vdd} 1064n 0)
vfb2sb fb2sb_s 0  pwl(0 {vdd} 1003.5n {vdd} 1004.5n 0 1063n 0 1064n {vdd})
vft2i  ft2i_s  0  pulse(0 {vdd} 1065n 1n 1n 56n 125n)
vft2ib ft2ib_s 0  pulse({vdd} 0 1065n 1n 1n 56n 125n)
vfb2i  fb2i_s  0  pulse(0 {vdd} 1067n 1n 1n 56n 125n)
vfb2ib fb2ib_s 0  pulse({vdd} 0 1067n 1n 1n 56n 125n)
rfrst  frst_s  frst   500
rfrstb frstb_s frstb  500
rft2s  ft2s_s  ft2s   500
rft2sb ft2sb_s ft2sb  500
rfb2s  fb2s_s  fb2s   500
rfb2sb fb2sb_s fb2sb  500
rft2i  ft2i_s  ft2i   500
rft2ib ft2ib_s ft2ib  500
rfb2i  fb2i_s  fb2i   500
rfb2ib fb2ib_s fb2ib  500

* DAC2 code k = 3: pairs 0 to 2 on dp2, pairs 3 to 6 on dn2, both P1D-timed
rfdon  fb2s   fdon   1
rfdonb fb2sb  fdonb  1
vfdoff fdoff  0  0
vfdofb fdoffb 0  {vdd}

xfint  vdda 0 fx1p fx1n fx2p fx2n fvref fvcm fpd fib2 fvbc fp1 fp1b fp2 fp2b
+ ft2s ft2sb fb2s fb2sb ft2i ft2ib fb2i fb2ib
+ fdon fdonb fdon fdonb fdon fdonb fdoff fdoffb fdoff fdoffb fdoff fdoffb
+ fdoff fdoffb
+ fdoff fdoffb fdoff fdoffb fdoff fdoffb fdon fdonb fdon fdonb fdon fdonb
+ fdon fdonb frst frstb int2
cfx2p  fx2p  0  10f
cfx2n  fx2n  0  10f

* Start the operating point near the working state and give the floating
* cap nodes of the int2 deck a leak to ground. At slow the solver otherwise
* ends in a transient op with the 1 MH loop inductors still open.
.option rshunt=1e12 gmin=1e-11
.nodeset v(aoutp)=0.35 v(aoutn)=0.35 v(asump)=0.35 v(asumn)=0.35
.nodeset v(boutp)=0.35 v(boutn)=0.35 v(bsump)=0.35 v(bsumn)=0.35
.nodeset v(coutp)=0.35 v(coutn)=0.35 v(csump)=0.35 v(csumn)=0.35
.nodeset v(xa.d1p)=0.35 v(xa.d1n)=0.35 v(xb.d1p)=0.35 v(xb.d1n)=0.35
.nodeset v(xc.d1p)=0.35 v(xc.d1n)=0.35

.control
op
let idd = -1e6*i(vddota)
print v(aoutp) v(acmc) v(vbc) v(xa.d1p) v(xa.tail)
echo "idd_ua = $&idd"
let out_cm_err_mv = 1000*(0.5*(v(aoutp)+v(aoutn)) - v(vcm))
echo "out_cm_err_mv = $&out_cm_err_mv"
let vs = v(vdda)
let vt = v(vdda) - 0.03
set vsupply = "$&vs"
ac dec 40 1k 2g

* differential
let ta = -(v(asump)-v(asumn))/(v(ainp)-v(ainn))
let ta_db = db(ta)
let ta_ph = 180/pi*cph(ta)
let gain = (v(aoutp)-v(aoutn))/(v(ainp)-v(ainn))
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=1k
meas ac fu when ta_db=0 fall=1
meas ac pha find ta_ph at=fu
if pha gt 0
  let pha = pha - 360
end
let pm_deg = 180 + pha

* common mode
let tb = -0.5*(v(boutp)+v(boutn))/(0.5*(v(bsenp)+v(bsenn)))
let tb_db = db(tb)
let tb_ph = 180/pi*cph(tb)
meas ac fcm when tb_db=0 fall=1
meas ac phb find tb_ph at=fcm
if phb gt 0
  let phb = phb - 360
end
let cm_pm_deg = 180 + phb

* reset
let tc = -(v(csump)-v(csumn))/(v(cinp)-v(cinn))
let tc_db = db(tc)
let tc_ph = 180/pi*cph(tc)
meas ac fr when tc_db=0 fall=1
meas ac phc find tc_ph at=fr
if phc gt 0
  let phc = phc - 360
end
let reset_pm_deg = 180 + phc

let fu_mhz = fu/1e6
let fr_mhz = fr/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "fu_mhz = $&fu_mhz"
echo "fr_mhz = $&fr_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "reset_pm_deg = $&reset_pm_deg"

* switch on-resistance over level, kOhm
dc vlev 0 $vsupply 0.01
let r_c21  = 1e3*(v(sc21) - v(lev))
let r_vref = 1e3*(v(svr) - v(lev))
let r_top  = 1e3*(v(stop) - v(lev))
meas dc ron_c21_kohm max r_c21 from=0.19 to=0.51
meas dc ron_vref_kohm find r_vref at=0.5
meas dc ron_topi_kohm max r_top from=0.25 to=0.45

* int2 step: the sixth window against the twelfth. The AC loops above have
* no transient operating point, so the run starts from zero and the 1 us of
* reset brings int2 up.
tran 0.2n 2.53u uic
let fx2 = v(fx2p) - v(fx2n)
meas tran x2start find fx2 at=1064n
meas tran x2six   find fx2 at=1746n
meas tran x2end   find fx2 at=2496n
let settle_err_pct = 100*abs(x2six - x2end)/abs(x2end - x2start)
let x2_step_mv = 1000*(x2end - x2start)
echo "settle_err_pct = $&settle_err_pct"
echo "x2_step_mv = $&x2_step_mv"

* output common mode and the CMFB state at the end
let fx2cm = 0.5*(v(fx2p) + v(fx2n)) - v(fvcm)
let fcmcd = v(xfint.cmc) - v(fvbc)
let ropd  = v(xfint.xcmfb.rop) - v(fx2p)
let rond  = v(xfint.xcmfb.ron) - v(fx2n)
meas tran x2cm_six find fx2cm at=1746n
meas tran x2cm_end find fx2cm at=2496n
meas tran cmcd_end find fcmcd at=2496n
meas tran ropd_end find ropd  at=2496n
meas tran rond_end find rond  at=2496n
let x2_cm_six_mv = 1000*x2cm_six
let x2_cm_err_mv = 1000*x2cm_end
let cmc_vbc_mv   = 1000*cmcd_end
let rop_lag_mv   = 1000*ropd_end
let ron_lag_mv   = 1000*rond_end
echo "x2_cm_six_mv = $&x2_cm_six_mv"
echo "x2_cm_err_mv = $&x2_cm_err_mv"
echo "cmc_vbc_mv = $&cmc_vbc_mv"
echo "rop_lag_mv = $&rop_lag_mv"
echo "ron_lag_mv = $&ron_lag_mv"

* gain check
* The step is compared with the charge that C21 sampled. Every part of the
* step above that charge over CI2 comes from the summing-node residual,
* x2 = Q/CI2 + (1 + (C21 + DAC2)/CI2) * v(sump, sumn). C21/CI2 is 1.8744
* with the perimeter term of the kit's MIM model.
let bd = v(xfint.bp) - v(xfint.bn)
let sd = v(xfint.sump) - v(xfint.sumn)
meas tran bd_samp find bd at=1062.5n
meas tran sd_gap  find sd at=2430n
meas tran sd_end  find sd at=2496n
let c21_part_mv = 1000*1.8744*bd_samp
let sum_gap_uv  = 1e6*sd_gap
let sum_end_uv  = 1e6*sd_end
echo "c21_part_mv = $&c21_part_mv"
echo "sum_gap_uv = $&sum_gap_uv"
echo "sum_end_uv = $&sum_end_uv"
.endc
.end
