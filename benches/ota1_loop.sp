ota1_loop: first-integrator OTA loop gains in transfer and reset
* ------------------------------------------------------------------------
* ota1_loop.sp  ota1 differential, common-mode and reset loop gains
* ------------------------------------------------------------------------
.include ../cells/tg.spice
.include ../cells/ota1.spice
.include ../cells/bias.spice

* ------------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------------
vdd    vdda  0  {vdd}
vcm    vcm   0  {0.7*vref}
vcmi   vcmi  0  0.6

* one bias block for each OTA, ib2 into an ota2-like diode
xbiasa vdda  0  0  aib  ib2a  vbc   bias
xbiasb vdda  0  0  bib  ib2b  vbcb  bias
xbiasc vdda  0  0  cib  ib2c  vbcc  bias
xmi2a  ib2a  ib2a  vdda  vdda  sg13_lv_pmos w=4u l=1u
xmi2b  ib2b  ib2b  vdda  vdda  sg13_lv_pmos w=4u l=1u
xmi2c  ib2c  ib2c  vdda  vdda  sg13_lv_pmos w=4u l=1u

* ------------------------------------------------------------------------
* transfer-phase network of one side: CI1, input and DAC caps, switches
* ------------------------------------------------------------------------
* sum is the summing node, out the OTA output, botx and dacx the shorted
* bottoms from the other side. Gate levels are static for AC, and the
* bootstrapped bottom short gets VDDA above its level.
.subckt phase2 out sum top bot dac botx dacx vdda vcm
xci    sum   out   cap_cmim w=100u l=100u
xcin   top   bot   cap_cmim w=18.2u l=18.2u
xcu    top   dac   cap_cmim w=23.05u l=23.05u
xtopi  sum   vdda  top   0  sg13_lv_nmos w=10u l=0.13u
xtops  top   0     vcm   0  sg13_lv_nmos w=2u  l=0.13u
xrst   sum   0     out   0  sg13_lv_nmos w=4u  l=0.13u
xboti  bot   bgate botx  0  sg13_lv_nmos w=2u l=0.13u
vbgate bgate 0    {0.6+vdd}
xdacs  dac   vdda  dacx  0  sg13_lv_nmos w=4u  l=0.13u
rbot   bot   bias  1g
rdac   dac   bias  1g
vbias  bias  0     0.6
.ends phase2

* reset: CI1 shorted by its switch, tops to VCM, topi open
.subckt phase0 out sum top vdda vcm
xci    sum   out   cap_cmim w=100u l=100u
xcin   top   bot   cap_cmim w=18.2u l=18.2u
xcu    top   dac   cap_cmim w=23.05u l=23.05u
xtopi  sum   0     top   0  sg13_lv_nmos w=10u l=0.13u
xtops  top   vdda  vcm   0  sg13_lv_nmos w=2u  l=0.13u
xrst   sum   vdda  out   0  sg13_lv_nmos w=4u  l=0.13u
rbot   bot   0     1g
rdac   dac   0     1g
.ends phase0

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
xa     ainp  ainn  aoutp aoutn acmc  aib  vdda 0 0  ota1
xanp   aoutp asumn atopn abotp adacp abotn adacn vdda vcm phase2
xann   aoutn asump atopp abotn adacn abotp adacp vdda vcm phase2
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
xb     binp  binn  boutp boutn bcmc  bib  vdda 0 0  ota1
xbnp   boutp bsumn btopn bbotp bdacp bbotn bdacn vdda vcm phase2
xbnn   boutn bsump btopp bbotn bdacn bbotp bdacp vdda vcm phase2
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
xc     cinp  cinn  coutp coutn ccmc  cib  vdda 0 0  ota1
xcnp   coutp csumn ctopn vdda vcm phase0
xcnn   coutn csump ctopp vdda vcm phase0
vcinp  csump cinp  dc 0 ac  0.5
vcinn  csumn cinn  dc 0 ac -0.5
xccm   coutp coutn ccmc cmhold
eccm   ccmx  0     vol='v(vbc)+0.5*(v(coutp)+v(coutn))-v(vcm)'
lccm   ccmx  ccmc  1e6

* ------------------------------------------------------------------------
* D: int1 switches on, 1 mV across each, for the Ron record
* ------------------------------------------------------------------------
vlev   lev   0     0.5
vdrop  lev   levb  1m
vsin   levb  sin   0
xswin  lev   sin   vdda  0  vdda 0 tg wn=16u wp=48u
vsvr   levb  svr   0
xswvr  lev   svr   vdda  0  vdda 0 tg wn=8u  wp=24u
vsn2   levb  sn2   0
xswn2  lev   vdda  sn2   0  sg13_lv_nmos w=2u  l=0.13u
vsn4   levb  sn4   0
xswn4  lev   vdda  sn4   0  sg13_lv_nmos w=4u  l=0.13u
vsn10  levb  sn10  0
xswn10 lev   vdda  sn10  0  sg13_lv_nmos w=10u l=0.13u
vscr   levb  scr   0
xswcr  lev   scr   vdda  0  vdda 0 tg wn=2u  wp=4u
vscn   levb  scn   0
xswcn  lev   vdda  scn   0  sg13_lv_nmos w=0.5u l=0.13u

.control
op
print v(aoutp) v(acmc) v(vbc) v(xa.d1p) v(xa.tail)
let vs = v(vdda)
let vt = v(vdda) - 0.03
set vsupply = "$&vs"
set vtop = "$&vt"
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
let pm_deg = 180 + pha

* common mode
let tb = -0.5*(v(boutp)+v(boutn))/(0.5*(v(bsenp)+v(bsenn)))
let tb_db = db(tb)
let tb_ph = 180/pi*cph(tb)
meas ac fcm when tb_db=0 fall=1
meas ac phb find tb_ph at=fcm
let cm_pm_deg = 180 + phb

* reset
let tc = -(v(csump)-v(csumn))/(v(cinp)-v(cinn))
let tc_db = db(tc)
let tc_ph = 180/pi*cph(tc)
meas ac fr when tc_db=0 fall=1
meas ac phc find tc_ph at=fr
let reset_pm_deg = 180 + phc

let fu_mhz = fu/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "fu_mhz = $&fu_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "reset_pm_deg = $&reset_pm_deg"

* switch on-resistance over level, kOhm
dc vlev 0 $vsupply 0.025
let r_in   = 1e-6/abs(i(vsin))
let r_vref = 1e-6/abs(i(vsvr))
let r_n2   = 1e-6/abs(i(vsn2))
let r_n4   = 1e-6/abs(i(vsn4))
let r_n10  = 1e-6/abs(i(vsn10))
let r_cmfb = 1e-6/abs(i(vscr))
let r_cmfn = 1e-6/abs(i(vscn))
print r_in r_vref r_n2 r_n4 r_n10 r_cmfb r_cmfn
meas dc ron_tg16_kohm max r_in from=0.05 to=$vtop
meas dc ron_vref_kohm find r_vref at=0.5
meas dc ron_dacv_kohm find r_n4 at=0
meas dc ron_dacs_kohm find r_n4 at=0.25
meas dc ron_tops_kohm find r_n2 at=0.35
meas dc ron_topi_kohm max r_n10 from=0.2 to=0.5
meas dc ron_rst_kohm max r_n4 from=0.2 to=0.5
meas dc ron_cmfb_vbc_kohm max r_cmfb from=0.45 to=0.95
meas dc ron_cmfb_out_kohm max r_cmfn from=0.2 to=0.5
.endc
.end
