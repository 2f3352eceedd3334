offset_phi2: ota1 offset at the summing nodes in the held transfer phase
* ------------------------------------------------------------------------
* offset_phi2.sp  first-integrator offset in the transfer phase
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
* The switched-capacitor CMFB leaves cmc undefined in an operating point,
* so the run starts from a supply ramp under uic and clocks the integrator
* in reset until the bias and the common mode have settled. Two transfers
* follow, and the second is held, which leaves ota1 in its transfer
* configuration with the refresh caps across the sense caps as in every
* phi2, and a static circuit that ngspice crosses in a few large steps.
vdd    vdda  0     pwl(0 0 20n {vdd})
vref   vref_src 0  {vref}
rref   vref_src vref 200
ven    en    0     {vdd}
vpd    pd    0     0
xvcm   vref  0     en    vcm   vcm
xbias  vdda  0     pd    ib1   ib2   vbc   bias
xmib2  ib2   ib2   vdda  vdda  sg13_lv_pmos w=4u l=1u

* ------------------------------------------------------------------------
* input, 0.2 V differential at 0.55 V CM, each side through 1 kOhm
* ------------------------------------------------------------------------
* The sign flips in the first transfer phase, so the second transfer
* brings x1 back near zero and ota1's finite gain adds nothing to the
* summing-node reading.
.param vstep=0.1 tflip=1090n
vinp   vinp_src 0  pwl(0 {0.55+vstep} {tflip} {0.55+vstep} {tflip+1n} {0.55-vstep})
vinn   vinn_src 0  pwl(0 {0.55-vstep} {tflip} {0.55-vstep} {tflip+1n} {0.55+vstep})
rinp   vinp_src vinp 1k
rinn   vinn_src vinn 1k

* ------------------------------------------------------------------------
* phases, 125 ns sub-period, phi1 on CLK low
* ------------------------------------------------------------------------
vph1   ph1   0  pulse(0 1 2n   1n 1n 56.5n 125n)
vph1d  ph1d  0  pulse(0 1 3.5n 1n 1n 56.5n 125n)
vph2   ph2   0  pulse(0 1 64.5n 1n 1n 56.5n 125n)
vph2d  ph2d  0  pulse(0 1 66n  1n 1n 56.5n 125n)

* reset until 1 us, two transfers, the second held from 1.22 us
.param trel=995n thold=1220n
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

* no DAC1 injection, the DAC bottoms stay shorted
btops  tops_s  0  v='max(v(p1s),{vdd}*v(idle))'
bbots  bots_s  0  v='v(p1ds)*(1-v(idle))'
btopi  topi_s  0  v='v(p2s)*(1-v(idle))'
bboti  boti_s  0  v='v(p2ds)*(1-v(idle))'
bdacp  dacp_s  0  v=0
bdacn  dacn_s  0  v=0
bdacs  dacs_s  0  v='{vdd}'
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
save x1p x1n vcm vinp_src vinn_src xdut.sump xdut.sumn
* the 1 ns step cap gives the figure of a 0.1 ns cap in a fifth of the time
tran 1n 1.5u uic

* ------------------------------------------------------------------------
* summing nodes and the charge on CI1
* ------------------------------------------------------------------------
* Each measure starts from a value that fails a check below, so a probe
* that does not resolve on the extracted int1 fails the row. The charge on
* CI1 is read as x1 less the summing node, because in phi1 the summing
* node floats and x1 follows its kicks.
let sum_p = -1
let sum_n = -1
let sum_d_early = -1
let sum_d_mid = -1
let q_start = 0
let q_mid = 0
let q_end = 0
let sum_d = v(xdut.sump)-v(xdut.sumn)
let q = v(x1p)-v(x1n)-sum_d
let vind = v(vinp_src)-v(vinn_src)

meas tran sum_p       find v(xdut.sump) at=1.5u
meas tran sum_n       find v(xdut.sumn) at=1.5u
meas tran sum_d_early find sum_d at=1.35u
meas tran sum_d_mid   find sum_d at=1120n
meas tran q_start     find q at=1060n
meas tran q_mid       find q at=1120n
meas tran q_end       find q at=1.5u
meas tran vin_up      find vind at=1050n
meas tran vin_down    find vind at=1175n
meas tran vcm_end     find v(vcm) at=1.5u

let sum_offset_mv = 1000*(sum_p-sum_n)
let sum_cm_mv = 1000*(0.5*(sum_p+sum_n)-vcm_end)
let hold_drift_mv = abs(sum_offset_mv-1000*sum_d_early)
let step_up_mv = 1000*(q_mid-q_start)
let step_down_mv = 1000*(q_end-q_mid)

* ------------------------------------------------------------------------
* integration checks
* ------------------------------------------------------------------------
* Each step is Cin over CI1 (0.5 pF over 15 pF) of the sampled input,
* 6.67 mV at 0.2 V, and the offset adds under 0.3 mV at 3 sigma. CI1 is
* about nine times the rest of the summing node, so charge sharing alone
* comes within about 10 % of the step, and the summing node is also held
* to a virtual ground: it may move by 5 % of the second step at most.
let design_up_mv = 1000*vin_up/30
let design_down_mv = 1000*vin_down/30
let step_err_pct = 100*max(abs(step_up_mv/design_up_mv-1), abs(step_down_mv/design_down_mv-1))
let ground_err_pct = 100*abs(sum_offset_mv-1000*sum_d_mid)/max(abs(step_down_mv), 1e-3)

* ------------------------------------------------------------------------
* input-referred offset
* ------------------------------------------------------------------------
* Each transfer carries the summing-node offset on the whole top plate
* and the input on Cin alone. Ctop is Cin 0.5 pF, the eight DAC1 units
* 0.8 pF and about 80 fF of extracted top-plate wiring (int1 layout
* note, section 4), 1.38 pF. The ratio is fixed rather than fitted from
* one run's drift, because that drift also holds about 2 mV of switch
* charge injection, common to every sample. Over 40 samples the drift
* follows the summing-node figure with a slope of 2.72.
let top_ratio = 1.38/0.5
let offset_mv = top_ratio*sum_offset_mv

* input that gives the net charge of the two transfers, which holds the
* switches' charge injection as well as the offset
let drift_offset_mv = (15/0.5)*(step_up_mv+step_down_mv)/2

* failed checks give 1000 mV
if abs(sum_cm_mv) gt 50
  echo "offset_phi2: summing nodes $&sum_cm_mv mV from VCM, probe xdut.sump or xdut.sumn not resolved"
  let offset_mv = 1000
end
if step_err_pct gt 10
  echo "offset_phi2: charge steps $&step_up_mv mV and $&step_down_mv mV, designed $&design_up_mv mV and $&design_down_mv mV"
  let offset_mv = 1000
end
if ground_err_pct gt 5
  echo "offset_phi2: summing node moved $&ground_err_pct % of the step, no virtual ground"
  let offset_mv = 1000
end
if hold_drift_mv gt 0.05
  echo "offset_phi2: summing-node offset moved $&hold_drift_mv mV in the hold"
  let offset_mv = 1000
end

echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"
echo "step_err_pct = $&step_err_pct"
echo "ground_err_pct = $&ground_err_pct"
echo "sum_cm_mv = $&sum_cm_mv"
echo "hold_drift_mv = $&hold_drift_mv"
echo "sum_offset_mv = $&sum_offset_mv"
echo "drift_offset_mv = $&drift_offset_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
