convert: one 16-period conversion of a DC input on the whole macro
* ------------------------------------------------------------------------
* convert.sp  16-period conversion of a DC input
* ------------------------------------------------------------------------
.include ../cells/tg.spice
.include ../cells/bootsw.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/cmfb_sc.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/sacmp.spice
.include ../cells/ladder.spice
.include ../cells/flash.spice
.include ../cells/bias.spice
.include ../cells/vcm.spice
.include ../cells/phasegen.spice
.include ../cells/swdrv.spice
.include ../cells/adc_core.spice
.include ../cells/tmadc.spice

.param vin=0
.param vicm=0.55

* simulator tolerances
* The charge, current and gmin floors are raised because the charge floor sets the step at every
* logic edge and costs about threefold in run time at the kit's defaults. ngspice scales chgtol by
* reltol, so the floor is 1e-17 C, far below the 0.8 fC of one code on Cin.
.option chgtol=1e-13 abstol=1e-11 gmin=1e-11

* step breakpoints
* Each pulse corner is a breakpoint, where ngspice cuts the step to a tenth of the corner spacing.
* The corners cover 1.5 ns to 9 ns after every CLK edge, where a phase launches, so no step spans
* the whole gate cascade of a launch: a Newton solve across it diverges in the OSDI devices and
* the run stops. They drive nothing of the macro.
vbp1 bp1 0 pulse(0 1 1.5n 0.5n 0.5n 0.5n 62.5n)
vbp2 bp2 0 pulse(0 1 3.5n 0.5n 0.5n 0.5n 62.5n)
vbp3 bp3 0 pulse(0 1 5.5n 0.5n 0.5n 0.5n 62.5n)
vbp4 bp4 0 pulse(0 1 7.5n 0.5n 0.5n 0.5n 62.5n)
rbp1 bp1 0 1meg
rbp2 bp2 0 1meg
rbp3 bp3 0 1meg
rbp4 bp4 0 1meg

* supplies
* Both supplies ramp up from zero, so the run starts from a power-up and not from an operating point.
vvdda vdda 0 pwl(0 0 20n {vdd})
vvddd vddd 0 pwl(0 0 20n {vdd})

* reference and inputs through their source impedances
vvref vref_src 0 {vref}
rref  vref_src vref 200
vvinp inp_src 0 {vicm + vin/2}
vvinn inn_src 0 {vicm - vin/2}
rinp  inp_src vinp 1k
rinn  inn_src vinn 1k

* clock and controls
vclk  clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk  clk_src clk 50
vrst  rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst  rst_src rst_n 1k
vreq  req_src 0 pwl(0 0 200n 0 201n {vdd} 2u {vdd} 2.001u 0)
rreq  req_src req 1k
vfast fast_src 0 {vdd}
rfast fast_src fast 1k

* macro
xdut vdda 0 vddd 0 vinp vinn vref clk rst_n req fast code_13 code_12 code_11 code_10 code_9 code_8
+ code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid busy tmadc

* controller inputs
cl_code_13 code_13 0 10f
cl_code_12 code_12 0 10f
cl_code_11 code_11 0 10f
cl_code_10 code_10 0 10f
cl_code_9 code_9 0 10f
cl_code_8 code_8 0 10f
cl_code_7 code_7 0 10f
cl_code_6 code_6 0 10f
cl_code_5 code_5 0 10f
cl_code_4 code_4 0 10f
cl_code_3 code_3 0 10f
cl_code_2 code_2 0 10f
cl_code_1 code_1 0 10f
cl_code_0 code_0 0 10f
cl_valid valid 0 10f
cl_busy busy 0 10f

.control
save v(valid) v(code_13) v(code_12) v(code_11) v(code_10) v(code_9) v(code_8) v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0) i(vvdda) i(vvddd) i(vvref) v(vdda) v(vddd) v(vref)
+ v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(inp_src) v(inn_src) v(xdut.rst_int) i(vvinp) i(vvinn)
* The run ends 19.4 us in: VALID rises 19.2535 us in at every corner of run CI4 (the logic counts clocks),
* and the code and the pin-current window need 60 ns after it.
tran 5n 19.4u uic

* code at VALID
meas tran tvalid when v(valid)=0.5 rise=1
let tcode = tvalid + 60n
meas tran bit0 find v(code_0) at=$&tcode
meas tran bit1 find v(code_1) at=$&tcode
meas tran bit2 find v(code_2) at=$&tcode
meas tran bit3 find v(code_3) at=$&tcode
meas tran bit4 find v(code_4) at=$&tcode
meas tran bit5 find v(code_5) at=$&tcode
meas tran bit6 find v(code_6) at=$&tcode
meas tran bit7 find v(code_7) at=$&tcode
meas tran bit8 find v(code_8) at=$&tcode
meas tran bit9 find v(code_9) at=$&tcode
meas tran bit10 find v(code_10) at=$&tcode
meas tran bit11 find v(code_11) at=$&tcode
meas tran bit12 find v(code_12) at=$&tcode
meas tran bit13 find v(code_13) at=$&tcode
let code = 1*(bit0 gt 0.5) + 2*(bit1 gt 0.5) + 4*(bit2 gt 0.5) + 8*(bit3 gt 0.5) + 16*(bit4 gt 0.5) + 32*(bit5 gt 0.5) + 64*(bit6 gt 0.5) + 128*(bit7 gt 0.5) + 256*(bit8 gt 0.5) + 512*(bit9 gt 0.5) + 1024*(bit10 gt 0.5) + 2048*(bit11 gt 0.5) + 4096*(bit12 gt 0.5) + 8192*(bit13 gt 0.5)
meas tran vinp_applied find v(inp_src) at=1u
meas tran vinn_applied find v(inn_src) at=1u
let code_err = abs(code - (600*(vinp_applied - vinn_applied) + 535.5))

* power over the 16 periods before VALID
let tstart = tvalid - 16u
let power = -(v(vdda)*i(vvdda) + v(vddd)*i(vvddd) + v(vref)*i(vvref))
meas tran power_avg avg power from=$&tstart to=$&tvalid
let active_mw = power_avg * 1000

* first-integrator excursion
let x1 = abs(v(xdut.xcore.x1p) - v(xdut.xcore.x1n))
meas tran x1_peak_v max x1 from=$&tstart to=$&tvalid

* input pins at the end of the conversion
* Current from VINP to VINN in the phase 2 in which RST_INT rises, where
* a switch left on would short the pins. Both the peak and the mean over
* that phase, 5 ns after the edge, are printed.
let vhalfd = 0.5*vecmax(v(vddd))
meas tran trst when v(xdut.rst_int)=$&vhalfd rise=1 td=$&tstart
let tsh1 = trst + 5n
let tsh2 = trst + 60n
let ishort = abs(i(vvinp) - i(vvinn))/2
meas tran ishort_peak max ishort from=$&tsh1 to=$&tsh2
meas tran ishort_avg avg ishort from=$&tsh1 to=$&tsh2
let pin_short_ua = ishort_peak*1e6
let pin_short_avg_ua = ishort_avg*1e6
echo "pin_short_ua = $&pin_short_ua"
echo "pin_short_avg_ua = $&pin_short_avg_ua"

echo "x1_peak_v = $&x1_peak_v"
echo "code = $&code"
echo "code_err = $&code_err"
echo "active_mw = $&active_mw"
.endc
.end
