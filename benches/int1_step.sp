int1_step: first-integrator transfer of one input and one DAC1 charge
* ------------------------------------------------------------------------
* int1_step.sp  first-integrator step per sub-period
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
* supply ramps from zero, so the run starts from a power-up
vdd    vdda  0     pwl(0 0 20n {vdd})
vref   vref_src 0  {vref}
rref   vref_src vref 200
ven    en    0     {vdd}
vpd    pd    0     0
xvcm   vref  0     en    vcm   vcm
xbias  vdda  0     pd    ib1   ib2   vbc   bias
xmib2  ib2   ib2   vdda  vdda  sg13_lv_pmos w=4u l=1u

* ------------------------------------------------------------------------
* input, 0.5 V differential at 0.55 V CM, each side through 1 kOhm
* ------------------------------------------------------------------------
vinp   vinp_src 0  0.8
vinn   vinn_src 0  0.3
rinp   vinp_src vinp 1k
rinn   vinn_src vinn 1k

* ------------------------------------------------------------------------
* phases, 125 ns sub-period, phi1 on CLK low
* ------------------------------------------------------------------------
vph1   ph1   0  pulse(0 1 2n   1n 1n 56.5n 125n)
vph1d  ph1d  0  pulse(0 1 3.5n 1n 1n 56.5n 125n)
vph2   ph2   0  pulse(0 1 64.5n 1n 1n 56.5n 125n)
vph2d  ph2d  0  pulse(0 1 66n  1n 1n 56.5n 125n)

* Reset until 2 us, then two sub-periods, each with the input and a DAC1
* injection of the same sign. The second transfer is held from 2.245 us,
* where phi2 is high, so x1 settles before it is read.
.param trel=1995n thold=2245n
bidle  idle  0  v='1-u(time-trel)'
bhold  hold  0  v='u(time-thold)'
bp1    p1s   0  v='{vdd}*v(ph1)*(1-v(hold))'
bp1d   p1ds  0  v='{vdd}*v(ph1d)*(1-v(hold))'
bp2    p2s   0  v='{vdd}*max(v(ph2),v(hold))'
bp2d   p2ds  0  v='{vdd}*max(v(ph2d),v(hold))'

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
xdut   vdda 0 vinp vinn vref vcm x1p x1n pd ib1 vbc p1 p1b p2 p2b
+ tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b
+ dacs dacs_b rst rst_b int1

.control
save x1p x1n topi vcm vdda
tran 0.1n 2.6u uic
let xd = v(x1p)-v(x1n)

* each transfer moves 0.65 pC over 15 pF, 43.3 mV, and the step is the
* mean of the two
let vhalf = 0.5*vecmax(v(vdda))
meas tran t1 when v(topi)=vhalf rise=1 td=2.0u
let tpre = t1 - 5n
meas tran x1start find xd at=tpre
meas tran x1final find xd at=2.55u
let step_mv = 500*(x1final-x1start)

* A missing crossing leaves no transfer to measure, so the row fails.
if t1 lt 2.0u or t1 gt 2.1u
  let step_mv = 0
end

* settling of the second transfer, 50 ns after topi rises, against its
* held final value
meas tran t2 when v(topi)=vhalf rise=2 td=2.0u
let tpre2 = t2 - 5n
let t50 = t2 + 50n
meas tran x1pre2 find xd at=tpre2
meas tran x1at50 find xd at=t50
let err_pct = 100*abs(x1at50-x1final)/abs(x1final-x1pre2)
echo "err_pct = $&err_pct"

let xcm = 0.5*(v(x1p)+v(x1n))-v(vcm)
meas tran x1cm find xcm at=2.55u
let cm_mv = 1000*x1cm
echo "step_mv = $&step_mv"
echo "x1_cm_offset_mv = $&cm_mv"
.endc
.end
