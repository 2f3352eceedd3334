phases: non-overlap, phase width and enable latch timing
* ------------------------------------------------------------------------
* phases.sp  phase generator and switch drivers
* ------------------------------------------------------------------------
.include ../cells/phasegen.spice
.include ../cells/swdrv.spice

* supplies and clock through real impedances
vdd   vdda 0 {vdd}
vclk  clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk  clk_src clk 50
ven   en_src 0 {vdd}
ren   en_src en 1k
vpd   pd_src 0 0
rpd   pd_src pd 1k

* enables
* i2 rises 0.5 ns after the CLK edge at 500 ns, while p1 is still closing,
* and falls after the edge at 750 ns
vi2   i2_src 0 pwl(0 0 500.5n 0 501.5n {vdd} 750.5n {vdd} 751.5n 0)
ri2   i2_src i2 1k
vlo   lo 0 0
vhi   hi 0 {vdd}

xpg   clk en p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 phasegen
xdrv  vdda 0 p1 p1b p1d p1db p2 p2b p2d p2db pd lo hi lo hi i2 lo
+ lo lo lo hi hi hi hi
+ tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b
+ dacs dacs_b rst rst_b t2s t2s_b b2s b2s_b t2i t2i_b b2i b2i_b
+ dp2_0 dp2_0_b dp2_1 dp2_1_b dp2_2 dp2_2_b dp2_3 dp2_3_b dp2_4 dp2_4_b dp2_5 dp2_5_b dp2_6 dp2_6_b
+ dn2_0 dn2_0_b dn2_1 dn2_1_b dn2_2 dn2_2_b dn2_3 dn2_3_b dn2_4 dn2_4_b dn2_5 dn2_5_b dn2_6 dn2_6_b
+ ftop ftop_b fbot fbot_b ftap ftap_b fck swdrv

* loads: the phase lines also reach both integrators and their CMFB switches
cp1   p1   0 60f
cp1b  p1b  0 60f
cp2   p2   0 60f
cp2b  p2b  0 60f
* gate lines: 0.3 pF on the large integrator switches, 0.1 pF elsewhere
ctops   tops   0 0.3p
ctopsb  tops_b 0 0.3p
cbots   bots   0 0.3p
cbotsb  bots_b 0 0.3p
ctopi   topi   0 0.3p
ctopib  topi_b 0 0.3p
cboti   boti   0 0.3p
cbotib  boti_b 0 0.3p
cdacp   dacp   0 0.3p
cdacpb  dacp_b 0 0.3p
cdacn   dacn   0 0.3p
cdacnb  dacn_b 0 0.3p
cdacs   dacs   0 0.3p
cdacsb  dacs_b 0 0.3p
crst    rst    0 0.1p
crstb   rst_b  0 0.1p
ct2s    t2s    0 0.1p
ct2sb   t2s_b  0 0.1p
cb2s    b2s    0 0.1p
cb2sb   b2s_b  0 0.1p
ct2i    t2i    0 0.1p
ct2ib   t2i_b  0 0.1p
cb2i    b2i    0 0.1p
cb2ib   b2i_b  0 0.1p
cdp0 dp2_0 0 50f
cdp1 dp2_1 0 50f
cdp2 dp2_2 0 50f
cdp3 dp2_3 0 50f
cdp4 dp2_4 0 50f
cdp5 dp2_5 0 50f
cdp6 dp2_6 0 50f
cdn0 dn2_0 0 50f
cdn1 dn2_1 0 50f
cdn2 dn2_2 0 50f
cdn3 dn2_3 0 50f
cdn4 dn2_4 0 50f
cdn5 dn2_5 0 50f
cdn6 dn2_6 0 50f
cdp0b dp2_0_b 0 50f
cdp1b dp2_1_b 0 50f
cdp2b dp2_2_b 0 50f
cdp3b dp2_3_b 0 50f
cdp4b dp2_4_b 0 50f
cdp5b dp2_5_b 0 50f
cdp6b dp2_6_b 0 50f
cdn0b dn2_0_b 0 50f
cdn1b dn2_1_b 0 50f
cdn2b dn2_2_b 0 50f
cdn3b dn2_3_b 0 50f
cdn4b dn2_4_b 0 50f
cdn5b dn2_5_b 0 50f
cdn6b dn2_6_b 0 50f
cftop   ftop   0 0.1p
cftopb  ftop_b 0 0.1p
cfbot   fbot   0 0.1p
cfbotb  fbot_b 0 0.1p
cftap   ftap   0 0.1p
cftapb  ftap_b 0 0.1p
cfck    fck    0 0.1p

.control
tran 0.05n 1u uic
let half = v(vdda)[0]/2
let lo10 = v(vdda)[0]*0.1
let hi90 = v(vdda)[0]*0.9

* gaps, cycle starting at 375 ns
meas tran p1d_fall when v(p1d)=$&half fall=1 td=375n
meas tran p2_rise  when v(p2)=$&half  rise=1 td=375n
meas tran p2_fall  when v(p2)=$&half  fall=1 td=375n
meas tran p2d_fall when v(p2d)=$&half fall=1 td=375n
meas tran p1_rise  when v(p1)=$&half  rise=1 td=440n
meas tran p1_fall  when v(p1)=$&half  fall=1 td=440n
meas tran p1_fall0 when v(p1)=$&half  fall=1 td=375n
meas tran p1d_dly  trig v(p1) val=$&half fall=1 td=375n targ v(p1d) val=$&half fall=1 td=375n
let gap12 = (p2_rise - p1d_fall)*1e9
let gap21 = (p1_rise - p2d_fall)*1e9
let gap_ns = min(gap12, gap21)
let w1 = (p1_fall - p1_rise)*1e9
let w2 = (p2_fall - p2_rise)*1e9
let width_ns = min(w1, w2)
let p1d_delay_ns = p1d_dly*1e9

* edges of a 0.3 pF line
meas tran tr_tops trig v(tops) val=$&lo10 rise=1 td=375n targ v(tops) val=$&hi90 rise=1 td=375n
meas tran tf_tops trig v(tops) val=$&hi90 fall=1 td=375n targ v(tops) val=$&lo10 fall=1 td=375n
meas tran tr_topi trig v(topi) val=$&lo10 rise=1 td=375n targ v(topi) val=$&hi90 rise=1 td=375n
meas tran tf_topi trig v(topi) val=$&hi90 fall=1 td=375n targ v(topi) val=$&lo10 fall=1 td=375n
let edge_ns = max(max(tr_tops, tf_tops), max(tr_topi, tf_topi))*1e9

* latch timing of t2i: no pulse in the phase 2 at 500 ns, pulses at 625 and 750 ns
meas tran t2i_early max v(t2i) from=495n to=570n
meas tran t2i_rise  when v(t2i)=$&half rise=1 td=570n
meas tran t2i_fall  when v(t2i)=$&half fall=1 td=800n
meas tran b_i2_rise when v(xdrv.b_i2)=$&half rise=1 td=400n
meas tran p2_rise2  when v(p2)=$&half rise=1 td=600n
meas tran p2_fall3  when v(p2)=$&half fall=1 td=800n
meas tran t2i_late  max v(t2i) from=870n to=940n
let latch_margin_ns = (p2_rise2 - b_i2_rise)*1e9
let t2i_glitch_v = max(t2i_early, t2i_late)
let t2i_delay_ns = (t2i_rise - p2_rise2)*1e9
let t2i_end_ns = (t2i_fall - p2_fall3)*1e9

echo "gap_ns = $&gap_ns"
echo "gap12_ns = $&gap12"
echo "gap21_ns = $&gap21"
echo "width_ns = $&width_ns"
echo "p1d_delay_ns = $&p1d_delay_ns"
echo "edge_ns = $&edge_ns"
echo "latch_margin_ns = $&latch_margin_ns"
let t2i_glitch_mv = 1000*t2i_glitch_v
echo "t2i_glitch_mv = $&t2i_glitch_mv"
echo "t2i_delay_ns = $&t2i_delay_ns"
echo "t2i_end_ns = $&t2i_end_ns"
.endc
.end
