ota1_loop: first-integrator OTA loop margins in every configuration
* ------------------------------------------------------------------------
* ota1_loop.sp  ota1 loop margins on int1 and int2
* ------------------------------------------------------------------------
.include ../cells/tg.spice
.include ../cells/bootsw.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/cmfb_sc.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/bias.spice
.include ../cells/vcm.spice

* ------------------------------------------------------------------------
* supplies, reference, bias
* ------------------------------------------------------------------------
* the operating points take the dc value, the transient ramps from zero
vdd    vdda  0     dc {vdd} pwl(0 0 20n {vdd})
vpd    pd    0     0
vref   vref_src 0  {vref}
rref   vref_src vref 200
xvcm   vref  0     vdda  vcm   vcm
xbias  vdda  0     pd    ib1   ib2   vbc   bias

* inputs at their 0.55 V common mode
vinp   vinp_src 0  0.55
vinn   vinn_src 0  0.55
rinp   vinp_src vinp 1k
rinn   vinn_src vinn 1k

* ------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------
* Reset ends at trel, one sub-period follows, and from tm three phases are
* held for lh each: phi1 with C21 idle (hold), phi2 (transfer) and phi1 of
* sub-period 0 with C21 on x1 (sample). Holding them lets every switch
* edge die out before the steps.
.param trel=1500n  tm=1625n  lh=1000n  qs=0.25f  qc=1f  qo=2f
.param t1={tm+2n}  t2={t1+lh+4.5n}  t3={t2+lh+4.5n}  tend={t3+lh-5n}
.param iq={qs/0.4n}  ic={qc/0.4n}  io={qo/0.4n}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam tend={tend}
.csparam vddc={vdd}
.csparam qs={qs}
.csparam qc={qc}
.csparam qo={qo}
.func rmp(x) {min(max(x*1e9,0),1)}

* periodic phases, 125 ns sub-period, phi1 on CLK low
vph1p  ph1p  0  pulse(0 1 2n   1n 1n 56.5n 125n)
vph1dp ph1dp 0  pulse(0 1 3.5n 1n 1n 56.5n 125n)
vph2p  ph2p  0  pulse(0 1 64.5n 1n 1n 56.5n 125n)
vph2dp ph2dp 0  pulse(0 1 66n  1n 1n 56.5n 125n)

* transient waveforms, logic levels
bwph1  wph1  0  v='time < tm ? v(ph1p)  : rmp(time-t1)      - rmp(time-t1-lh)      + rmp(time-t3)      - rmp(time-t3-lh)'
bwph1d wph1d 0  v='time < tm ? v(ph1dp) : rmp(time-t1-1.5n) - rmp(time-t1-1.5n-lh) + rmp(time-t3-1.5n) - rmp(time-t3-1.5n-lh)'
bwph2  wph2  0  v='time < tm ? v(ph2p)  : rmp(time-t2)      - rmp(time-t2-lh)'
bwph2d wph2d 0  v='time < tm ? v(ph2dp) : rmp(time-t2-1.5n) - rmp(time-t2-1.5n-lh)'
bwidle widle 0  v='1 - rmp(time-trel)'
bws2   ws2   0  v='rmp(time-t2-0.5*lh)'

* static levels of the AC configurations, set by alter
* mode is 1 in an operating point and 0 in the transient
vmode  mode  0  dc 1 pwl(0 0 1 0)
vsph1  sph1  0  dc 1
vsph1d sph1d 0  dc 1
vsph2  sph2  0  dc 0
vsph2d sph2d 0  dc 0
vsidle sidle 0  dc 0
vss2   ss2   0  dc 0
vsi2   si2   0  dc 0

bph1   ph1   0  v='v(mode)*v(sph1)  + (1-v(mode))*v(wph1)'
bph1d  ph1d  0  v='v(mode)*v(sph1d) + (1-v(mode))*v(wph1d)'
bph2   ph2   0  v='v(mode)*v(sph2)  + (1-v(mode))*v(wph2)'
bph2d  ph2d  0  v='v(mode)*v(sph2d) + (1-v(mode))*v(wph2d)'
bidle  idle  0  v='v(mode)*v(sidle) + (1-v(mode))*v(widle)'
bs2    s2    0  v='v(mode)*v(ss2)   + (1-v(mode))*v(ws2)'
bi2    i2    0  v='v(mode)*v(si2)'

* ------------------------------------------------------------------------
* gate lines
* ------------------------------------------------------------------------
* As swdrv makes them: in reset the tops and bottoms idle closed, the DAC1
* bottoms idle shorted, and S2 and I2 are low.
btops  ltops 0  v='max(v(ph1), v(idle))'
bbots  lbots 0  v='max(v(ph1d), v(idle))'
btopi  ltopi 0  v='v(ph2)*(1-v(idle))'
bboti  lboti 0  v='v(ph2d)*(1-v(idle))'
brst   lrst  0  v='v(idle)'
bt2s   lt2s  0  v='v(ph1)*v(s2)'
bb2s   lb2s  0  v='v(ph1d)*v(s2)'
bt2i   lt2i  0  v='v(ph2)*v(i2)'
bb2i   lb2i  0  v='v(ph2d)*v(i2)'
vlo    llo   0  0
vhi    lhi   0  1

* a line and its complement through 100 Ohm
.subckt gline line line_b src vdda
bl   a  0  v='v(vdda)*v(src)'
bb   b  0  v='v(vdda)*(1-v(src))'
rl   a  line    100
rb   b  line_b  100
.ends gline

xgp1   p1    p1b     ph1   vdda  gline
xgp2   p2    p2b     ph2   vdda  gline
xgtops tops  tops_b  ltops vdda  gline
xgbots bots  bots_b  lbots vdda  gline
xgtopi topi  topi_b  ltopi vdda  gline
xgboti boti  boti_b  lboti vdda  gline
xgdacp dacp  dacp_b  llo   vdda  gline
xgdacn dacn  dacn_b  llo   vdda  gline
xgdacs dacs  dacs_b  lhi   vdda  gline
xgrst  rst   rst_b   lrst  vdda  gline
xgt2s  t2s   t2s_b   lt2s  vdda  gline
xgb2s  b2s   b2s_b   lb2s  vdda  gline
xgt2i  t2i   t2i_b   lt2i  vdda  gline
xgb2i  b2i   b2i_b   lb2i  vdda  gline

* DAC2 at code 3, pairs 0 to 2 on dp2 and 3 to 6 on dn2
xgdp0  dp2_0 dp2_0_b lb2s  vdda  gline
xgdp1  dp2_1 dp2_1_b lb2s  vdda  gline
xgdp2  dp2_2 dp2_2_b lb2s  vdda  gline
xgdp3  dp2_3 dp2_3_b llo   vdda  gline
xgdp4  dp2_4 dp2_4_b llo   vdda  gline
xgdp5  dp2_5 dp2_5_b llo   vdda  gline
xgdp6  dp2_6 dp2_6_b llo   vdda  gline
xgdn0  dn2_0 dn2_0_b llo   vdda  gline
xgdn1  dn2_1 dn2_1_b llo   vdda  gline
xgdn2  dn2_2 dn2_2_b llo   vdda  gline
xgdn3  dn2_3 dn2_3_b lb2s  vdda  gline
xgdn4  dn2_4 dn2_4_b lb2s  vdda  gline
xgdn5  dn2_5 dn2_5_b lb2s  vdda  gline
xgdn6  dn2_6 dn2_6_b lb2s  vdda  gline

* ------------------------------------------------------------------------
* int1 with int2 on x1
* ------------------------------------------------------------------------
xint1  vdda 0 vinp vinn vref vcm x1p x1n pd ib1 vbc p1 p1b p2 p2b
+ tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b
+ dacs dacs_b rst rst_b int1
xint2  vdda 0 x1p x1n x2p x2n vref vcm pd ib2 vbc p1 p1b p2 p2b
+ t2s t2s_b b2s b2s_b t2i t2i_b b2i b2i_b
+ dp2_0 dp2_0_b dp2_1 dp2_1_b dp2_2 dp2_2_b dp2_3 dp2_3_b dp2_4 dp2_4_b
+ dp2_5 dp2_5_b dp2_6 dp2_6_b
+ dn2_0 dn2_0_b dn2_1 dn2_1_b dn2_2 dn2_2_b dn2_3 dn2_3_b dn2_4 dn2_4_b
+ dn2_5 dn2_5_b dn2_6 dn2_6_b rst rst_b int2

* flash input and its wire on x2
cx2p   x2p   0  20f
cx2n   x2n   0  20f

* ------------------------------------------------------------------------
* DC paths of the operating points
* ------------------------------------------------------------------------
* With the phases held, the summing nodes and cmc have no DC path. 1 GH
* gives each summing node the level of reset and cmc the level that the
* CMFB holds in steady state, vbc + (output CM - VCM). These carry no
* current in the transient, nor do the 1 GOhm leaks of the floating cap
* bottoms.
lsp1   x1p   xint1.sump  1e9
lsn1   x1n   xint1.sumn  1e9
ecm1   cm1x  0  vol='v(vbc)+0.5*(v(x1p)+v(x1n))-v(vcm)'
lcm1   cm1x  xint1.cmc   1e9
lsp2   x2p   xint2.sump  1e9
lsn2   x2n   xint2.sumn  1e9
ecm2   cm2x  0  vol='v(vbc)+0.5*(v(x2p)+v(x2n))-v(vcm)'
lcm2   cm2x  xint2.cmc   1e9

vbmid  bmid  0  0.55
vdmid  dmid  0  {0.5*vref}
rb1p   xint1.bp     bmid  1g
rb1n   xint1.bn     bmid  1g
rd1p   xint1.dp     dmid  1g
rd1n   xint1.dn     dmid  1g
rb2p   xint2.bp     vcm   1g
rb2n   xint2.bn     vcm   1g
rd2p0  xint2.dacp0  dmid  1g
rd2n0  xint2.dacn0  dmid  1g
rd2p1  xint2.dacp1  dmid  1g
rd2n1  xint2.dacn1  dmid  1g
rd2p2  xint2.dacp2  dmid  1g
rd2n2  xint2.dacn2  dmid  1g
rd2p3  xint2.dacp3  dmid  1g
rd2n3  xint2.dacn3  dmid  1g
rd2p4  xint2.dacp4  dmid  1g
rd2n4  xint2.dacn4  dmid  1g
rd2p5  xint2.dacp5  dmid  1g
rd2n5  xint2.dacn5  dmid  1g
rd2p6  xint2.dacp6  dmid  1g
rd2n6  xint2.dacn6  dmid  1g

* ------------------------------------------------------------------------
* injections
* ------------------------------------------------------------------------
* The loop stays closed, because the OTA input and cmc are inside int1.
* Currents go in at the summing nodes and cmc (a) and at the outputs (b),
* one side at a time, and the two-node admittance matrix [[a b][c d]] of
* output and OTA input follows from the four responses. With the network
* reciprocal and the OTA unilateral, b - c is the OTA transadmittance and
* T = -c(b - c)/(ad - c^2) the return ratio of the OTA with every load in
* place. The common mode uses cmc in place of the summing node.
* In AC, run a drives the summing nodes and cmc, run b drives x1p. In the
* transient each held phase takes four charge pulses of 0.5 ns, from 200,
* 350, 500 and 750 ns into the phase: summing nodes (+qs, -qs), outputs
* (+qs, -qs), outputs (+qo, +qo), cmc (qc). qs keeps the kick through CI1
* onto x1, the fastest excursion, under 1 mV. The common-mode charges are
* larger, so that the output CM settling from the phase start stays small
* against the responses.
isdp   0  xint1.sump  dc 0 ac 0.5     pwl(0 0
+ {t1+200n} 0 {t1+200n+0.1n} {iq} {t1+200n+0.4n} {iq} {t1+200n+0.5n} 0
+ {t2+200n} 0 {t2+200n+0.1n} {iq} {t2+200n+0.4n} {iq} {t2+200n+0.5n} 0
+ {t3+200n} 0 {t3+200n+0.1n} {iq} {t3+200n+0.4n} {iq} {t3+200n+0.5n} 0)
isdn   0  xint1.sumn  dc 0 ac 0.5 180 pwl(0 0
+ {t1+200n} 0 {t1+200n+0.1n} {-iq} {t1+200n+0.4n} {-iq} {t1+200n+0.5n} 0
+ {t2+200n} 0 {t2+200n+0.1n} {-iq} {t2+200n+0.4n} {-iq} {t2+200n+0.5n} 0
+ {t3+200n} 0 {t3+200n+0.1n} {-iq} {t3+200n+0.4n} {-iq} {t3+200n+0.5n} 0)
iccm   0  xint1.cmc   dc 0 ac 1       pwl(0 0
+ {t1+750n} 0 {t1+750n+0.1n} {ic} {t1+750n+0.4n} {ic} {t1+750n+0.5n} 0
+ {t2+750n} 0 {t2+750n+0.1n} {ic} {t2+750n+0.4n} {ic} {t2+750n+0.5n} 0
+ {t3+750n} 0 {t3+750n+0.1n} {ic} {t3+750n+0.4n} {ic} {t3+750n+0.5n} 0)
iodp   0  x1p         dc 0 ac 0       pwl(0 0
+ {t1+350n} 0 {t1+350n+0.1n} {iq} {t1+350n+0.4n} {iq} {t1+350n+0.5n} 0
+ {t1+500n} 0 {t1+500n+0.1n} {io} {t1+500n+0.4n} {io} {t1+500n+0.5n} 0
+ {t2+350n} 0 {t2+350n+0.1n} {iq} {t2+350n+0.4n} {iq} {t2+350n+0.5n} 0
+ {t2+500n} 0 {t2+500n+0.1n} {io} {t2+500n+0.4n} {io} {t2+500n+0.5n} 0
+ {t3+350n} 0 {t3+350n+0.1n} {iq} {t3+350n+0.4n} {iq} {t3+350n+0.5n} 0
+ {t3+500n} 0 {t3+500n+0.1n} {io} {t3+500n+0.4n} {io} {t3+500n+0.5n} 0)
iodn   0  x1n         dc 0 ac 0       pwl(0 0
+ {t1+350n} 0 {t1+350n+0.1n} {-iq} {t1+350n+0.4n} {-iq} {t1+350n+0.5n} 0
+ {t1+500n} 0 {t1+500n+0.1n} {io} {t1+500n+0.4n} {io} {t1+500n+0.5n} 0
+ {t2+350n} 0 {t2+350n+0.1n} {-iq} {t2+350n+0.4n} {-iq} {t2+350n+0.5n} 0
+ {t2+500n} 0 {t2+500n+0.1n} {io} {t2+500n+0.4n} {io} {t2+500n+0.5n} 0
+ {t3+350n} 0 {t3+350n+0.1n} {-iq} {t3+350n+0.4n} {-iq} {t3+350n+0.5n} 0
+ {t3+500n} 0 {t3+500n+0.1n} {io} {t3+500n+0.4n} {io} {t3+500n+0.5n} 0)

* ------------------------------------------------------------------------
* int1 switches on, 1 mV across each, for the Ron record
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

.option rshunt=1e12
.nodeset v(x1p)=0.35 v(x1n)=0.35 v(xint1.sump)=0.35 v(xint1.sumn)=0.35
.nodeset v(x2p)=0.35 v(x2n)=0.35 v(xint2.sump)=0.35 v(xint2.sumn)=0.35
* bias levels as the first iterate of each operating point
* Without them the op at slow failed one Newton solve, and every retry
* then evaluated the OSDI devices at a NaN iterate. KLU instead converged
* onto a dead bias (vbc near 0 V) in reset. With these the ops of every
* configuration converge at the three corners to the levels they hold in
* the transient.
.nodeset v(ib1)={vdd-0.53} v(vbc)={vdd-0.53} v(xbias.vbp)={vdd-0.58} v(xbias.vbn)=0.4

.control
save x1p x1n xint1.sump xint1.sumn xint1.cmc xint1.bp xint1.bn xint2.bp xint2.bn
+ xint1.xboti.g xint2.xb2sp.g vcm vbc vdda lev vsin#branch vsvr#branch
+ vsn2#branch vsn4#branch vsn10#branch vscr#branch vscn#branch

* ------------------------------------------------------------------------
* AC configurations
* ------------------------------------------------------------------------
* levels of ph1 ph1d ph2 ph2d idle s2 i2; reset is taken in both phases,
* because the CMFB refresh caps join in phi2
compose lv_hold   values 1 1 0 0 0 0 0
compose lv_reset1 values 1 1 0 0 1 0 0
compose lv_reset2 values 0 0 1 1 1 0 0
foreach cfg hold reset1 reset2
  let lv = const.lv_{$cfg}
  let l = lv[0]
  alter vsph1  dc = $&l
  let l = lv[1]
  alter vsph1d dc = $&l
  let l = lv[2]
  alter vsph2  dc = $&l
  let l = lv[3]
  alter vsph2d dc = $&l
  let l = lv[4]
  alter vsidle dc = $&l
  let l = lv[5]
  alter vss2   dc = $&l
  let l = lv[6]
  alter vsi2   dc = $&l
  op
  let vs = v(vdda)
  let vt = v(vdda) - 0.03
  set vsupply = "$&vs"
  set vtop = "$&vt"
  let ocm = 1000*(0.5*(v(x1p)+v(x1n)) - v(vcm))
  echo "op $cfg: x1 common mode $&ocm mV from VCM, cmc $&v(xint1.cmc) V, vbc $&v(vbc) V"

  alter @isdp[acmag] = 0.5
  alter @isdn[acmag] = 0.5
  alter @iccm[acmag] = 1
  alter @iodp[acmag] = 0
  ac dec 40 1k 2g
  let vod = v(x1p) - v(x1n)
  let vsd = v(xint1.sump) - v(xint1.sumn)
  let voc = 0.5*(v(x1p) + v(x1n))
  let vsc = v(xint1.cmc)
  set runa = "$curplot"

  alter @isdp[acmag] = 0
  alter @isdn[acmag] = 0
  alter @iccm[acmag] = 0
  alter @iodp[acmag] = 1
  ac dec 40 1k 2g
  let vodb = v(x1p) - v(x1n)
  let vsdb = v(xint1.sump) - v(xint1.sumn)
  let vocb = 0.5*(v(x1p) + v(x1n))
  let vscb = v(xint1.cmc)
  let td = -vsdb*({$runa}.vod - vsdb)/({$runa}.vsd*vodb - vsdb*vsdb)
  let tc = -vscb*({$runa}.voc - vscb)/({$runa}.vsc*vocb - vscb*vscb)
  let td_db = db(td)
  let tc_db = db(tc)
  let td_ph = 180/pi*cph(td)
  let tc_ph = 180/pi*cph(tc)

  * a loop that never crosses 0 dB, or has little gain at 1 kHz, fails
  let fud = -1
  let fuc = -1
  let pmd = -999
  let pmc = -999
  meas ac fud when td_db=0 fall=1
  meas ac fuc when tc_db=0 fall=1
  if fud gt 0 and td_db[0] gt 20
    meas ac phd find td_ph at=fud
    let pmd = 180 + phd - 360*floor((180 + phd + 180)/360)
  end
  if fuc gt 0 and tc_db[0] gt 6
    meas ac phc find tc_ph at=fuc
    let pmc = 180 + phc - 360*floor((180 + phc + 180)/360)
  end
  let fudm = fud/1e6
  let fucm = fuc/1e6
  let lf = td_db[0]
  let lfc = tc_db[0]
  echo "ac $cfg: $&lf dB and $&lfc dB at 1 kHz, differential $&fudm MHz $&pmd deg, common mode $&fucm MHz $&pmc deg"
  set pmd_{$cfg} = "$&pmd"
  set pmc_{$cfg} = "$&pmc"
  set fud_{$cfg} = "$&fudm"
end

* ------------------------------------------------------------------------
* switch on-resistance over level, kOhm
* ------------------------------------------------------------------------
dc vlev 0 $vsupply 0.025
let r_in   = 1e-6/abs(i(vsin))
let r_vref = 1e-6/abs(i(vsvr))
let r_n2   = 1e-6/abs(i(vsn2))
let r_n4   = 1e-6/abs(i(vsn4))
let r_n10  = 1e-6/abs(i(vsn10))
let r_cmfb = 1e-6/abs(i(vscr))
let r_cmfn = 1e-6/abs(i(vscn))
meas dc ron_tg16_kohm max r_in from=0.05 to=$vtop
meas dc ron_vref_kohm find r_vref at=0.5
meas dc ron_dacv_kohm find r_n4 at=0
meas dc ron_dacs_kohm find r_n4 at=0.25
meas dc ron_tops_kohm find r_n2 at=0.35
meas dc ron_topi_kohm max r_n10 from=0.2 to=0.5
meas dc ron_rst_kohm max r_n4 from=0.2 to=0.5
meas dc ron_cmfb_vbc_kohm max r_cmfb from=0.45 to=0.95
meas dc ron_cmfb_out_kohm max r_cmfn from=0.2 to=0.5

* ------------------------------------------------------------------------
* clocked transient
* ------------------------------------------------------------------------
* The bootstrapped boti and b2s switches have no DC on-state, so transfer
* and sample are taken here, from the small-step responses of the clocked
* converter: each response is differenced on a 0.1 ns grid and transformed
* at fr, and the matrix of the AC method gives T at each frequency. hold
* repeats the AC configuration as a check of the method.
tran 0.1n $&tend 0 0.05n uic
let xd = v(x1p) - v(x1n)
let xc = 0.5*(v(x1p) + v(x1n))
let sd = v(xint1.sump) - v(xint1.sumn)
let sc = v(xint1.cmc)
let vlin = v(xint1.xboti.g)
let blin = v(xint1.bp) - v(xint1.bn)
let glin = v(xint2.xb2sp.g)
let clin = v(xint2.bp) - v(x1p)
linearize xd xc sd sc vlin blin glin clin
compose fr values 1e6 1.26e6 1.58e6 2e6 2.51e6 3.16e6 3.98e6 5.01e6 6.31e6 7.94e6
+ 10e6 12.6e6 15.8e6 20e6 25.1e6 31.6e6 39.8e6 50.1e6 63.1e6 79.4e6
+ 100e6 126e6 158e6 200e6 251e6 316e6 398e6 501e6
let nf = length(fr)
let lfr = log10(fr)
let grid = time[1] - time[0]
compose tstart values $&t1 $&t2 $&t3
let kp = 0
foreach cfg hold_tran transfer sample
  let tp = tstart[kp]
  let kp = kp + 1

  * windows: differential 140 ns from +200 ns (a) and +350 ns (b), common
  * mode 240 ns from +750 ns (a) and +500 ns (b), each from 1 ns before its
  * pulse. The held phase has no CMFB refresh, so the output CM still
  * drifts, and each response loses the slope of the 40 ns before its pulse.
  let nd = floor(140n/grid + 0.5)
  let nc = floor(240n/grid + 0.5)
  let nb = floor(40n/grid + 0.5)
  let i0 = floor((tp + 199n)/grid + 0.5)
  let j0 = floor((tp + 349n)/grid + 0.5)
  let k0 = floor((tp + 749n)/grid + 0.5)
  let m0 = floor((tp + 499n)/grid + 0.5)
  let i1 = i0 + nd
  let j1 = j0 + nd
  let k1 = k0 + nc
  let m1 = m0 + nc
  let i0p = i0 + 1
  let j0p = j0 + 1
  let k0p = k0 + 1
  let m0p = m0 + 1
  let i1m = i1 - 1
  let j1m = j1 - 1
  let k1m = k1 - 1
  let m1m = m1 - 1
  let i0b = i0 - nb
  let j0b = j0 - nb
  let k0b = k0 - nb
  let m0b = m0 - nb
  let tdw = time[$&i0,$&i1m] - time[$&i0]
  let tcw = time[$&k0,$&k1m] - time[$&k0]
  let dxa = xd[$&i0p,$&i1] - xd[$&i0,$&i1m] - (xd[$&i0] - xd[$&i0b])/nb
  let dsa = sd[$&i0p,$&i1] - sd[$&i0,$&i1m] - (sd[$&i0] - sd[$&i0b])/nb
  let dxb = xd[$&j0p,$&j1] - xd[$&j0,$&j1m] - (xd[$&j0] - xd[$&j0b])/nb
  let dsb = sd[$&j0p,$&j1] - sd[$&j0,$&j1m] - (sd[$&j0] - sd[$&j0b])/nb
  let dya = (xc[$&k0p,$&k1] - xc[$&k0,$&k1m] - (xc[$&k0] - xc[$&k0b])/nb)/qc
  let dqa = (sc[$&k0p,$&k1] - sc[$&k0,$&k1m] - (sc[$&k0] - sc[$&k0b])/nb)/qc
  let dyb = (xc[$&m0p,$&m1] - xc[$&m0,$&m1m] - (xc[$&m0] - xc[$&m0b])/nb)/(2*qo)
  let dqb = (sc[$&m0p,$&m1] - sc[$&m0,$&m1m] - (sc[$&m0] - sc[$&m0b])/nb)/(2*qo)

  * the differential step against its designed size, 2 qs over CI1, and
  * the share of each step still moving in the last 20 ns of its window
  let stepd = mean(dxa)*nd
  let stepc = mean(dya)*nc
  let stepd_ratio = -stepd*15.2p/(2*qs)
  let ia = i0 - 10
  let boti_g = vlin[$&ia]
  let boti_mv = 1000*blin[$&ia]
  let b2s_g = glin[$&ia]
  let b2s_mv = 1000*clin[$&ia]
  echo "$cfg: boti gate $&boti_g V, bottoms $&boti_mv mV apart, b2s gate $&b2s_g V, C21 bottom $&b2s_mv mV off x1p"
  let nt = nd - 200
  let ntc = nc - 200
  let ndm = nd - 1
  let ncm = nc - 1
  let taild = abs(mean(dxa[$&nt,$&ndm])*200/stepd)
  let tailc = abs(mean(dya[$&ntc,$&ncm])*200/stepc)

  let tre = vector(nf)
  let tim = vector(nf)
  let cre = vector(nf)
  let cim = vector(nf)
  let k = 0
  while k lt nf
    let w = 2*pi*fr[k]
    let cd = cos(w*tdw)
    let sn = -sin(w*tdw)
    let cc = cos(w*tcw)
    let sc2 = -sin(w*tcw)
    let vod  = nd*mean(dxa*cd) + j(nd*mean(dxa*sn))
    let vsd  = nd*mean(dsa*cd) + j(nd*mean(dsa*sn))
    let vodb = nd*mean(dxb*cd) + j(nd*mean(dxb*sn))
    let vsdb = nd*mean(dsb*cd) + j(nd*mean(dsb*sn))
    let voc  = nc*mean(dya*cc) + j(nc*mean(dya*sc2))
    let vsc  = nc*mean(dqa*cc) + j(nc*mean(dqa*sc2))
    let vocb = nc*mean(dyb*cc) + j(nc*mean(dyb*sc2))
    let vscb = nc*mean(dqb*cc) + j(nc*mean(dqb*sc2))
    let td = -vsdb*(vod - vsdb)/(vsd*vodb - vsdb*vsdb)
    let tc = -vscb*(voc - vscb)/(vsc*vocb - vscb*vscb)
    let tre[k] = real(td)
    let tim[k] = imag(td)
    let cre[k] = real(tc)
    let cim[k] = imag(tc)
    let k = k + 1
  end
  let tz = tre + j(tim)
  let cz = cre + j(cim)
  let tdm = db(tz)
  let tcm = db(cz)
  let tdp = 180/pi*cph(tz)
  let tcp = 180/pi*cph(cz)

  * first 0 dB crossing, interpolated in log frequency
  let pmd = -999
  let pmc = -999
  let fud = -1
  let fuc = -1
  let k = 0
  while k lt nf - 1
    if fud lt 0 and tdm[k] ge 0 and tdm[k+1] lt 0
      let x = tdm[k]/(tdm[k] - tdm[k+1])
      let fud = exp(ln(10)*(lfr[k] + x*(lfr[k+1] - lfr[k])))
      let ph = tdp[k] + x*(tdp[k+1] - tdp[k])
      let pmd = 180 + ph - 360*floor((180 + ph + 180)/360)
    end
    if fuc lt 0 and tcm[k] ge 0 and tcm[k+1] lt 0
      let x = tcm[k]/(tcm[k] - tcm[k+1])
      let fuc = exp(ln(10)*(lfr[k] + x*(lfr[k+1] - lfr[k])))
      let ph = tcp[k] + x*(tcp[k+1] - tcp[k])
      let pmc = 180 + ph - 360*floor((180 + ph + 180)/360)
    end
    let k = k + 1
  end

  * A step off its designed size by 20 %, or not settled to 2 % in its
  * window, voids the configuration, and so does a bootstrapped switch of
  * transfer (boti) or sample (b2s) that is not booted above 0.9 VDDA with
  * its two ends within 1 mV.
  let booted = 1
  if kp eq 2 and (boti_g lt 0.9*vddc or abs(boti_mv) gt 1)
    let booted = 0
  end
  if kp eq 3 and (b2s_g lt 0.9*vddc or abs(b2s_mv) gt 1)
    let booted = 0
  end
  if abs(stepd_ratio - 1) gt 0.2 or taild gt 0.02 or booted lt 1
    let pmd = -999
  end
  if tailc gt 0.02 or booted lt 1
    let pmc = -999
  end
  let fudm = fud/1e6
  let fucm = fuc/1e6
  let lf = tdm[0]
  let lfc = tcm[0]
  echo "tran $cfg: step $&stepd_ratio of 2 qs/CI1, $&lf dB and $&lfc dB at 1 MHz, differential $&fudm MHz $&pmd deg, common mode $&fucm MHz $&pmc deg, tails $&taild $&tailc"
  set pmd_{$cfg} = "$&pmd"
  set pmc_{$cfg} = "$&pmc"
  set fud_{$cfg} = "$&fudm"
end

* ------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------
let pm_hold_deg       = $pmd_hold
let pm_hold_tran_deg  = $pmd_hold_tran
let pm_transfer_deg   = $pmd_transfer
let pm_sample_deg     = $pmd_sample
let reset_pm_deg      = min($pmd_reset1, $pmd_reset2)
let pm_deg            = min(min(pm_transfer_deg, pm_sample_deg), min(pm_hold_deg, reset_pm_deg))
let cm_pm_deg         = min(min(min($pmc_hold, $pmc_reset1), min($pmc_reset2, $pmc_transfer)), $pmc_sample)
let fu_transfer_mhz   = $fud_transfer
let fu_sample_mhz     = $fud_sample
let fu_hold_mhz       = $fud_hold
echo "pm_transfer_deg = $&pm_transfer_deg"
echo "pm_sample_deg = $&pm_sample_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_hold_tran_deg = $&pm_hold_tran_deg"
echo "reset_pm_deg = $&reset_pm_deg"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "fu_transfer_mhz = $&fu_transfer_mhz"
echo "fu_sample_mhz = $&fu_sample_mhz"
echo "fu_hold_mhz = $&fu_hold_mhz"
.endc
.end
