pd: power-down current of VDDA and VREF with the clock running
* ------------------------------------------------------------------------
* pd.sp  power-down current of the analog core
* ------------------------------------------------------------------------
.include ../cells/adc_core.spice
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

* power-down held for the whole run
vpd   pd_src 0 {vdd}
rpd   pd_src pd 1k

* supplies and sources through real impedances
vdd   vdda 0 {vdd}
vref  vref_src 0 {vref}
rref  vref_src vref 200
vclk  clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk  clk_src clk 50
vcmi  cmi 0 0.6
rinp  cmi vinp 1k
rinn  cmi vinn 1k

* idle enables: integrators in reset, every other enable low
vhi   hi 0 {vdd}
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
* no operating point: the enable latches are bistable with every phase low
save i(vdd) i(vref)
tran 1n 3u uic

* averages over eight clock periods once every node has settled
meas tran iddavg  avg i(vdd)  from=2u to=3u
meas tran irefavg avg i(vref) from=2u to=3u
let vdda_ua  = -iddavg*1e6
let vref_ua  = -irefavg*1e6
let total_ua = vdda_ua + vref_ua
echo "vdda_ua = $&vdda_ua"
echo "vref_ua = $&vref_ua"
echo "idd_ua = $&total_ua"
.endc
.end
