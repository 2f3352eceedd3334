wake: bias current and common mode 2 us after power-down release
* ------------------------------------------------------------------------
* wake.sp  wake-up of the analog core from power-down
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

* power-down released at 1 us, after VCM has rested at VREF
vpd   pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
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
save v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n) v(xcore.vcm) v(vref_src)
save @n.xcore.xbias.xmib1.nsg13_lv_nmos[ids]
tran 0.5n 7u uic

* ------------------------------------------------------------------------
* bias current 2 us after release
* ------------------------------------------------------------------------
* held against its final value and against the designed range of bias_start
* (5 uA to 20 uA over the corners), so a bias that never starts fails
let ib1 = @n.xcore.xbias.xmib1.nsg13_lv_nmos[ids]
meas tran ib_at  find ib1 at=3u
meas tran ib_fin avg  ib1 from=6u to=7u
let range_low  = 5e-6
let range_high = 20e-6
let ib_final_err = abs(ib_at - ib_fin)/max(abs(ib_fin), 1e-12)*100
let ib_range_err = 100*max(max((range_low - ib_at)/range_low, (ib_at - range_high)/range_high), 0)
let bias_err_pct = max(ib_final_err, ib_range_err)

* ------------------------------------------------------------------------
* OTA output common modes, each over one clock period
* ------------------------------------------------------------------------
* held against the final value, and against the designed VCM of 0.7 VREF
* as a check that the loop works at all. The switched-capacitor CMFB
* leaves the output CM off VCM by its static error, cmc - vbc, up to about
* 23 mV at fast, so a loop is taken as working within 30 mV of VCM. A
* common mode outside that window becomes the figure and fails the row.
let cm1 = (v(xcore.x1p) + v(xcore.x1n))/2
let cm2 = (v(xcore.x2p) + v(xcore.x2n))/2
* waveforms for the datasheet plot, in the run folder
wrdata wake_wave.txt ib1 cm1 cm2 v(xcore.vcm)
meas tran cm1_at  avg cm1 from=2.9375u to=3.0625u
meas tran cm1_fin avg cm1 from=6.8125u to=6.9375u
meas tran cm2_at  avg cm2 from=2.9375u to=3.0625u
meas tran cm2_fin avg cm2 from=6.8125u to=6.9375u
meas tran vcm_pd  find v(xcore.vcm) at=0.99u
meas tran vcm_at  find v(xcore.vcm) at=3u
meas tran vref_set find v(vref_src) at=3u
let vcm_design = 0.7*vref_set
let cm1_final_mv = abs(cm1_at - cm1_fin)*1e3
let cm2_final_mv = abs(cm2_at - cm2_fin)*1e3
let cm1_vcm_mv = abs(cm1_at - vcm_design)*1e3
let cm2_vcm_mv = abs(cm2_at - vcm_design)*1e3
let cm1_err_mv = cm1_final_mv
if cm1_vcm_mv gt 30
  let cm1_err_mv = cm1_vcm_mv
end
let cm2_err_mv = cm2_final_mv
if cm2_vcm_mv gt 30
  let cm2_err_mv = cm2_vcm_mv
end
let cm_err_mv = max(cm1_err_mv, cm2_err_mv)

echo "vcm_pd_v = $&vcm_pd"
echo "vcm_v = $&vcm_at"
let ib_ua = ib_at*1e6
echo "ib_ua = $&ib_ua"
echo "ib_final_err_pct = $&ib_final_err"
echo "ib_range_err_pct = $&ib_range_err"
echo "bias_err_pct = $&bias_err_pct"
echo "cm1_final_mv = $&cm1_final_mv"
echo "cm2_final_mv = $&cm2_final_mv"
echo "cm1_vcm_mv = $&cm1_vcm_mv"
echo "cm2_vcm_mv = $&cm2_vcm_mv"
echo "cm1_err_mv = $&cm1_err_mv"
echo "cm2_err_mv = $&cm2_err_mv"
echo "cm_err_mv = $&cm_err_mv"
.endc
.end
