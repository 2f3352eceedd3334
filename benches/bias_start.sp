bias_start: beta-multiplier start-up from several initial states
* ------------------------------------------------------------------------
* bias_start.sp  bias start-up from eight initial states
* ------------------------------------------------------------------------
.include ../cells/bias.spice

* supplies and power-down
* one copy wakes from power-down at 1 us, one sees its supply ramp over 1 us
vdd   vdda 0 {vdd}
vramp vramp 0 pwl(0 0 1u {vdd})
vlow  vlow 0 1.08
vpdlo pdlo 0 0
vpd   pdw_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd   pdw_src pdw 1k

* one bias copy per initial state, each into OTA-like diode loads
.subckt biasload vdda pd
x0   vdda 0 pd ib1 ib2 vbc bias
vs1  vdda s1 0
xd1  ib1 ib1 s1 s1 sg13_lv_pmos w=8u l=1u ng=2
xd2  ib2 ib2 vdda vdda sg13_lv_pmos w=4u l=1u
.ends biasload

xzero vdda pdlo biasload
xoff  vdda pdlo biasload
xarm  vdda pdlo biasload
xover vdda pdlo biasload
xmid  vdda pdlo biasload
xwake vdda pdw  biasload
xramp vramp pdlo biasload
xrest vlow  pdlo biasload

* initial states
* all zero: nodes without .ic start at 0 V under uic
* .ic takes no parameters, so high nodes start at 1.08 V, the lowest supply
.ic v(xoff.x0.vbp)=1.08 v(xoff.vbc)=1.08 v(xoff.ib1)=1.08 v(xoff.ib2)=1.08
.ic v(xarm.x0.vbp)=1.08 v(xarm.x0.arm)=1.08 v(xarm.x0.pdb)=1.08
.ic v(xover.x0.vbn)=1.08 v(xover.vbc)=0 v(xover.x0.pdb)=1.08
.ic v(xmid.x0.vbn)=0.2 v(xmid.x0.vbp)=0.6 v(xmid.x0.src)=0.1 v(xmid.x0.pdb)=1.08
* zero-current rest: this copy runs from 1.08 V so that every node can sit exactly
* where the loop would stay off without its start-up
.ic v(xrest.x0.vbp)=1.08 v(xrest.vbc)=1.08 v(xrest.ib1)=1.08 v(xrest.ib2)=1.08 v(xrest.s1)=1.08
.ic v(xrest.x0.pdb)=1.08 v(xrest.x0.su1)=1.08 v(xrest.x0.su2)=1.08 v(xrest.x0.su3)=1.08

.control
tran 2n 8u uic

* final currents
meas tran fzero avg i(v.xzero.vs1) from=7u to=8u
meas tran foff  avg i(v.xoff.vs1)  from=7u to=8u
meas tran farm  avg i(v.xarm.vs1)  from=7u to=8u
meas tran fover avg i(v.xover.vs1) from=7u to=8u
meas tran fmid  avg i(v.xmid.vs1)  from=7u to=8u
meas tran fwake avg i(v.xwake.vs1) from=7u to=8u
meas tran framp avg i(v.xramp.vs1) from=7u to=8u
meas tran frest avg i(v.xrest.vs1) from=7u to=8u

* 1.5 us after the start, the end of the ramp or the fall of pd
meas tran azero find i(v.xzero.vs1) at=1.5u
meas tran aoff  find i(v.xoff.vs1)  at=1.5u
meas tran aarm  find i(v.xarm.vs1)  at=1.5u
meas tran aover find i(v.xover.vs1) at=1.5u
meas tran amid  find i(v.xmid.vs1)  at=1.5u
meas tran awake find i(v.xwake.vs1) at=2.5u
meas tran aramp find i(v.xramp.vs1) at=2.5u
meas tran arest find i(v.xrest.vs1) at=1.5u

let ezero = abs(azero - fzero)/fzero*100
let eoff  = abs(aoff  - foff)/foff*100
let earm  = abs(aarm  - farm)/farm*100
let eover = abs(aover - fover)/fover*100
let emid  = abs(amid  - fmid)/fmid*100
let ewake = abs(awake - fwake)/fwake*100
let eramp = abs(aramp - framp)/framp*100
let erest = abs(arest - frest)/frest*100
let worst = max(max(max(ezero, eoff), max(earm, eover)), max(max(emid, ewake), max(eramp, erest)))
print ezero eoff earm eover emid ewake eramp erest
let ifinal = fzero*1e6
echo "i_final_ua = $&ifinal"
echo "err_pct = $&worst"
.endc
.end
