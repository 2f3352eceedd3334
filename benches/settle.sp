settle: first-integrator step at the worst injection
* ------------------------------------------------------------------------
* settle.sp  first-integrator step settling
* ------------------------------------------------------------------------
.include ../cells/tg.spice
.include ../cells/bootsw.spice
.include ../cells/ota1.spice
.include ../cells/cmfb_sc.spice
.include ../cells/int1.spice
.include ../cells/vcm.spice
.include ../cells/bias.spice

* ------------------------------------------------------------------------
* supplies, reference, bias
* ------------------------------------------------------------------------
* supply ramps from zero, so the run starts from a power-up and not from an operating point
vdd    vdda  0     pwl(0 0 20n {vdd})
vref   vref_src 0  {vref}
rref   vref_src vref 200
xvcm   vref  0     en    vcm   vcm
xbias  vdda  0     pd    ib1   ib2   vbc   bias
xmib2  ib2   ib2   vdda  vdda  sg13_lv_pmos w=4u l=1u

* ------------------------------------------------------------------------
* inputs, 0.5 V differential, each side through 1 kOhm
* ------------------------------------------------------------------------
* Six cases, each a release from reset into three transfers: common mode
* 0.55 V, 0.25 V and 0.8 V, each with both signs. Six deep cases follow in
* the same order, each a release into eight transfers, so x1 ends near
* 0.30 V after the seventh and 0.34 V after the eighth, the levels a
* conversion reaches. Each level changes in the reset between two cases.
vinp   vinp_src 0  pwl(0 0.8 3.0u 0.8 3.001u 0.3 4.25u 0.3 4.251u 0.5 5.5u 0.5 5.501u 0
+ 6.75u 0 6.751u 1.05 8.0u 1.05 8.001u 0.55
+ 9.245u 0.55 9.246u 0.8 11.62u 0.8 11.621u 0.3 13.995u 0.3 13.996u 0.5 16.37u 0.5 16.371u 0
+ 18.745u 0 18.746u 1.05 21.12u 1.05 21.121u 0.55)
vinn   vinn_src 0  pwl(0 0.3 3.0u 0.3 3.001u 0.8 4.25u 0.8 4.251u 0 5.5u 0 5.501u 0.5
+ 6.75u 0.5 6.751u 0.55 8.0u 0.55 8.001u 1.05
+ 9.245u 1.05 9.246u 0.3 11.62u 0.3 11.621u 0.8 13.995u 0.8 13.996u 0 16.37u 0 16.371u 0.5
+ 18.745u 0.5 18.746u 0.55 21.12u 0.55 21.121u 1.05)
rinp   vinp_src vinp 1k
rinn   vinn_src vinn 1k

* ------------------------------------------------------------------------
* phases, 125 ns sub-period, phi1 on CLK low
* ------------------------------------------------------------------------
vph1   ph1   0  pulse(0 1 2n   1n 1n 56.5n 125n)
vph1d  ph1d  0  pulse(0 1 3.5n 1n 1n 56.5n 125n)
vph2   ph2   0  pulse(0 1 64.5n 1n 1n 56.5n 125n)
vph2d  ph2d  0  pulse(0 1 66n  1n 1n 56.5n 125n)

* Reset until 1.995 us, then a case every 1.25 us: three sub-periods, each
* with the input and a DAC1 injection of the same sign, so the step is the
* gross step. The third transfer phase is held from 375 ns after the
* release, where phi2 is high, so its final value is settled at 855 ns,
* and reset follows from 875 ns.
* The deep cases start at 9.495 us, one every 2.375 us: six ordinary
* transfers, the seventh held from 875 ns to 1375 ns (read at 1355 ns), the
* eighth, in the sub-period after the hold, held from 1500 ns to 2000 ns
* (read at 1980 ns), then reset. Power-down follows the last case with
* every phase low.
.param trel=1995n tcase=1250n tdeep=9495n tdcase=2375n tpd=23.7u
.func run(k) {u(time-trel-k*tcase)-u(time-trel-k*tcase-875n)}
.func held(k) {u(time-trel-k*tcase-375n)-u(time-trel-k*tcase-875n)}
.func rund(j) {u(time-tdeep-j*tdcase)-u(time-tdeep-j*tdcase-2000n)}
.func heldd(j) {u(time-tdeep-j*tdcase-875n)-u(time-tdeep-j*tdcase-1375n)
+ +u(time-tdeep-j*tdcase-1500n)-u(time-tdeep-j*tdcase-2000n)}
bpdst  pdst  0  v='u(time-tpd)'
bidle  idle  0  v='max(1-run(0)-run(1)-run(2)-run(3)-run(4)-run(5)
+ -rund(0)-rund(1)-rund(2)-rund(3)-rund(4)-rund(5),v(pdst))'
bhold  hold  0  v='held(0)+held(1)+held(2)+held(3)+held(4)+held(5)
+ +heldd(0)+heldd(1)+heldd(2)+heldd(3)+heldd(4)+heldd(5)'
bpos   pos   0  v='run(0)+run(2)+run(4)+rund(0)+rund(2)+rund(4)'
bp1    p1s   0  v='{vdd}*v(ph1)*(1-v(hold))*(1-v(pdst))'
bp1d   p1ds  0  v='{vdd}*v(ph1d)*(1-v(hold))*(1-v(pdst))'
bp2    p2s   0  v='{vdd}*max(v(ph2),v(hold))*(1-v(pdst))'
bp2d   p2ds  0  v='{vdd}*max(v(ph2d),v(hold))*(1-v(pdst))'

* gate lines through 100 Ohm
.subckt gate line line_b src vdda
bl   a  0  v='v(src)'
bb   b  0  v='v(vdda)-v(src)'
rl   a  line    100
rb   b  line_b  100
.ends gate

btops  tops_s  0  v='max(v(p1s),{vdd}*v(idle))'
bbots  bots_s  0  v='v(p1ds)*(1-v(idle))'
btopi  topi_s  0  v='v(p2s)*(1-v(idle))'
bboti  boti_s  0  v='v(p2ds)*(1-v(idle))'
bdacn  dacn_s  0  v='v(p1ds)*(1-v(idle))*v(pos)'
bdacp  dacp_s  0  v='v(p1ds)*(1-v(idle))*(1-v(pos))'
bdacs  dacs_s  0  v='max(v(p2ds),{vdd}*v(idle))'
brst   rst_s   0  v='{vdd}*v(idle)'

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

* ------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------
bpd    pd_s  0  v='{vdd}*v(pdst)'
rpd    pd_s  pd    100
ben    en_s  0  v='{vdd}*(1-v(pdst))'
ren    en_s  en    100
xdut   vdda 0 vinp vinn vref vcm x1p x1n pd ib1 vbc p1 p1b p2 p2b
+ tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b
+ dacs dacs_b rst rst_b int1

* ------------------------------------------------------------------------
* input switch on-resistance, clocked
* ------------------------------------------------------------------------
* A copy of the bootstrapped switch settles a known 20 pF each phi1, from
* 90 mV above its level (the level step and a kick through the cap), down
* a ladder of levels from 1.05 V to 0 V, after three phases at 1.05 V. Ron is the settling time constant
* over 20 pF, from the error at 10 ns and 30 ns after the gate rises. It
* runs from its own supply, so the power-down current below leaves it out.
* The C21 sampling switches are the same cell, so their range of 0.1 V to
* 0.6 V is read from the same ladder. The copy has the 75 fF cap and no
* wiring, so its boost is near 0.8 VDDA, above the 0.67 VDDA of the drawn
* input switches with their 156 fF.
vdds   vdds  0  {vdd}
vckr   ckr   0  pulse(0 {vdd} 252n 1n 1n 55n 125n)
bckrb  ckr_b 0  v='{vdd}-v(ckr)'
vlevr  levr  0  pwl(0 1.05 251n 1.05 375n 1.05 376n 1.05 500n 1.05 501n 1.05 625n 1.05 626n 1.05
+ 750n 1.05 751n 1.00 875n 1.00 876n 0.95 1000n 0.95 1001n 0.90 1125n 0.90 1126n 0.85 1250n 0.85
+ 1251n 0.80 1375n 0.80 1376n 0.75 1500n 0.75 1501n 0.70 1625n 0.70 1626n 0.65 1750n 0.65 1751n 0.60
+ 1875n 0.60 1876n 0.55 2000n 0.55 2001n 0.50 2125n 0.50 2126n 0.45 2250n 0.45 2251n 0.40 2375n 0.40
+ 2376n 0.35 2500n 0.35 2501n 0.30 2625n 0.30 2626n 0.25 2750n 0.25 2751n 0.20 2875n 0.20 2876n 0.15
+ 3000n 0.15 3001n 0.10 3125n 0.10 3126n 0.05 3250n 0.05 3251n 0.00 3375n 0.00)
xron   levr  swr   ckr   ckr_b  vdds  0  bootsw
cron   swr   kick  20p
vkick  kick  0  pwl( 0 0 590n 0.00 590.5n 0.04 715n 0.04 715.5n 0.08 840n 0.08 840.5n 0.12 965n 0.12
+ 965.5n 0.16 1090n 0.16 1090.5n 0.20 1215n 0.20 1215.5n 0.24 1340n 0.24 1340.5n 0.28 1465n 0.28
+ 1465.5n 0.32 1590n 0.32 1590.5n 0.36 1715n 0.36 1715.5n 0.40 1840n 0.40 1840.5n 0.44 1965n 0.44
+ 1965.5n 0.48 2090n 0.48 2090.5n 0.52 2215n 0.52 2215.5n 0.56 2340n 0.56 2340.5n 0.60 2465n 0.60
+ 2465.5n 0.64 2590n 0.64 2590.5n 0.68 2715n 0.68 2715.5n 0.72 2840n 0.72 2840.5n 0.76 2965n 0.76
+ 2965.5n 0.80 3090n 0.80 3090.5n 0.84 3215n 0.84 3215.5n 0.88 3340n 0.88 3340.5n 0.92)

.control
save x1p x1n topi vcm vdda vdd#branch vref#branch swr vinp_src vinn_src v(xdut.bp) v(xdut.bn)
tran 0.1n 24.2u uic

* transfer settling, each case
* The transfer phase starts when topi crosses mid-supply in the measured
* sub-period: the third of each case, then the seventh and the eighth of
* each deep case. The start value is taken 5 ns earlier, before the
* summing-node kick reaches x1, and the error is the largest from 50 ns to
* the end of the phase (56.5 ns) against the held final value, over the
* step. Each figure is the worse of both signs at one common mode and level.
let xd = v(x1p)-v(x1n)
let xcm = 0.5*(v(x1p)+v(x1n))-v(vcm)
let vind = v(vinp_src)-v(vinn_src)
let bd = v(xdut.bp)-v(xdut.bn)
let vhalf = 0.5*vecmax(v(vdda))
foreach name cm055 cm025 cm080 x030_cm055 x030_cm025 x030_cm080 x034_cm055 x034_cm025 x034_cm080
  let err_pct_$name = 0
end
let err_pct = 0
let cm_mv = 0
let tau_short = 0
let k = 0
foreach case cm055 cm055 cm025 cm025 cm080 cm080 x030_cm055 x034_cm055 x030_cm055 x034_cm055 x030_cm025 x034_cm025 x030_cm025 x034_cm025 x030_cm080 x034_cm080 x030_cm080 x034_cm080
  if k lt 6
    let trel_k = 1995n + k*1250n
    let tsearch = trel_k + 255n
    let tfin = trel_k + 855n
    let sign_k = 1 - 2*(k - 2*floor(k/2))
  else
    let d = k - 6
    let j = floor(d/2)
    let lev = d - 2*j
    let trel_k = 9495n + j*2375n
    let tsearch = trel_k + 755n + lev*625n
    let tfin = trel_k + 1355n + lev*625n
    let sign_k = 1 - 2*(j - 2*floor(j/2))
  end
  meas tran t0 when v(topi)=vhalf rise=1 td=$&tsearch
  let tpre = t0 - 5n
  let t50 = t0 + 50n
  let tend = t0 + 56.5n
  let tin = t0 - 20n
  meas tran x1start find xd at=$&tpre
  meas tran x1final find xd at=$&tfin
  meas tran vin_applied find vind at=$&tin
  let errv = abs(xd - x1final)
  meas tran errmax max errv from=$&t50 to=$&tend
  let step_mv = 1000*(x1final-x1start)
  let err_k = 100*errmax/abs(x1final-x1start)

* designed step, input and DAC1 charge over CI1 (0.65 pC over 15 pF,
* 43.3 mV, at 0.5 V); an integrator that moves 10 % off it fails the row
* whatever its own settling
  let step_design_mv = 1000*(0.5*vin_applied + sign_k*0.8*0.5)/15
  if abs(step_mv - step_design_mv) gt 0.1*abs(step_design_mv)
    let err_k = 100
  end

  if sign_k gt 0
    echo "step_up_mv_$case = $&step_mv"
  else
    echo "step_down_mv_$case = $&step_mv"
  end
  let err_pct_$case = max(err_pct_$case, err_k)
  let err_pct = max(err_pct, err_k)

* bottom short, time constant of the bottom-plate difference between 3 ns
* and 8 ns into the phase; a difference that does not decay leaves 1000 ns
  let tb1 = t0 + 3n
  let tb2 = t0 + 8n
  meas tran bd1 find bd at=$&tb1
  meas tran bd2 find bd at=$&tb2
  let tau_k = 1000
  if abs(bd2) lt abs(bd1) and bd1*bd2 gt 0
    let tau_k = 1e9*5e-9/ln(bd1/bd2)
  end
  let tau_short = max(tau_short, tau_k)

  meas tran x1cm find xcm at=$&tfin
  let cm_mv = max(cm_mv, abs(1000*x1cm))
  let k = k + 1
end
foreach name cm055 cm025 cm080 x030_cm055 x030_cm025 x030_cm080 x034_cm055 x034_cm025 x034_cm080
  let err_name = err_pct_$name
  echo "err_pct_$name = $&err_name"
end
echo "err_pct = $&err_pct"
echo "x1_cm_offset_mv = $&cm_mv"
echo "short_tau_ns = $&tau_short"

* input switch on-resistance, worst of each range
* A fit that does not decay leaves 1000 kOhm, so the row fails.
let ron_input_kohm = 0
let ron_c21_kohm = 0
let k = 3
while k le 24
  let tg = 252n + k*125n
  let t1 = tg + 10n
  let t2 = tg + 30n
  let lev = 1.20 - 0.05*k
  meas tran sr1 find v(swr) at=$&t1
  meas tran sr2 find v(swr) at=$&t2
  let e1 = sr1 - lev
  let e2 = sr2 - lev
  let rk = 1000
  if e1 gt 0 and e2 gt 0 and e2 lt e1
    let rk = 1e-3*20e-9/(20e-12*ln(e1/e2))
  end
  let ron_input_kohm = max(ron_input_kohm, rk)
  if lev ge 0.099 and lev le 0.601
    let ron_c21_kohm = max(ron_c21_kohm, rk)
  end
  let k = k + 1
end
echo "ron_input_kohm = $&ron_input_kohm"
echo "ron_c21_kohm = $&ron_c21_kohm"

* power-down current of int1 and the bias block, VDDA and VREF
meas tran idd_pd avg i(vdd) from=24.0u to=24.2u
meas tran iref_pd avg i(vref) from=24.0u to=24.2u
let pd_current_na = -1e9*(idd_pd+iref_pd)
echo "pd_current_na = $&pd_current_na"
.endc
.end
