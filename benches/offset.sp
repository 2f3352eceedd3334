offset: first and second integrator drift over two periods at 0 V
* ------------------------------------------------------------------------
* offset.sp  input-referred offset from the integrator drifts
* ------------------------------------------------------------------------
.include ../cells/tg.spice
.include ../cells/bootsw.spice
.include ../cells/ota1.spice
.include ../cells/cmfb_sc.spice
.include ../cells/int1.spice
.include ../cells/ota2.spice
.include ../cells/int2.spice
.include ../cells/vcm.spice
.include ../cells/bias.spice

* ------------------------------------------------------------------------
* supplies, reference, bias
* ------------------------------------------------------------------------
* The run starts from 0 V under uic with every supply ramped over 200 ns,
* because the operating point with the boot caps and the CMFB caps floating
* is found only by stepping, or not at all. The integrators then sit in reset
* until 2 us, well past the bias start-up and the VCM and CMFB settling.
.param tramp=200n
vdd    vdda  0     pwl(0 0 {tramp} {vdd})
vref   vref_src 0  pwl(0 0 {tramp} {vref})
rref   vref_src vref 200
vpd    pd    0     0
ven    en    0     pwl(0 0 {tramp} {vdd})
xvcm   vref  0     en    vcm   vcm
xbias  vdda  0     pd    ib1   ib2   vbc   bias

* ------------------------------------------------------------------------
* input at 0 V differential, 0.6 V common mode, each side through 1 kOhm
* ------------------------------------------------------------------------
vinp   vinp_src 0  pwl(0 0 {tramp} 0.6)
vinn   vinn_src 0  pwl(0 0 {tramp} 0.6)
rinp   vinp_src vinp 1k
rinn   vinn_src vinn 1k

* ------------------------------------------------------------------------
* phases, 125 ns sub-period, phi1 on CLK low
* ------------------------------------------------------------------------
vph1   ph1   0  pulse(0 1 2n   1n 1n 56.5n 125n)
vph1d  ph1d  0  pulse(0 1 3.5n 1n 1n 56.5n 125n)
vph2   ph2   0  pulse(0 1 64.5n 1n 1n 56.5n 125n)
vph2d  ph2d  0  pulse(0 1 66n  1n 1n 56.5n 125n)

* ------------------------------------------------------------------------
* enables: reset until 2 us, then period 0 with code 4 and period 1 with
* code 3, the majority sign first, so the net DAC charge is zero
* ------------------------------------------------------------------------
.param trel=2u tp=1u
.func win(a,b) {u(time-a)-u(time-b)}
brel   rel   0  v='u(time-trel)'
bselp  selp  0  v='win(trel,trel+500n)+win(trel+tp+500n,trel+tp+875n)'
bseln  seln  0  v='win(trel+500n,trel+875n)+win(trel+tp,trel+tp+500n)'
bs2    s2    0  v='win(trel,trel+125n)+win(trel+tp,trel+tp+125n)'
bi2    i2    0  v='win(trel,trel+750n)+win(trel+tp,trel+tp+750n)'
bd2a   d2a   0  v='win(trel,trel+2*tp)'
bd2b   d2b   0  v='win(trel,trel+tp)'

* gate lines through 100 Ohm
.subckt gate line line_b src vdda
bl   a  0  v='v(vdda)*v(src)'
bb   b  0  v='v(vdda)*(1-v(src))'
rl   a  line    100
rb   b  line_b  100
.ends gate

* int1 and CMFB lines
btops  tops_s  0  v='max(v(ph1),1-v(rel))'
bbots  bots_s  0  v='max(v(ph1d),1-v(rel))'
btopi  topi_s  0  v='v(ph2)*v(rel)'
bboti  boti_s  0  v='v(ph2d)*v(rel)'
bdacp  dacp_s  0  v='v(ph1d)*v(selp)'
bdacn  dacn_s  0  v='v(ph1d)*v(seln)'
bdacs  dacs_s  0  v='max(v(ph2d),1-v(selp)-v(seln))'
brst   rst_s   0  v='1-v(rel)'
xgp1   p1    p1b    ph1    vdda  gate
xgp2   p2    p2b    ph2    vdda  gate
xgtops tops  tops_b tops_s vdda  gate
xgbots bots  bots_b bots_s vdda  gate
xgtopi topi  topi_b topi_s vdda  gate
xgboti boti  boti_b boti_s vdda  gate
xgdacp dacp  dacp_b dacp_s vdda  gate
xgdacn dacn  dacn_b dacn_s vdda  gate
xgdacs dacs  dacs_b dacs_s vdda  gate
xgrst  rst   rst_b  rst_s  vdda  gate

* int2 lines, D2[i] high for i < code
bt2s   t2s_s   0  v='v(ph1)*v(s2)'
bb2s   b2s_s   0  v='v(ph1d)*v(s2)'
bt2i   t2i_s   0  v='v(ph2)*v(i2)'
bb2i   b2i_s   0  v='v(ph2d)*v(i2)'
bdp2a  dp2a_s  0  v='v(ph1d)*v(s2)*v(d2a)'
bdn2a  dn2a_s  0  v='v(ph1d)*v(s2)*(1-v(d2a))'
bdp2b  dp2b_s  0  v='v(ph1d)*v(s2)*v(d2b)'
bdn2b  dn2b_s  0  v='v(ph1d)*v(s2)*(1-v(d2b))'
bdp2c  dp2c_s  0  v=0
bdn2c  dn2c_s  0  v='v(ph1d)*v(s2)'
xgt2s  t2s   t2s_b  t2s_s  vdda  gate
xgb2s  b2s   b2s_b  b2s_s  vdda  gate
xgt2i  t2i   t2i_b  t2i_s  vdda  gate
xgb2i  b2i   b2i_b  b2i_s  vdda  gate
xgdp0  dp2_0 dp2_0_b dp2a_s vdda gate
xgdn0  dn2_0 dn2_0_b dn2a_s vdda gate
xgdp1  dp2_1 dp2_1_b dp2a_s vdda gate
xgdn1  dn2_1 dn2_1_b dn2a_s vdda gate
xgdp2  dp2_2 dp2_2_b dp2a_s vdda gate
xgdn2  dn2_2 dn2_2_b dn2a_s vdda gate
xgdp3  dp2_3 dp2_3_b dp2b_s vdda gate
xgdn3  dn2_3 dn2_3_b dn2b_s vdda gate
xgdp4  dp2_4 dp2_4_b dp2c_s vdda gate
xgdn4  dn2_4 dn2_4_b dn2c_s vdda gate
xgdp5  dp2_5 dp2_5_b dp2c_s vdda gate
xgdn5  dn2_5 dn2_5_b dn2c_s vdda gate
xgdp6  dp2_6 dp2_6_b dp2c_s vdda gate
xgdn6  dn2_6 dn2_6_b dn2c_s vdda gate

* ------------------------------------------------------------------------
* devices under test
* ------------------------------------------------------------------------
xint1  vdda 0 vinp vinn vref vcm x1p x1n pd ib1 vbc p1 p1b p2 p2b
+ tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b
+ dacs dacs_b rst rst_b int1
xint2  vdda 0 x1p x1n x2p x2n vref vcm pd ib2 vbc p1 p1b p2 p2b
+ t2s t2s_b b2s b2s_b t2i t2i_b b2i b2i_b
+ dp2_0 dp2_0_b dp2_1 dp2_1_b dp2_2 dp2_2_b dp2_3 dp2_3_b dp2_4 dp2_4_b dp2_5 dp2_5_b dp2_6 dp2_6_b
+ dn2_0 dn2_0_b dn2_1 dn2_1_b dn2_2 dn2_2_b dn2_3 dn2_3_b dn2_4 dn2_4_b dn2_5 dn2_5_b dn2_6 dn2_6_b
+ rst rst_b int2

.control
save x1p x1n x2p x2n vref_src
* A 0.5 ns step cap: against 0.2 ns it moved offset_mv by 0.0013 mV (1.2965 mV,
* typical, sample 1) in 64 % of the time.
tran 0.5n 4.05u uic
let x1 = v(x1p)-v(x1n)
let x2 = v(x2p)-v(x2n)

* x1 and x2 in phi1 of sub-period 0 of each period
meas tran x1a find x1 at=2.03u
meas tran x1b find x1 at=3.03u
meas tran x1c find x1 at=4.03u
meas tran x2a find x2 at=2.03u
meas tran x2c find x2 at=4.03u
meas tran vref_set find v(vref_src) at=4u

* reset settled: x1 and x2 moving no more over the last seven periods of reset
meas tran x1_early find x1 at=1.03u
meas tran x2_early find x2 at=1.03u
meas tran x1_late  find x1 at=1.905u
meas tran x2_late  find x2 at=1.905u

* loop identity, x1 in units of 26.67 mV and x2 in units of 50 mV
* x1 drifts by u per period, x2 by x1 - 2v + d2, and d2 counts as 2 d2/15
* of input at N = 16
let unit1 = 0.8/15*vref_set
let unit2 = 0.1*vref_set
let u_os = (x1c-x1a)/unit1/2
let d2_os = ((x2c-x2a)/unit2 - (x1a+x1b)/unit1)/2
let offset_mv = 100*(u_os + 2*d2_os/15)
let x1_drift_mv = 1000*(x1c-x1a)
let x2_drift_mv = 1000*(x2c-x2a)
let reset_drift_mv = 1000*max(abs(x1_late - x1_early), abs(x2_late - x2_early))
echo "reset_drift_mv = $&reset_drift_mv"
echo "x1_drift_mv = $&x1_drift_mv"
echo "x2_drift_mv = $&x2_drift_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
