bias_start: beta-multiplier start-up from several initial states
* ------------------------------------------------------------------------
* bias_start.sp  bias start-up from eight initial states
* ------------------------------------------------------------------------
.include ../cells/bias.spice

* ------------------------------------------------------------------------
* supplies and power-down
* ------------------------------------------------------------------------
* one copy wakes from power-down at 1 us, one sees its supply ramp over 1 us
vdd   vdda 0 {vdd}
vramp vramp 0 pwl(0 0 1u {vdd})
vpdlo pdlo 0 0
vpd   pdw_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd   pdw_src pdw 1k

* ------------------------------------------------------------------------
* bias copies
* ------------------------------------------------------------------------
* one copy per initial state, each into OTA-like diode loads
.subckt biasload vdda pd
x0   vdda 0 pd ib1 ib2 vbc bias
vs1  vdda s1 0
xd1  ib1 ib1 s1 s1 sg13_lv_pmos w=8u l=1u ng=2
xd2  ib2 ib2 vdda vdda sg13_lv_pmos w=4u l=1u
.ends biasload

xzero vdda  pdlo biasload
xoff  vdda  pdlo biasload
xarm  vdda  pdlo biasload
xover vdda  pdlo biasload
xmid  vdda  pdlo biasload
xwake vdda  pdw  biasload
xramp vramp pdlo biasload
xrest vdda  pdlo biasload

* ------------------------------------------------------------------------
* initial states
* ------------------------------------------------------------------------
* .ic takes no parameters, so each state is forced instead from sources at
* fractions of {vdd}, and follows the corner's supply. Every node of a copy is
* held through a switch until 1 ns and then released together, so that no
* node is kicked through the gate capacitances as its neighbours are set.
* The zero, wake and ramp copies start with every node at 0 V under uic.
.model sinit sw vt=0.5 vh=0.1 ron=1 roff=1e15
vinit init 0 pwl(0 1 1n 1 1.01n 0)
vhi   lhi  0 {vdd}
vhalf lhalf 0 {vdd/2}
vsixt lsixt 0 {vdd/6}
vtwel ltwel 0 {vdd/12}

.subckt state vbn vbp src ib1 ib2 vbc arm su1 su2 su3 sst pdb
+ lvbn lvbp lsrc lib1 lib2 lvbc larm lsu1 lsu2 lsu3 lsst lpdb init
s1  vbn lvbn init 0 sinit
s2  vbp lvbp init 0 sinit
s3  src lsrc init 0 sinit
s4  ib1 lib1 init 0 sinit
s5  ib2 lib2 init 0 sinit
s6  vbc lvbc init 0 sinit
s7  arm larm init 0 sinit
s8  su1 lsu1 init 0 sinit
s9  su2 lsu2 init 0 sinit
s10 su3 lsu3 init 0 sinit
s11 sst lsst init 0 sinit
s12 pdb lpdb init 0 sinit
.ends state

*       vbn vbp src ib1 ib2 vbc arm su1 su2 su3 sst pdb
* every output and bias line high
xsoff  xoff.x0.vbn xoff.x0.vbp xoff.x0.src xoff.ib1 xoff.ib2 xoff.vbc
+ xoff.x0.arm xoff.x0.su1 xoff.x0.su2 xoff.x0.su3 xoff.x0.sst xoff.x0.pdb
+ 0 lhi 0 lhi lhi lhi 0 0 0 0 0 0 init state

* start-up armed with the core off
xsarm  xarm.x0.vbn xarm.x0.vbp xarm.x0.src xarm.ib1 xarm.ib2 xarm.vbc
+ xarm.x0.arm xarm.x0.su1 xarm.x0.su2 xarm.x0.su3 xarm.x0.sst xarm.x0.pdb
+ 0 lhi 0 0 0 0 lhi 0 0 0 0 lhi init state

* NMOS gate overdriven, common-mode line low
xsover xover.x0.vbn xover.x0.vbp xover.x0.src xover.ib1 xover.ib2 xover.vbc
+ xover.x0.arm xover.x0.su1 xover.x0.su2 xover.x0.su3 xover.x0.sst xover.x0.pdb
+ lhi 0 0 0 0 0 0 0 0 0 0 lhi init state

* core part-way up
xsmid  xmid.x0.vbn xmid.x0.vbp xmid.x0.src xmid.ib1 xmid.ib2 xmid.vbc
+ xmid.x0.arm xmid.x0.su1 xmid.x0.su2 xmid.x0.su3 xmid.x0.sst xmid.x0.pdb
+ lsixt lhalf ltwel 0 0 0 0 0 0 0 0 lhi init state

* zero-current rest: every PMOS gate and drain at the supply and every NMOS
* gate at 0 V with the start-up disarmed, where the loop stays off without
* its start-up. At fast (105 C) leakage alone lifts the core out of this
* state within 0.1 us, so a missing start-up shows at slow and typical only.
xsrest xrest.x0.vbn xrest.x0.vbp xrest.x0.src xrest.ib1 xrest.ib2 xrest.vbc
+ xrest.x0.arm xrest.x0.su1 xrest.x0.su2 xrest.x0.su3 xrest.x0.sst xrest.x0.pdb
+ 0 lhi 0 lhi lhi lhi 0 lhi lhi lhi 0 lhi init state

.control
tran 2n 8u uic

* ------------------------------------------------------------------------
* currents
* ------------------------------------------------------------------------
* final currents
meas tran fzero avg i(v.xzero.vs1) from=7u to=8u
meas tran foff  avg i(v.xoff.vs1)  from=7u to=8u
meas tran farm  avg i(v.xarm.vs1)  from=7u to=8u
meas tran fover avg i(v.xover.vs1) from=7u to=8u
meas tran fmid  avg i(v.xmid.vs1)  from=7u to=8u
meas tran fwake avg i(v.xwake.vs1) from=7u to=8u
meas tran framp avg i(v.xramp.vs1) from=7u to=8u
meas tran frest avg i(v.xrest.vs1) from=7u to=8u

* 1.5 us after the start (the release of the initial state at 1 ns, the end
* of the ramp or the fall of pd)
meas tran azero find i(v.xzero.vs1) at=1.501u
meas tran aoff  find i(v.xoff.vs1)  at=1.501u
meas tran aarm  find i(v.xarm.vs1)  at=1.501u
meas tran aover find i(v.xover.vs1) at=1.501u
meas tran amid  find i(v.xmid.vs1)  at=1.501u
meas tran awake find i(v.xwake.vs1) at=2.5u
meas tran aramp find i(v.xramp.vs1) at=2.5u
meas tran arest find i(v.xrest.vs1) at=1.501u

* ------------------------------------------------------------------------
* median of the final currents
* ------------------------------------------------------------------------
let final = vector(8)
let final[0] = fzero
let final[1] = foff
let final[2] = farm
let final[3] = fover
let final[4] = fmid
let final[5] = fwake
let final[6] = framp
let final[7] = frest
let sorted = final
let i = 0
while i < 7
  let j = 0
  while j < 7 - i
    let lower = sorted[j]
    let upper = sorted[j+1]
    if lower > upper
      let sorted[j] = upper
      let sorted[j+1] = lower
    end
    let j = j + 1
  end
  let i = i + 1
end
let median = (sorted[3] + sorted[4])/2

* ------------------------------------------------------------------------
* errors
* ------------------------------------------------------------------------
* Designed range of the median: 5 uA to 20 uA. The correct start gives
* about 6.0, 10.3 and 16.8 uA at slow, typical and fast (10.1 uA at slow
* 105 C, 11.0 uA at fast -40 C), while a bias stuck at zero or held on a
* wrong branch lands outside.
let range_low  = 5e-6
let range_high = 20e-6
let range_err = 100*max(max((range_low - median)/range_low, (median - range_high)/range_high), 0)

* each copy against its own final value and against the median, both at
* 1.5 us and at the end; a floor of 1 pA keeps a dead copy's ratio finite
let reference = max(abs(median), 1e-12)
let ezero = 100*max(abs(azero - fzero)/max(abs(fzero), 1e-12), max(abs(azero - median), abs(fzero - median))/reference)
let eoff  = 100*max(abs(aoff  - foff)/max(abs(foff), 1e-12),   max(abs(aoff  - median), abs(foff  - median))/reference)
let earm  = 100*max(abs(aarm  - farm)/max(abs(farm), 1e-12),   max(abs(aarm  - median), abs(farm  - median))/reference)
let eover = 100*max(abs(aover - fover)/max(abs(fover), 1e-12), max(abs(aover - median), abs(fover - median))/reference)
let emid  = 100*max(abs(amid  - fmid)/max(abs(fmid), 1e-12),   max(abs(amid  - median), abs(fmid  - median))/reference)
let ewake = 100*max(abs(awake - fwake)/max(abs(fwake), 1e-12), max(abs(awake - median), abs(fwake - median))/reference)
let eramp = 100*max(abs(aramp - framp)/max(abs(framp), 1e-12), max(abs(aramp - median), abs(framp - median))/reference)
let erest = 100*max(abs(arest - frest)/max(abs(frest), 1e-12), max(abs(arest - median), abs(frest - median))/reference)
let worst = max(max(max(max(ezero, eoff), max(earm, eover)), max(max(emid, ewake), max(eramp, erest))), range_err)
print ezero eoff earm eover emid ewake eramp erest range_err

let ifinal = median*1e6
echo "i_final_ua = $&ifinal"
echo "range_err_pct = $&range_err"
echo "err_pct = $&worst"
.endc
.end
