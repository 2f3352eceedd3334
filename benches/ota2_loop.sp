ota2_loop: second-integrator OTA loop margins in every configuration
* ------------------------------------------------------------------------
* ota2_loop.sp  ota2 loop margins on int2 and the flash
* ------------------------------------------------------------------------
.include ../cells/tg.spice
.include ../cells/bootsw.spice
.include ../cells/ota2.spice
.include ../cells/cmfb_sc.spice
.include ../cells/int2.spice
.include ../cells/sacmp.spice
.include ../cells/ladder.spice
.include ../cells/flash.spice
.include ../cells/bias.spice
.include ../cells/vcm.spice

* ------------------------------------------------------------------------
* supplies, reference, bias
* ------------------------------------------------------------------------
* The operating points take the dc values. The transient ramps the supply
* from zero and holds int2 powered down for its first 10 ns.
vdd    vdda     0  dc {vdd} pwl(0 0 20n {vdd})
vpd    pd_s     0  dc 0 pwl(0 {vdd} 10n {vdd} 11n 0)
rpd    pd_s     pd 500
vref   vref_src 0  {vref}
rref   vref_src vref 200
xvcm   vref  0     vdda  vcm   vcm
xbias  vdda  0     pd    ib1   ib2   vbc   bias
* ota1 bias diode on ib1
xmib1  ib1   ib1   vdda  vdda  sg13_lv_pmos w=8u l=1u ng=2

* x1 as ota1 leaves it, 0.16 V differential
vx1p   x1p_s  0  {0.7*vref+0.08}
vx1n   x1n_s  0  {0.7*vref-0.08}
rx1p   x1p_s  x1p  1k
rx1n   x1n_s  x1n  1k

* ------------------------------------------------------------------------
* gate lines
* ------------------------------------------------------------------------
* Each line is a static level in an operating point (mode 1), set by
* alter for each AC configuration, and its waveform in the transient
* (mode 0). The transient holds reset for 1 us, then runs sub-period 0:
* C21 samples x1 with DAC2 at code 3, then twelve phi2 transfer windows,
* so the sixth can be compared with a settled value. The flash idles with
* its bottoms on the taps throughout.
vmode  mode  0  dc 1 pwl(0 0 1 0)

vwp1   wp1   0  pulse(0 1 1.5n 1n 1n 59n 125n)
vwp2   wp2   0  pulse(0 1 65n  1n 1n 56n 125n)
vwrst  wrst  0  pwl(0 1 1003n 1 1004n 0)
vwt2s  wt2s  0  pwl(0 0 1001.5n 0 1002.5n 1 1061n 1 1062n 0)
vwb2s  wb2s  0  pwl(0 0 1003.5n 0 1004.5n 1 1063n 1 1064n 0)
vwt2i  wt2i  0  pulse(0 1 1065n 1n 1n 56n 125n)
vwb2i  wb2i  0  pulse(0 1 1067n 1n 1n 56n 125n)

vsp1   sp1   0  dc 0
vsp2   sp2   0  dc 1
vsrst  srst  0  dc 0
vst2i  st2i  0  dc 1
vsb2i  sb2i  0  dc 1
vsftop sftop 0  dc 0
vsfbot sfbot 0  dc 0
vsftap sftap 0  dc 1

bp1    lp1   0  v='v(mode)*v(sp1)  + (1-v(mode))*v(wp1)'
bp2    lp2   0  v='v(mode)*v(sp2)  + (1-v(mode))*v(wp2)'
brst   lrst  0  v='v(mode)*v(srst) + (1-v(mode))*v(wrst)'
bt2s   lt2s  0  v='(1-v(mode))*v(wt2s)'
bb2s   lb2s  0  v='(1-v(mode))*v(wb2s)'
bt2i   lt2i  0  v='v(mode)*v(st2i) + (1-v(mode))*v(wt2i)'
bb2i   lb2i  0  v='v(mode)*v(sb2i) + (1-v(mode))*v(wb2i)'
bftop  lftop 0  v='v(mode)*v(sftop)'
bfbot  lfbot 0  v='v(mode)*v(sfbot)'
bftap  lftap 0  v='v(mode)*v(sftap) + (1-v(mode))'
vlo    llo   0  0

* a line and its complement through 500 Ohm
.subckt gline line line_b src vdda
bl   a  0  v='v(vdda)*v(src)'
bb   b  0  v='v(vdda)*(1-v(src))'
rl   a  line    500
rb   b  line_b  500
.ends gline

xgp1   p1    p1b     lp1   vdda  gline
xgp2   p2    p2b     lp2   vdda  gline
xgrst  rst   rst_b   lrst  vdda  gline
xgt2s  t2s   t2s_b   lt2s  vdda  gline
xgb2s  b2s   b2s_b   lb2s  vdda  gline
xgt2i  t2i   t2i_b   lt2i  vdda  gline
xgb2i  b2i   b2i_b   lb2i  vdda  gline
xgftop ftop  ftop_b  lftop vdda  gline
xgfbot fbot  fbot_b  lfbot vdda  gline
xgftap ftap  ftap_b  lftap vdda  gline
xgfck  fck   fck_b   llo   vdda  gline

* DAC2 at code 3, pairs 0 to 2 on dp2 and 3 to 6 on dn2, with b2s
xgdp0  dp2_0 dp2_0_b lb2s  vdda  gline
xgdp1  dp2_1 dp2_1_b lb2s  vdda  gline
xgdp2  dp2_2 dp2_2_b lb2s  vdda  gline
xgdp3  dp2_3 dp2_3_b llo   vdda  gline
xgdp4  dp2_4 dp2_4_b llo   vdda  gline
xgdp5  dp2_5 dp2_5_b llo   vdda  gline
xgdp6  dp2_6 dp2_6_b llo   vdda  gline
xgdn0  dn2_0 dn2_0_b llo   vdda  gline
xgdn1  dn2_1 dn2_1_b llo   vdda  gline
xgdn2  dn2_2 dn2_2_b llo   vdda  gline
xgdn3  dn2_3 dn2_3_b lb2s  vdda  gline
xgdn4  dn2_4 dn2_4_b lb2s  vdda  gline
xgdn5  dn2_5 dn2_5_b lb2s  vdda  gline
xgdn6  dn2_6 dn2_6_b lb2s  vdda  gline

* ------------------------------------------------------------------------
* int2 with the flash on x2
* ------------------------------------------------------------------------
xint2  vdda 0 x1p x1n x2p x2n vref vcm pd ib2 vbc p1 p1b p2 p2b
+ t2s t2s_b b2s b2s_b t2i t2i_b b2i b2i_b
+ dp2_0 dp2_0_b dp2_1 dp2_1_b dp2_2 dp2_2_b dp2_3 dp2_3_b dp2_4 dp2_4_b
+ dp2_5 dp2_5_b dp2_6 dp2_6_b
+ dn2_0 dn2_0_b dn2_1 dn2_1_b dn2_2 dn2_2_b dn2_3 dn2_3_b dn2_4 dn2_4_b
+ dn2_5 dn2_5_b dn2_6 dn2_6_b rst rst_b int2
xflash x2p x2n vref vcm vdda 0 pd th6 th5 th4 th3 th2 th1 th0
+ ftop ftop_b fbot fbot_b ftap ftap_b fck flash

* ------------------------------------------------------------------------
* DC paths of the operating points
* ------------------------------------------------------------------------
* With the phases held, the summing nodes, cmc and the idle flash tops
* have no DC path. 1 GH gives each summing node the level of reset and
* cmc the level that the CMFB holds in steady state, vbc + (output CM -
* VCM). These carry no current in the transient, nor do the 1 GOhm leaks
* of the floating cap plates.
lsp    x2p   xint2.sump  1e9
lsn    x2n   xint2.sumn  1e9
ecm    cmx   0  vol='v(vbc)+0.5*(v(x2p)+v(x2n))-v(vcm)'
lcm    cmx   xint2.cmc   1e9

vdmid  dmid  0  {0.5*vref}
rbp    xint2.bp     vcm   1g
rbn    xint2.bn     vcm   1g
rdp0   xint2.dacp0  dmid  1g
rdn0   xint2.dacn0  dmid  1g
rdp1   xint2.dacp1  dmid  1g
rdn1   xint2.dacn1  dmid  1g
rdp2   xint2.dacp2  dmid  1g
rdn2   xint2.dacn2  dmid  1g
rdp3   xint2.dacp3  dmid  1g
rdn3   xint2.dacn3  dmid  1g
rdp4   xint2.dacp4  dmid  1g
rdn4   xint2.dacn4  dmid  1g
rdp5   xint2.dacp5  dmid  1g
rdn5   xint2.dacn5  dmid  1g
rdp6   xint2.dacp6  dmid  1g
rdn6   xint2.dacn6  dmid  1g
rtp0   xflash.top_p0  vcm  1g
rtn0   xflash.top_n0  vcm  1g
rtp1   xflash.top_p1  vcm  1g
rtn1   xflash.top_n1  vcm  1g
rtp2   xflash.top_p2  vcm  1g
rtn2   xflash.top_n2  vcm  1g
rtp3   xflash.top_p3  vcm  1g
rtn3   xflash.top_n3  vcm  1g
rtp4   xflash.top_p4  vcm  1g
rtn4   xflash.top_n4  vcm  1g
rtp5   xflash.top_p5  vcm  1g
rtn5   xflash.top_n5  vcm  1g
rtp6   xflash.top_p6  vcm  1g
rtn6   xflash.top_n6  vcm  1g

* ------------------------------------------------------------------------
* injections
* ------------------------------------------------------------------------
* The loop stays closed, because the OTA input and cmc are inside int2.
* Run a drives the summing nodes differentially and cmc, run b drives x2p
* alone, and the two-node admittance matrix [[a b][c d]] of output and OTA
* input follows from the two responses. With the network reciprocal and
* the OTA unilateral, b - c is the OTA transadmittance and
* T = -c(b - c)/(ad - c^2) the return ratio of the OTA with every load in
* place. The common mode uses cmc in place of the summing node.
isdp   0  xint2.sump  dc 0 ac 0.5
isdn   0  xint2.sumn  dc 0 ac 0.5 180
iccm   0  xint2.cmc   dc 0 ac 1
iodp   0  x2p         dc 0 ac 0

* ------------------------------------------------------------------------
* int2 switches on, 1 uA through each, for the Ron record
* ------------------------------------------------------------------------
vlev   lev   0     0.35
isvr   0     svr   1u
xswvr  lev   svr   vdda  0  vdda 0 tg wn=2u wp=6u
istop  0     stop  1u
xswtop lev   vdda  stop  0  sg13_lv_nmos w=8u  l=0.13u

.option rshunt=1e12
.nodeset v(x2p)=0.35 v(x2n)=0.35 v(xint2.sump)=0.35 v(xint2.sumn)=0.35

.control
save x2p x2n xint2.sump xint2.sumn xint2.cmc xint2.bp xint2.bn xint2.xcmfb.rop
+ xint2.xcmfb.ron vcm vbc vdda lev svr stop

* ------------------------------------------------------------------------
* AC configurations
* ------------------------------------------------------------------------
* levels of p1 p2 rst t2i b2i ftop fbot ftap; reset is taken in both
* phases, because the CMFB refresh caps join in phi2
compose lv_transfer values 0 1 0 1 1 0 0 1
compose lv_hold     values 1 0 0 0 0 0 0 1
compose lv_flash    values 1 0 0 0 0 1 1 0
compose lv_reset1   values 1 0 1 0 0 0 0 1
compose lv_reset2   values 0 1 1 0 0 0 0 1

* the sources start at the transfer levels
op
let vs = v(vdda)
set vsupply = "$&vs"
let out_cm_err_mv = 1000*(0.5*(v(x2p)+v(x2n)) - v(vcm))
echo "out_cm_err_mv = $&out_cm_err_mv"

foreach cfg transfer hold flash reset1 reset2
  let lv = const.lv_{$cfg}
  let l = lv[0]
  alter vsp1   dc = $&l
  let l = lv[1]
  alter vsp2   dc = $&l
  let l = lv[2]
  alter vsrst  dc = $&l
  let l = lv[3]
  alter vst2i  dc = $&l
  let l = lv[4]
  alter vsb2i  dc = $&l
  let l = lv[5]
  alter vsftop dc = $&l
  let l = lv[6]
  alter vsfbot dc = $&l
  let l = lv[7]
  alter vsftap dc = $&l
  op
  let ocm = 1000*(0.5*(v(x2p)+v(x2n)) - v(vcm))
  echo "op $cfg: x2 common mode $&ocm mV from VCM, cmc $&v(xint2.cmc) V, vbc $&v(vbc) V"

  alter @isdp[acmag] = 0.5
  alter @isdn[acmag] = 0.5
  alter @iccm[acmag] = 1
  alter @iodp[acmag] = 0
  ac dec 40 1k 2g
  let vod = v(x2p) - v(x2n)
  let vsd = v(xint2.sump) - v(xint2.sumn)
  let voc = 0.5*(v(x2p) + v(x2n))
  let vsc = v(xint2.cmc)
  set runa = "$curplot"

  alter @isdp[acmag] = 0
  alter @isdn[acmag] = 0
  alter @iccm[acmag] = 0
  alter @iodp[acmag] = 1
  ac dec 40 1k 2g
  let vodb = v(x2p) - v(x2n)
  let vsdb = v(xint2.sump) - v(xint2.sumn)
  let vocb = 0.5*(v(x2p) + v(x2n))
  let vscb = v(xint2.cmc)
  let td = -vsdb*({$runa}.vod - vsdb)/({$runa}.vsd*vodb - vsdb*vsdb)
  let tc = -vscb*({$runa}.voc - vscb)/({$runa}.vsc*vocb - vscb*vscb)
  let td_db = db(td)
  let tc_db = db(tc)
  let td_ph = 180/pi*cph(td)
  let tc_ph = 180/pi*cph(tc)

  * a loop that never crosses 0 dB, or has little gain at 1 kHz, fails
  let fud = -1
  let fuc = -1
  let pmd = -999
  let pmc = -999
  meas ac fud when td_db=0 fall=1
  meas ac fuc when tc_db=0 fall=1
  if fud gt 0 and td_db[0] gt 20
    meas ac phd find td_ph at=fud
    let pmd = 180 + phd - 360*floor((180 + phd + 180)/360)
  end
  if fuc gt 0 and tc_db[0] gt 6
    meas ac phc find tc_ph at=fuc
    let pmc = 180 + phc - 360*floor((180 + phc + 180)/360)
  end
  let fudm = fud/1e6
  let fucm = fuc/1e6
  let lf = td_db[0]
  let lfc = tc_db[0]
  echo "ac $cfg: $&lf dB and $&lfc dB at 1 kHz, differential $&fudm MHz $&pmd deg, common mode $&fucm MHz $&pmc deg"
  set pmd_{$cfg} = "$&pmd"
  set pmc_{$cfg} = "$&pmc"
  set fud_{$cfg} = "$&fudm"
end

* ------------------------------------------------------------------------
* switch on-resistance over level, kOhm
* ------------------------------------------------------------------------
dc vlev 0 $vsupply 0.01
let r_vref = 1e3*(v(svr) - v(lev))
let r_top  = 1e3*(v(stop) - v(lev))
meas dc ron_vref_kohm find r_vref at=0.5
meas dc ron_topi_kohm max r_top from=0.25 to=0.45

* ------------------------------------------------------------------------
* int2 step
* ------------------------------------------------------------------------
* x1 = 0.16 V and code 3 ask for 0.3 V + 0.1 V. The sixth transfer window
* is compared with the twelfth.
tran 0.2n 2.53u uic
let fx2 = v(x2p) - v(x2n)
meas tran x2start find fx2 at=1064n
meas tran x2six   find fx2 at=1746n
meas tran x2end   find fx2 at=2496n
let settle_err_pct = 100*abs(x2six - x2end)/abs(x2end - x2start)
let x2_step_mv = 1000*(x2end - x2start)
echo "settle_err_pct = $&settle_err_pct"
echo "x2_step_mv = $&x2_step_mv"

* output common mode and the CMFB state at the end
let fx2cm = 0.5*(v(x2p) + v(x2n)) - v(vcm)
let fcmcd = v(xint2.cmc) - v(vbc)
let ropd  = v(xint2.xcmfb.rop) - v(x2p)
let rond  = v(xint2.xcmfb.ron) - v(x2n)
meas tran x2cm_six find fx2cm at=1746n
meas tran x2cm_end find fx2cm at=2496n
meas tran cmcd_end find fcmcd at=2496n
meas tran ropd_end find ropd  at=2496n
meas tran rond_end find rond  at=2496n
let x2_cm_six_mv = 1000*x2cm_six
let x2_cm_err_mv = 1000*x2cm_end
let cmc_vbc_mv   = 1000*cmcd_end
let rop_lag_mv   = 1000*ropd_end
let ron_lag_mv   = 1000*rond_end
echo "x2_cm_six_mv = $&x2_cm_six_mv"
echo "x2_cm_err_mv = $&x2_cm_err_mv"
echo "cmc_vbc_mv = $&cmc_vbc_mv"
echo "rop_lag_mv = $&rop_lag_mv"
echo "ron_lag_mv = $&ron_lag_mv"

* The step is compared with the charge that C21 sampled. Every part of the
* step above that charge over CI2 comes from the summing-node residual,
* x2 = Q/CI2 + (1 + (C21 + DAC2)/CI2) * v(sump, sumn). C21/CI2 is 1.8744
* with the perimeter term of the kit's MIM model.
let bd = v(xint2.bp) - v(xint2.bn)
let sd = v(xint2.sump) - v(xint2.sumn)
meas tran bd_samp find bd at=1062.5n
meas tran sd_gap  find sd at=2430n
meas tran sd_end  find sd at=2496n
let c21_part_mv = 1000*1.8744*bd_samp
let sum_gap_uv  = 1e6*sd_gap
let sum_end_uv  = 1e6*sd_end
echo "c21_part_mv = $&c21_part_mv"
echo "sum_gap_uv = $&sum_gap_uv"
echo "sum_end_uv = $&sum_end_uv"

* ------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------
let pm_transfer_deg = $pmd_transfer
let pm_hold_deg     = $pmd_hold
let pm_flash_deg    = $pmd_flash
let reset_pm_deg    = min($pmd_reset1, $pmd_reset2)
let pm_deg          = min(min(pm_transfer_deg, pm_hold_deg), min(pm_flash_deg, reset_pm_deg))
let cm_pm_deg       = min(min(min($pmc_transfer, $pmc_hold), min($pmc_flash, $pmc_reset1)), $pmc_reset2)
let fu_transfer_mhz = $fud_transfer
let fu_flash_mhz    = $fud_flash
let fu_reset_mhz    = min($fud_reset1, $fud_reset2)
echo "pm_transfer_deg = $&pm_transfer_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_flash_deg = $&pm_flash_deg"
echo "reset_pm_deg = $&reset_pm_deg"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "fu_transfer_mhz = $&fu_transfer_mhz"
echo "fu_flash_mhz = $&fu_flash_mhz"
echo "fu_reset_mhz = $&fu_reset_mhz"
.endc
.end
