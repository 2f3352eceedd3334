pd: analog power-down current, VDDA and VREF, with the clock running
* ------------------------------------------------------------------------
* pd.sp  power-down current of the analog core
* ------------------------------------------------------------------------
.include ../cells/adc_core.spice
.include ../cells/bootsw.spice
.include ../cells/int2.spice
.include ../cells/flash.spice
.include ../cells/int1.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/cmfb_sc.spice
.include ../cells/tg.spice
.include ../cells/sacmp.spice
.include ../cells/ladder.spice
.include ../cells/bias.spice
.include ../cells/vcm.spice
.include ../cells/phasegen.spice
.include ../cells/swdrv.spice

* ------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------
* The figure is the analog power-down current, the sum of the VDDA and VREF
* currents of adc_core. VDDD feeds only adc_logic, which lies outside
* adc_core, so its leakage is not part of the figure.
* The run starts from 0 V under uic with every source ramped over 200 ns,
* because the enable latches are bistable with every phase low and have no
* operating point of their own. The clock starts once the ramp has ended.
.param tramp=200n
vdd   vdda 0 pwl(0 0 {tramp} {vdd})
vref  vref_src 0 pwl(0 0 {tramp} {vref})
rref  vref_src vref 200

* power-down held for the whole run
vpd   pd_src 0 pwl(0 0 {tramp} {vdd})
rpd   pd_src pd 1k

* clock and inputs through real impedances
vclk  clk_src 0 pulse(0 {vdd} {tramp} 1n 1n 61.5n 125n)
rclk  clk_src clk 50
* inputs at the top of their range, so a switch left on draws from the pins
vinps vinp_src 0 pwl(0 0 {tramp} 1.05)
vinns vinn_src 0 pwl(0 0 {tramp} 0.55)
rinp  vinp_src vinp 1k
rinn  vinn_src vinn 1k

* idle enables: integrators in reset, every other enable low
vhi   hi 0 pwl(0 0 {tramp} {vdd})
vlo   lo 0 0
rrst  hi rst_int 1k

xcore vdda 0 vinp vinn vref clk pd rst_int lo lo lo lo lo
+ lo lo lo lo lo lo lo
+ therm_6 therm_5 therm_4 therm_3 therm_2 therm_1 therm_0 adc_core

* logic inputs on the comparator outputs
ct6 therm_6 0 5f
ct5 therm_5 0 5f
ct4 therm_4 0 5f
ct3 therm_3 0 5f
ct2 therm_2 0 5f
ct1 therm_1 0 5f
ct0 therm_0 0 5f

.control
save i(vdd) i(vref) i(vinps) i(vinns)
tran 1n 8u uic

* ------------------------------------------------------------------------
* currents
* ------------------------------------------------------------------------
* The VREF current decays with a time constant near 1.2 us at fast as the
* power-down levels settle, so the figure is taken 7 us into the run. The
* eight clock periods before it show how far the current still moves.
meas tran iddavg  avg i(vdd)  from=7u to=8u
meas tran irefavg avg i(vref) from=7u to=8u
meas tran iddpre  avg i(vdd)  from=6u to=7u
meas tran irefpre avg i(vref) from=6u to=7u
let vdda_ua  = -iddavg*1e6
let vref_ua  = -irefavg*1e6
let total_ua = vdda_ua + vref_ua
let drift_ua = abs(iddavg + irefavg - iddpre - irefpre)*1e6
echo "vdda_ua = $&vdda_ua"
echo "vref_ua = $&vref_ua"
echo "drift_ua = $&drift_ua"
echo "idd_ua = $&total_ua"

* input pins
meas tran iinp avg i(vinps) from=7u to=8u
meas tran iinn avg i(vinns) from=7u to=8u
let pin_pd_na = (abs(iinp) + abs(iinn))*1e9
echo "pin_pd_na = $&pin_pd_na"
.endc
.end
