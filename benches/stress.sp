stress: bootstrap voltages inside both integrators at the input extremes
* ------------------------------------------------------------------------
* stress.sp  worst device voltages of the bootstrapped switches
* ------------------------------------------------------------------------
.include ../cells/tg.spice
.include ../cells/bootsw.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/cmfb_sc.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/vcm.spice
.include ../cells/bias.spice

* ------------------------------------------------------------------------
* supplies, reference, bias
* ------------------------------------------------------------------------
* supply ramps from zero, so the run starts from a power-up
vdd    vdda  0     pwl(0 0 20n {vdd})
vref   vref_src 0  {vref}
rref   vref_src vref 200
xvcm   vref  0     en    vcm   vcm
xbias  vdda  0     pd    ib1   ib2   vbc   bias
ven    en    0     {vdd}
vpd    pd    0     0

* ------------------------------------------------------------------------
* inputs at the top of their range, 0.5 V differential at 0.8 V CM
* ------------------------------------------------------------------------
vinp   vinp_src 0  1.05
vinn   vinn_src 0  0.55
rinp   vinp_src vinp 1k
rinn   vinn_src vinn 1k

* ------------------------------------------------------------------------
* phases and gate lines
* ------------------------------------------------------------------------
* Reset until 1 us, then two periods of eight sub-periods. DAC1 takes the
* opposite sign in sub-periods 0 to 4 of each period, which cancels the
* input's charge over the period, so x1 stays in its range. C21 samples
* x1 in phase 1 of sub-period 0 and transfers in sub-periods 1 to 5.
vph1   ph1   0  pulse(0 1 2n   1n 1n 56.5n 125n)
vph1d  ph1d  0  pulse(0 1 3.5n 1n 1n 56.5n 125n)
vph2   ph2   0  pulse(0 1 64.5n 1n 1n 56.5n 125n)
vph2d  ph2d  0  pulse(0 1 66n  1n 1n 56.5n 125n)
vdac   sdac  0  pulse(0 1 1000n 0.1n 0.1n 624n 1000n)
vsub0  sub0  0  pulse(0 1 1000n 0.1n 0.1n 124n 1000n)
vsub15 sub15 0  pulse(0 1 1125n 0.1n 0.1n 624n 1000n)
bidle  idle  0  v='1-min(1,max(0,(time-1u)/1n))'
bp1    p1s   0  v='{vdd}*v(ph1)'
bp2    p2s   0  v='{vdd}*v(ph2)'

.subckt gate line line_b src vdda
bl   a  0  v='v(src)'
bb   b  0  v='v(vdda)-v(src)'
rl   a  line    100
rb   b  line_b  100
.ends gate

btops  tops_s  0  v='{vdd}*max(v(ph1),v(idle))'
bbots  bots_s  0  v='{vdd}*v(ph1d)*(1-v(idle))'
btopi  topi_s  0  v='{vdd}*v(ph2)*(1-v(idle))'
bboti  boti_s  0  v='{vdd}*v(ph2d)*(1-v(idle))'
bdacp  dacp_s  0  v='{vdd}*v(ph1d)*v(sdac)'
bdacn  dacn_s  0  v=0
bdacs  dacs_s  0  v='{vdd}*max(v(ph2d),v(idle))'
brst   rst_s   0  v='{vdd}*v(idle)'
bt2s   t2s_s   0  v='{vdd}*max(v(ph1)*v(sub0),v(idle))'
bb2s   b2s_s   0  v='{vdd}*v(ph1d)*v(sub0)'
bt2i   t2i_s   0  v='{vdd}*v(ph2)*v(sub15)'
bb2i   b2i_s   0  v='{vdd}*v(ph2d)*v(sub15)'

xgp1   p1    p1b    p1s    vdda  gate
xgp2   p2    p2b    p2s    vdda  gate
xgtops tops  tops_b tops_s vdda  gate
xgbots bots  bots_b bots_s vdda  gate
xgtopi topi  topi_b topi_s vdda  gate
xgboti boti  boti_b boti_s vdda  gate
xgdacp dacp  dacp_b dacp_s vdda  gate
xgdacn dacn  dacn_b dacn_s vdda  gate
xgdacs dacs  dacs_b dacs_s vdda  gate
xgrst  rst   rst_b  rst_s  vdda  gate
xgt2s  t2s   t2s_b  t2s_s  vdda  gate
xgb2s  b2s   b2s_b  b2s_s  vdda  gate
xgt2i  t2i   t2i_b  t2i_s  vdda  gate
xgb2i  b2i   b2i_b  b2i_s  vdda  gate

* DAC2 idle
vlo    lo    0  0
bhi    hi    0  v='v(vdda)'

* ------------------------------------------------------------------------
* devices under test
* ------------------------------------------------------------------------
xi1    vdda 0 vinp vinn vref vcm x1p x1n pd ib1 vbc p1 p1b p2 p2b
+ tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b
+ dacs dacs_b rst rst_b int1
xi2    vdda 0 x1p x1n x2p x2n vref vcm pd ib2 vbc p1 p1b p2 p2b
+ t2s t2s_b b2s b2s_b t2i t2i_b b2i b2i_b
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi rst rst_b int2

.control
* every probe is a v() of its own, so the extracted int1 maps each name
save v(vdda) v(vinp) v(vinn) v(x1p) v(x1n) v(xi1.bp) v(xi1.bn) v(xi2.bp) v(xi2.bn)
save v(bots) v(bots_b) v(boti) v(boti_b) v(b2s) v(b2s_b)
save v(xi1.xbotsp.g) v(xi1.xbotsp.top) v(xi1.xbotsp.bot) v(xi1.xbotsp.x) v(xi1.xbotsp.gc)
save v(xi1.xbotsn.g) v(xi1.xbotsn.top) v(xi1.xbotsn.bot) v(xi1.xbotsn.x) v(xi1.xbotsn.gc)
save v(xi1.xboti.g) v(xi1.xboti.top) v(xi1.xboti.bot) v(xi1.xboti.x) v(xi1.xboti.gc)
save v(xi2.xb2sp.g) v(xi2.xb2sp.top) v(xi2.xb2sp.bot) v(xi2.xb2sp.x) v(xi2.xb2sp.gc)
save v(xi2.xb2sn.g) v(xi2.xb2sn.top) v(xi2.xb2sn.bot) v(xi2.xb2sn.x) v(xi2.xb2sn.gc)
tran 0.1n 3u uic

* the five bootstraps, numbered in the order of the loop below
* A node that is missing leaves its vector at the scalar 0.
* xi1.xbotsp
let vin1 = 0
let vout1 = 0
let vck1 = 0
let vckb1 = 0
let g1 = 0
let top1 = 0
let bot1 = 0
let x1 = 0
let gc1 = 0
let vin1 = v(vinp)
let vout1 = v(xi1.bp)
let vck1 = v(bots)
let vckb1 = v(bots_b)
let g1 = v(xi1.xbotsp.g)
let top1 = v(xi1.xbotsp.top)
let bot1 = v(xi1.xbotsp.bot)
let x1 = v(xi1.xbotsp.x)
let gc1 = v(xi1.xbotsp.gc)
* xi1.xbotsn
let vin2 = 0
let vout2 = 0
let vck2 = 0
let vckb2 = 0
let g2 = 0
let top2 = 0
let bot2 = 0
let x2 = 0
let gc2 = 0
let vin2 = v(vinn)
let vout2 = v(xi1.bn)
let vck2 = v(bots)
let vckb2 = v(bots_b)
let g2 = v(xi1.xbotsn.g)
let top2 = v(xi1.xbotsn.top)
let bot2 = v(xi1.xbotsn.bot)
let x2 = v(xi1.xbotsn.x)
let gc2 = v(xi1.xbotsn.gc)
* xi1.xboti
let vin3 = 0
let vout3 = 0
let vck3 = 0
let vckb3 = 0
let g3 = 0
let top3 = 0
let bot3 = 0
let x3 = 0
let gc3 = 0
let vin3 = v(xi1.bp)
let vout3 = v(xi1.bn)
let vck3 = v(boti)
let vckb3 = v(boti_b)
let g3 = v(xi1.xboti.g)
let top3 = v(xi1.xboti.top)
let bot3 = v(xi1.xboti.bot)
let x3 = v(xi1.xboti.x)
let gc3 = v(xi1.xboti.gc)
* xi2.xb2sp
let vin4 = 0
let vout4 = 0
let vck4 = 0
let vckb4 = 0
let g4 = 0
let top4 = 0
let bot4 = 0
let x4 = 0
let gc4 = 0
let vin4 = v(x1p)
let vout4 = v(xi2.bp)
let vck4 = v(b2s)
let vckb4 = v(b2s_b)
let g4 = v(xi2.xb2sp.g)
let top4 = v(xi2.xb2sp.top)
let bot4 = v(xi2.xb2sp.bot)
let x4 = v(xi2.xb2sp.x)
let gc4 = v(xi2.xb2sp.gc)
* xi2.xb2sn
let vin5 = 0
let vout5 = 0
let vck5 = 0
let vckb5 = 0
let g5 = 0
let top5 = 0
let bot5 = 0
let x5 = 0
let gc5 = 0
let vin5 = v(x1n)
let vout5 = v(xi2.bn)
let vck5 = v(b2s)
let vckb5 = v(b2s_b)
let g5 = v(xi2.xb2sn.g)
let top5 = v(xi2.xb2sn.top)
let bot5 = v(xi2.xb2sn.bot)
let x5 = v(xi2.xb2sn.x)
let gc5 = v(xi2.xb2sn.gc)

* worst voltages
* gate_v is the boosted gate of each main switch to either channel end.
* device_v is every pair of terminals of every device of each bootstrap,
* gate to channel ends and across each channel, at every point.
* A node that is missing leaves its vector a scalar, which sets bad, and
* bad turns both figures into a failing value.
let gate_v = 0
let device_v = 0
let bad = 0
let k = 1
while k le 5
  let vin  = vin$&k
  let vout = vout$&k
  let vck  = vck$&k
  let vckb = vckb$&k
  let g    = g$&k
  let top  = top$&k
  let bot  = bot$&k
  let x    = x$&k
  let gc   = gc$&k
  let vd   = v(vdda)
  let shortest = min(min(min(length(vin), length(vout)), min(length(vck), length(vckb))), min(min(length(g), length(top)), min(min(length(bot), length(x)), length(gc))))
  if shortest lt 2
    let bad = 1
  end

  let m = max(vecmax(abs(g-vin)), vecmax(abs(g-vout)))
  let gate_v = max(gate_v, m)
  let device_v = max(device_v, m)
  let device_v = max(device_v, max(vecmax(abs(g-bot)), vecmax(abs(vckb-bot))))
  let device_v = max(device_v, max(vecmax(abs(g-top)), vecmax(abs(g-vd))))
  let device_v = max(device_v, max(vecmax(abs(x-g)), vecmax(abs(x-top))))
  let device_v = max(device_v, max(vecmax(abs(vck-x)), vecmax(abs(vck-bot))))
  let device_v = max(device_v, max(vecmax(abs(vd-g)), vecmax(abs(vd-gc))))
  let device_v = max(device_v, max(vecmax(abs(vckb-gc)), vecmax(abs(vckb))))
  let device_v = max(device_v, vecmax(abs(vck-vd)))
  let device_v = max(device_v, max(vecmax(abs(vin-vout)), vecmax(abs(bot-vin))))
  let device_v = max(device_v, max(vecmax(abs(bot-vout)), vecmax(abs(bot))))
  let device_v = max(device_v, max(vecmax(abs(top-vd)), vecmax(abs(x-vd))))
  let device_v = max(device_v, max(vecmax(abs(x-bot)), vecmax(abs(g-gc))))
  let device_v = max(device_v, vecmax(abs(gc)))
  let k = k + 1
end
if bad gt 0
  let gate_v = 99
  let device_v = 99
end

* boost of the input switch at the top of the range, 40 ns into phase 1
meas tran gboost find g1 at=2.045u
meas tran bboost find bot1 at=2.045u
let boost_v = gboost - bboost

* a bootstrap that does not boost to within 0.6 to 0.9 of the supply
* fails the row, however low its stress
let vsup = vecmax(v(vdda))
if boost_v lt 0.6*vsup or boost_v gt 0.9*vsup
  let gate_v = 99
end
echo "boost_v = $&boost_v"
echo "gate_v = $&gate_v"
echo "device_v = $&device_v"
.endc
.end
