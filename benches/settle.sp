settle: first-integrator step at the worst injection
* ------------------------------------------------------------------------
* settle.sp  first-integrator step settling
* ------------------------------------------------------------------------
.include ../cells/tg.spice
.include ../cells/ota1.spice
.include ../cells/cmfb_sc.spice
.include ../cells/int1.spice
.include ../cells/vcm.spice
.include ../cells/bias.spice

* ------------------------------------------------------------------------
* supplies, reference, bias
* ------------------------------------------------------------------------
vdd    vdda  0     {vdd}
vref   vref_src 0  {vref}
rref   vref_src vref 200
xvcm   vref  0     en    vcm   vcm
xbias  vdda  0     pd    ib1   ib2   vbc   bias
xmib2  ib2   ib2   vdda  vdda  sg13_lv_pmos w=4u l=1u

* ------------------------------------------------------------------------
* input, 0.5 V differential at 0.6 V CM, each side through 1 kOhm
* ------------------------------------------------------------------------
vinp   vinp_src 0  0.85
vinn   vinn_src 0  0.35
rinp   vinp_src vinp 1k
rinn   vinn_src vinn 1k

* ------------------------------------------------------------------------
* phases, 125 ns sub-period, phi1 on CLK low
* ------------------------------------------------------------------------
vph1   ph1   0  pulse(0 1 2n   1n 1n 56.5n 125n)
vph1d  ph1d  0  pulse(0 1 3.5n 1n 1n 56.5n 125n)
vph2   ph2   0  pulse(0 1 64.5n 1n 1n 56.5n 125n)
vph2d  ph2d  0  pulse(0 1 66n  1n 1n 56.5n 125n)

* Reset until 1 us, then three sub-periods, each with the input and a
* DAC1 injection of the same sign (x1 rises). The third transfer phase is
* held from 1.37 us, where phi2 is high, so its final value is settled.
* Power-down follows at 1.9 us with every phase low.
.param trel=995n thold=1370n tpd=1.9u
bpdst  pdst  0  v='u(time-tpd)'
bidle  idle  0  v='max(1-u(time-trel),v(pdst))'
bhold  hold  0  v='u(time-thold)'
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
bbots  bots_s  0  v='max(v(p1ds),{vdd}*v(idle))'
btopi  topi_s  0  v='v(p2s)*(1-v(idle))'
bboti  boti_s  0  v='v(p2ds)*(1-v(idle))'
bdacn  dacn_s  0  v='v(p1ds)*(1-v(idle))'
bdacp  dacp_s  0  v=0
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
* input switches, 1 mV across, one level per sub-period, own supply
* ------------------------------------------------------------------------
vlevb  lvb   0  pwl(0 0 125n 0.00 127n 0.05 250n 0.05 252n 0.10 375n 0.10 377n 0.15 500n 0.15 502n 0.20 625n 0.20 627n 0.25 750n 0.25 752n 0.30 875n 0.30 877n 0.35 1000n 0.35 1002n 0.40 1125n 0.40 1127n 0.45 1250n 0.45 1252n 0.50 1375n 0.50 1377n 0.55 1500n 0.55 1502n 0.60 1625n 0.60 1627n 0.65 1750n 0.65 1752n 0.70 1875n 0.70 1877n 0.75 2000n 0.75 2002n 0.80 2125n 0.80 2127n 0.85 2250n 0.85 2252n 0.90 2375n 0.90 2377n 0.95 2500n 0.95 2502n 1.00 2625n 1.00 2627n 1.05)
von    onb   0  pulse(0 {vdd} 40n 1n 1n 68n 125n)
bonb   onb_b 0  v='{vdd}-v(onb)'
vdds   vdds  0  {vdd}
xbsw   lvb   swb   onb   onb_b  vdds  0  tg wn=8u wp=24u
vam    swb   lvm   0
xbsw2  lvb   swb2  onb   onb_b  vdds  0  tg wn=8u wp=24u
vam2   swb2  lvm   0
blvm   lvm   0  v='v(lvb)-1m'

.control
save x1p x1n topi vcm vdda vdd#branch vref#branch vam#branch vam2#branch
tran 0.1n 2.8u
let xd = v(x1p)-v(x1n)

* transfer phase starts when topi crosses mid-supply. The start value is
* taken 5 ns earlier, before the summing-node kick reaches x1.
let vhalf = 0.5*v(vdda)[0]
meas tran t0 when v(topi)=vhalf rise=1 td=1.25u
let tpre = t0 - 5n
meas tran x1start find xd at=tpre
let t50 = t0 + 50n
meas tran x1at50 find xd at=t50
meas tran x1final find xd at=1.85u

* error against the held final value
let err_pct = 100*abs(x1at50-x1final)/abs(x1final-x1start)
let step_mv = 1000*(x1final-x1start)
let xcm = 0.5*(v(x1p)+v(x1n))-v(vcm)
meas tran x1cm find xcm at=1.85u
let cm_mv = 1000*x1cm
echo "step_mv = $&step_mv"
echo "x1_cm_offset_mv = $&cm_mv"
echo "err_pct = $&err_pct"

* input switch on-resistance at the end of each on phase
let vtop = v(vdda)[0] - 0.05
let ron_input_kohm = 0
meas tran isw1 find i(vam) at=230n
let rk = 1e-6/abs(isw1)
if 0.05 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw2 find i(vam) at=355n
let rk = 1e-6/abs(isw2)
if 0.10 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw3 find i(vam) at=480n
let rk = 1e-6/abs(isw3)
if 0.15 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw4 find i(vam) at=605n
let rk = 1e-6/abs(isw4)
if 0.20 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw5 find i(vam) at=730n
let rk = 1e-6/abs(isw5)
if 0.25 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw6 find i(vam) at=855n
let rk = 1e-6/abs(isw6)
if 0.30 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw7 find i(vam) at=980n
let rk = 1e-6/abs(isw7)
if 0.35 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw8 find i(vam) at=1105n
let rk = 1e-6/abs(isw8)
if 0.40 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw9 find i(vam) at=1230n
let rk = 1e-6/abs(isw9)
if 0.45 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw10 find i(vam) at=1355n
let rk = 1e-6/abs(isw10)
if 0.50 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw11 find i(vam) at=1480n
let rk = 1e-6/abs(isw11)
if 0.55 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw12 find i(vam) at=1605n
let rk = 1e-6/abs(isw12)
if 0.60 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw13 find i(vam) at=1730n
let rk = 1e-6/abs(isw13)
if 0.65 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw14 find i(vam) at=1855n
let rk = 1e-6/abs(isw14)
if 0.70 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw15 find i(vam) at=1980n
let rk = 1e-6/abs(isw15)
if 0.75 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw16 find i(vam) at=2105n
let rk = 1e-6/abs(isw16)
if 0.80 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw17 find i(vam) at=2230n
let rk = 1e-6/abs(isw17)
if 0.85 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw18 find i(vam) at=2355n
let rk = 1e-6/abs(isw18)
if 0.90 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw19 find i(vam) at=2480n
let rk = 1e-6/abs(isw19)
if 0.95 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw20 find i(vam) at=2605n
let rk = 1e-6/abs(isw20)
if 1.00 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
meas tran isw21 find i(vam) at=2730n
let rk = 1e-6/abs(isw21)
if 1.05 le vtop
  let ron_input_kohm = max(ron_input_kohm, rk)
end
echo "ron_input_kohm = $&ron_input_kohm"
let ron_short_kohm = 0
meas tran ish6 find i(vam2) at=855n
let rk = 1e-6/abs(ish6)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish7 find i(vam2) at=980n
let rk = 1e-6/abs(ish7)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish8 find i(vam2) at=1105n
let rk = 1e-6/abs(ish8)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish9 find i(vam2) at=1230n
let rk = 1e-6/abs(ish9)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish10 find i(vam2) at=1355n
let rk = 1e-6/abs(ish10)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish11 find i(vam2) at=1480n
let rk = 1e-6/abs(ish11)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish12 find i(vam2) at=1605n
let rk = 1e-6/abs(ish12)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish13 find i(vam2) at=1730n
let rk = 1e-6/abs(ish13)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish14 find i(vam2) at=1855n
let rk = 1e-6/abs(ish14)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish15 find i(vam2) at=1980n
let rk = 1e-6/abs(ish15)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish16 find i(vam2) at=2105n
let rk = 1e-6/abs(ish16)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish17 find i(vam2) at=2230n
let rk = 1e-6/abs(ish17)
let ron_short_kohm = max(ron_short_kohm, rk)
meas tran ish18 find i(vam2) at=2355n
let rk = 1e-6/abs(ish18)
let ron_short_kohm = max(ron_short_kohm, rk)
echo "ron_short_kohm = $&ron_short_kohm"

* power-down current of int1 and the bias block, VDDA and VREF
meas tran idd_pd avg i(vdd) from=2.4u to=2.6u
meas tran iref_pd avg i(vref) from=2.4u to=2.6u
let pd_current_na = -1e9*(idd_pd+iref_pd)
echo "pd_current_na = $&pd_current_na"
.endc
.end
