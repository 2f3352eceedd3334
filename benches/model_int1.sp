model_int1: first-integrator transfer of each input level and DAC1 sign
* ------------------------------------------------------------------------
* model_int1.sp  int1 transfer per sample, settling and references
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
* the macro's reference decoupling
xcref  vref  0     cap_cmim w=70u l=70u
xvcm   vref  0     en    vcm   vcm
xbias  vdda  0     pd    ib1   ib2   vbc   bias
xmib2  ib2   ib2   vdda  vdda  sg13_lv_pmos w=4u l=1u
vpd    pd    0     0
ven    en_s  0     pwl(0 0 20n {vdd})
ren    en_s  en    100

* ------------------------------------------------------------------------
* input at 0.55 V CM, each side through 1 kOhm
* ------------------------------------------------------------------------
* Each level is held for two sub-periods, changed in the phase 2 before
* them while the bottoms are shorted, and the second transfer is the one
* measured, as a DC input would give it: two warm-up sub-periods at 0 V
* take the bottoms from their floating reset state to the shorted level,
* then 0.45, -0.45, 0.35, -0.35 .. 0.05, -0.05 and 0 V with DAC1 idle, one
* injection of each sign at 0 V, and one sub-period at 0.45 V with a
* positive injection, the worst step.
.param vicm=0.55
vvd    vd    0  pwl(0 0 2190n 0 2191n 0.45 2440n 0.45 2441n -0.45 2690n -0.45 2691n 0.35 2940n 0.35
+ 2941n -0.35 3190n -0.35 3191n 0.25 3440n 0.25 3441n -0.25 3690n -0.25 3691n 0.15 3940n 0.15
+ 3941n -0.15 4190n -0.15 4191n 0.05 4440n 0.05 4441n -0.05 4690n -0.05 4691n 0 5190n 0 5191n 0.45)
vsn    sn    0  pwl(0 0 4940n 0 4941n 1 5065n 1 5066n 0 5190n 0 5191n 1)
vsp    sp    0  pwl(0 0 5065n 0 5066n 1 5190n 1 5191n 0)
bvinp  vinp_src 0  v='vicm + 0.5*v(vd)'
bvinn  vinn_src 0  v='vicm - 0.5*v(vd)'
rinp   vinp_src vinp 1k
rinn   vinn_src vinn 1k

* ------------------------------------------------------------------------
* phases, 125 ns sub-period, phi1 on CLK low
* ------------------------------------------------------------------------
vph1   ph1   0  pulse(0 1 2n   1n 1n 56.5n 125n)
vph1d  ph1d  0  pulse(0 1 3.5n 1n 1n 56.5n 125n)
vph2   ph2   0  pulse(0 1 64.5n 1n 1n 56.5n 125n)
vph2d  ph2d  0  pulse(0 1 66n  1n 1n 56.5n 125n)

* reset until 1995 ns, then 27 sub-periods from 2000 ns, the phase 2 of
* the last one held from 5.325 us
.param trel=1995n thold=5325n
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
bdacn  dacn_s  0  v='v(p1ds)*v(sn)*(1-v(idle))'
bdacp  dacp_s  0  v='v(p1ds)*v(sp)*(1-v(idle))'
* an idle DAC1 keeps its bottoms shorted in both phases, as swdrv does
bdacs  dacs_s  0  v='max(v(p2ds),{vdd}*max(v(idle),(1-v(sn))*(1-v(sp))))'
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
* x1 carries no C21. int2 samples x1 in phi1 only, when the summing node
* floats and CI1 holds x1's charge, so C21 does not load the transfers
* measured here.
xdut   vdda 0 vinp vinn vref vcm x1p x1n pd ib1 vbc p1 p1b p2 p2b
+ tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b
+ dacs dacs_b rst rst_b int1

.control
save x1p x1n vref vinp_src vinn_src xdut.bp xdut.bn xdut.dp xdut.dn
* A 0.25 ns step cap: against 0.1 ns it moved each x1 end by at most 3.4 uV, the
* phi1 settling errors by 1 % of themselves and ota1's 50 ns error by 0.7 %, at
* slow on the extracted int1, in 54 % of the time.
tran 0.25n 5.85u uic
let xd = v(x1p)-v(x1n)

* x1 before the first transfer and at the end of every phase 2
meas tran x1_start find xd at=2040n
let s = 0
while s lt 27
  let te = 2000n + s*125n + 119n
  meas tran xe find xd at=$&te
  echo "x1_end_$&s = $&xe"
  if s eq 25
    let x1_end_25 = xe
  end
  let s = s + 1
end

* bottom plates at the end of phase 1, against the source and the reference
meas tran bpa find v(xdut.bp) at=2435n
meas tran bna find v(xdut.bn) at=2435n
meas tran spa find v(vinp_src) at=2435n
meas tran sna find v(vinn_src) at=2435n
meas tran bpb find v(xdut.bp) at=2685n
meas tran bnb find v(xdut.bn) at=2685n
meas tran spb find v(vinp_src) at=2685n
meas tran snb find v(vinn_src) at=2685n
let in_settle_err = 1 - 0.5*((bpa-bna)/(spa-sna) + (bpb-bnb)/(spb-snb))
echo "in_settle_err = $&in_settle_err"
meas tran dpa find v(xdut.dp) at=5060n
meas tran dna find v(xdut.dn) at=5060n
meas tran vra find v(vref) at=5060n
meas tran dpb find v(xdut.dp) at=5185n
meas tran dnb find v(xdut.dn) at=5185n
meas tran vrb find v(vref) at=5185n
let dac_settle_err = 1 - 0.5*((dpa-dna)/vra + (dnb-dpb)/vrb)
echo "dac_settle_err = $&dac_settle_err"
meas tran vref_local_v avg v(vref) from=2000n to=5250n
echo "vref_local_v = $&vref_local_v"

* phase-2 settling of the last step, whose phase 2 is held to 5.8 us: the
* response rings after the summing-node kick, so the time constant is the
* one that leaves the same error 50 ns after the top switches close; slew
* is the steepest x1 edge after the first 2 ns, which carry the CI1
* feedthrough
let tq = 2000n + 26*125n + 65n
let t50 = tq + 50n
let tp = tq + 2n
let tr = tq + 15n
meas tran x50 find xd at=$&t50
meas tran xf find xd at=5.8u
let err50 = max(abs(x50 - xf)/abs(xf - x1_end_25), 1e-9)
let ota1_tau_s = 50n/ln(1/err50)
let dxd = deriv(xd)
meas tran ota1_slew_vps max dxd from=$&tp to=$&tr
echo "ota1_err50 = $&err50"
echo "ota1_tau_s = $&ota1_tau_s"
echo "ota1_slew_vps = $&ota1_slew_vps"
.endc
.end
