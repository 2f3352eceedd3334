flash: quantizer thresholds and decision time
* ------------------------------------------------------------------------
* flash.sp  flash thresholds and decision time
* ------------------------------------------------------------------------
.include ../cells/tg.spice
.include ../cells/sacmp.spice
.include ../cells/ladder.spice
.include ../cells/flash.spice

* A firing StrongARM stalled the step control at fast with the default current
* tolerance, so the tolerance and gmin are raised tenfold.
.option abstol=1e-11 gmin=1e-11

* ---- supplies and references ---------------------------------------------
vdda   vdda    0  {vdd}
vssa   vssa    0  0
vref   vref_s  0  {vref}
rref   vref_s  vref  200
vvcm   vcm_s   0  {0.7*vref}
rvcm   vcm_s   vcm   10k
* the other caps on VCM (int1 tops, CMFB)
cvcm   vcm     0  8p
vpd    pd_s    0  0
rpd    pd_s    pd    1k

* ---- gate lines, one sub-period 6 every modulator period -------------------------
* Sub-period 6 starts 200 ns into each 1 us period. The flash fires once a
* period as in the converter, because the tap decaps carry part of each kick
* into the next decision. P2D trails P2 by tdel, the phase generator's delay.
* The first 20 ns tie the tops to VCM for the operating point.
.param tdel = 2n
.param tsub = 200n
vftop0  ftop_a   0       pwl(0 {vdd} 20n {vdd} 21n 0)
vftop   ftop_s   ftop_a  pulse(0 {vdd} {tsub+2.5n} 1n 1n 58n 1u)
vftopb0 ftopb_a  0       pwl(0 {-vdd} 20n {-vdd} 21n 0)
vftopb  ftopb_s  ftopb_a pulse({vdd} 0 {tsub+2.5n} 1n 1n 58n 1u)
vfbot   fbot_s   0       pulse(0 {vdd} {tsub+4.5n} 1n 1n 58n 1u)
vfbotb  fbotb_s  0       pulse({vdd} 0 {tsub+4.5n} 1n 1n 58n 1u)
vftap   ftap_s   0       pulse({vdd} 0 {tsub-3.5n} 1n 1n 68n 1u)
vftapb  ftapb_s  0       pulse(0 {vdd} {tsub-3.5n} 1n 1n 68n 1u)
vfck    fck_s    0       pulse(0 {vdd} {tsub+65.5n+tdel} 1n 1n 55n 1u)
rftop   ftop_s   ftop    500
rftopb  ftopb_s  ftop_b  500
rfbot   fbot_s   fbot    500
rfbotb  fbotb_s  fbot_b  500
rftap   ftap_s   ftap    500
rftapb  ftapb_s  ftap_b  500
rfck    fck_s    fck     500

* ---- x2 from the second integrator ------------------------------------------
* Pass 1 steps x2 by 4 mV across each threshold, pass 2 by 0.5 mV inside the
* 4 mV interval found (lo0 to lo6, mV), and pass 3 puts x2 1 mV either side of
* each threshold found in pass 2 (e0 to e6, mV), so every decision flips. The
* first cycle of each comparator in pass 3 lets the tap charge follow x2.
.param pass = 1
.param lo0 = 0 lo1 = 0 lo2 = 0 lo3 = 0 lo4 = 0 lo5 = 0 lo6 = 0
.param e0 = 0 e1 = 0 e2 = 0 e3 = 0 e4 = 0 e5 = 0 e6 = 0
vstep1 step1 0 pwl(
+ 0n 0  350n 0  351n 0  1350n 0
+ 1351n -0.314  2350n -0.314  2351n -0.31  3350n -0.31
+ 3351n -0.306  4350n -0.306  4351n -0.302  5350n -0.302
+ 5351n -0.298  6350n -0.298  6351n -0.294  7350n -0.294
+ 7351n -0.29  8350n -0.29  8351n -0.286  9350n -0.286
+ 9351n -0.214  10350n -0.214  10351n -0.21  11350n -0.21
+ 11351n -0.206  12350n -0.206  12351n -0.202  13350n -0.202
+ 13351n -0.198  14350n -0.198  14351n -0.194  15350n -0.194
+ 15351n -0.19  16350n -0.19  16351n -0.186  17350n -0.186
+ 17351n -0.114  18350n -0.114  18351n -0.11  19350n -0.11
+ 19351n -0.106  20350n -0.106  20351n -0.102  21350n -0.102
+ 21351n -0.098  22350n -0.098  22351n -0.094  23350n -0.094
+ 23351n -0.09  24350n -0.09  24351n -0.086  25350n -0.086
+ 25351n -0.014  26350n -0.014  26351n -0.01  27350n -0.01
+ 27351n -0.006  28350n -0.006  28351n -0.002  29350n -0.002
+ 29351n 0.002  30350n 0.002  30351n 0.006  31350n 0.006
+ 31351n 0.01  32350n 0.01  32351n 0.014  33350n 0.014
+ 33351n 0.086  34350n 0.086  34351n 0.09  35350n 0.09
+ 35351n 0.094  36350n 0.094  36351n 0.098  37350n 0.098
+ 37351n 0.102  38350n 0.102  38351n 0.106  39350n 0.106
+ 39351n 0.11  40350n 0.11  40351n 0.114  41350n 0.114
+ 41351n 0.186  42350n 0.186  42351n 0.19  43350n 0.19
+ 43351n 0.194  44350n 0.194  44351n 0.198  45350n 0.198
+ 45351n 0.202  46350n 0.202  46351n 0.206  47350n 0.206
+ 47351n 0.21  48350n 0.21  48351n 0.214  49350n 0.214
+ 49351n 0.286  50350n 0.286  50351n 0.29  51350n 0.29
+ 51351n 0.294  52350n 0.294  52351n 0.298  53350n 0.298
+ 53351n 0.302  54350n 0.302  54351n 0.306  55350n 0.306
+ 55351n 0.31  56350n 0.31  56351n 0.314
+ )
vstep2 step2 0 pwl(
+ 0n 0  350n 0  351n {-0.3+(lo0+0.5)*1e-3}  1350n {-0.3+(lo0+0.5)*1e-3}
+ 1351n {-0.3+(lo0+1)*1e-3}  2350n {-0.3+(lo0+1)*1e-3}  2351n {-0.3+(lo0+1.5)*1e-3}  3350n {-0.3+(lo0+1.5)*1e-3}
+ 3351n {-0.3+(lo0+2)*1e-3}  4350n {-0.3+(lo0+2)*1e-3}  4351n {-0.3+(lo0+2.5)*1e-3}  5350n {-0.3+(lo0+2.5)*1e-3}
+ 5351n {-0.3+(lo0+3)*1e-3}  6350n {-0.3+(lo0+3)*1e-3}  6351n {-0.3+(lo0+3.5)*1e-3}  7350n {-0.3+(lo0+3.5)*1e-3}
+ 7351n {-0.2+(lo1+0.5)*1e-3}  8350n {-0.2+(lo1+0.5)*1e-3}  8351n {-0.2+(lo1+1)*1e-3}  9350n {-0.2+(lo1+1)*1e-3}
+ 9351n {-0.2+(lo1+1.5)*1e-3}  10350n {-0.2+(lo1+1.5)*1e-3}  10351n {-0.2+(lo1+2)*1e-3}  11350n {-0.2+(lo1+2)*1e-3}
+ 11351n {-0.2+(lo1+2.5)*1e-3}  12350n {-0.2+(lo1+2.5)*1e-3}  12351n {-0.2+(lo1+3)*1e-3}  13350n {-0.2+(lo1+3)*1e-3}
+ 13351n {-0.2+(lo1+3.5)*1e-3}  14350n {-0.2+(lo1+3.5)*1e-3}  14351n {-0.1+(lo2+0.5)*1e-3}  15350n {-0.1+(lo2+0.5)*1e-3}
+ 15351n {-0.1+(lo2+1)*1e-3}  16350n {-0.1+(lo2+1)*1e-3}  16351n {-0.1+(lo2+1.5)*1e-3}  17350n {-0.1+(lo2+1.5)*1e-3}
+ 17351n {-0.1+(lo2+2)*1e-3}  18350n {-0.1+(lo2+2)*1e-3}  18351n {-0.1+(lo2+2.5)*1e-3}  19350n {-0.1+(lo2+2.5)*1e-3}
+ 19351n {-0.1+(lo2+3)*1e-3}  20350n {-0.1+(lo2+3)*1e-3}  20351n {-0.1+(lo2+3.5)*1e-3}  21350n {-0.1+(lo2+3.5)*1e-3}
+ 21351n {0+(lo3+0.5)*1e-3}  22350n {0+(lo3+0.5)*1e-3}  22351n {0+(lo3+1)*1e-3}  23350n {0+(lo3+1)*1e-3}
+ 23351n {0+(lo3+1.5)*1e-3}  24350n {0+(lo3+1.5)*1e-3}  24351n {0+(lo3+2)*1e-3}  25350n {0+(lo3+2)*1e-3}
+ 25351n {0+(lo3+2.5)*1e-3}  26350n {0+(lo3+2.5)*1e-3}  26351n {0+(lo3+3)*1e-3}  27350n {0+(lo3+3)*1e-3}
+ 27351n {0+(lo3+3.5)*1e-3}  28350n {0+(lo3+3.5)*1e-3}  28351n {0.1+(lo4+0.5)*1e-3}  29350n {0.1+(lo4+0.5)*1e-3}
+ 29351n {0.1+(lo4+1)*1e-3}  30350n {0.1+(lo4+1)*1e-3}  30351n {0.1+(lo4+1.5)*1e-3}  31350n {0.1+(lo4+1.5)*1e-3}
+ 31351n {0.1+(lo4+2)*1e-3}  32350n {0.1+(lo4+2)*1e-3}  32351n {0.1+(lo4+2.5)*1e-3}  33350n {0.1+(lo4+2.5)*1e-3}
+ 33351n {0.1+(lo4+3)*1e-3}  34350n {0.1+(lo4+3)*1e-3}  34351n {0.1+(lo4+3.5)*1e-3}  35350n {0.1+(lo4+3.5)*1e-3}
+ 35351n {0.2+(lo5+0.5)*1e-3}  36350n {0.2+(lo5+0.5)*1e-3}  36351n {0.2+(lo5+1)*1e-3}  37350n {0.2+(lo5+1)*1e-3}
+ 37351n {0.2+(lo5+1.5)*1e-3}  38350n {0.2+(lo5+1.5)*1e-3}  38351n {0.2+(lo5+2)*1e-3}  39350n {0.2+(lo5+2)*1e-3}
+ 39351n {0.2+(lo5+2.5)*1e-3}  40350n {0.2+(lo5+2.5)*1e-3}  40351n {0.2+(lo5+3)*1e-3}  41350n {0.2+(lo5+3)*1e-3}
+ 41351n {0.2+(lo5+3.5)*1e-3}  42350n {0.2+(lo5+3.5)*1e-3}  42351n {0.3+(lo6+0.5)*1e-3}  43350n {0.3+(lo6+0.5)*1e-3}
+ 43351n {0.3+(lo6+1)*1e-3}  44350n {0.3+(lo6+1)*1e-3}  44351n {0.3+(lo6+1.5)*1e-3}  45350n {0.3+(lo6+1.5)*1e-3}
+ 45351n {0.3+(lo6+2)*1e-3}  46350n {0.3+(lo6+2)*1e-3}  46351n {0.3+(lo6+2.5)*1e-3}  47350n {0.3+(lo6+2.5)*1e-3}
+ 47351n {0.3+(lo6+3)*1e-3}  48350n {0.3+(lo6+3)*1e-3}  48351n {0.3+(lo6+3.5)*1e-3}
+ )
vstep3 step3 0 pwl(
+ 0n 0  350n 0  351n {-0.3+(e0+1)*1e-3}  1350n {-0.3+(e0+1)*1e-3}
+ 1351n {-0.3+(e0+1)*1e-3}  2350n {-0.3+(e0+1)*1e-3}  2351n {-0.3+(e0-1)*1e-3}  3350n {-0.3+(e0-1)*1e-3}
+ 3351n {-0.3+(e0+1)*1e-3}  4350n {-0.3+(e0+1)*1e-3}  4351n {-0.2+(e1+1)*1e-3}  5350n {-0.2+(e1+1)*1e-3}
+ 5351n {-0.2+(e1+1)*1e-3}  6350n {-0.2+(e1+1)*1e-3}  6351n {-0.2+(e1-1)*1e-3}  7350n {-0.2+(e1-1)*1e-3}
+ 7351n {-0.2+(e1+1)*1e-3}  8350n {-0.2+(e1+1)*1e-3}  8351n {-0.1+(e2+1)*1e-3}  9350n {-0.1+(e2+1)*1e-3}
+ 9351n {-0.1+(e2+1)*1e-3}  10350n {-0.1+(e2+1)*1e-3}  10351n {-0.1+(e2-1)*1e-3}  11350n {-0.1+(e2-1)*1e-3}
+ 11351n {-0.1+(e2+1)*1e-3}  12350n {-0.1+(e2+1)*1e-3}  12351n {0+(e3+1)*1e-3}  13350n {0+(e3+1)*1e-3}
+ 13351n {0+(e3+1)*1e-3}  14350n {0+(e3+1)*1e-3}  14351n {0+(e3-1)*1e-3}  15350n {0+(e3-1)*1e-3}
+ 15351n {0+(e3+1)*1e-3}  16350n {0+(e3+1)*1e-3}  16351n {0.1+(e4+1)*1e-3}  17350n {0.1+(e4+1)*1e-3}
+ 17351n {0.1+(e4+1)*1e-3}  18350n {0.1+(e4+1)*1e-3}  18351n {0.1+(e4-1)*1e-3}  19350n {0.1+(e4-1)*1e-3}
+ 19351n {0.1+(e4+1)*1e-3}  20350n {0.1+(e4+1)*1e-3}  20351n {0.2+(e5+1)*1e-3}  21350n {0.2+(e5+1)*1e-3}
+ 21351n {0.2+(e5+1)*1e-3}  22350n {0.2+(e5+1)*1e-3}  22351n {0.2+(e5-1)*1e-3}  23350n {0.2+(e5-1)*1e-3}
+ 23351n {0.2+(e5+1)*1e-3}  24350n {0.2+(e5+1)*1e-3}  24351n {0.3+(e6+1)*1e-3}  25350n {0.3+(e6+1)*1e-3}
+ 25351n {0.3+(e6+1)*1e-3}  26350n {0.3+(e6+1)*1e-3}  26351n {0.3+(e6-1)*1e-3}  27350n {0.3+(e6-1)*1e-3}
+ 27351n {0.3+(e6+1)*1e-3}
+ )
bx2     x2d      0  v = (2-pass)*(3-pass)/2*v(step1) + (pass-1)*(3-pass)*v(step2)
+ + (pass-1)*(pass-2)/2*v(step3)
ex2p    x2p_s    0  vol = {0.7*vref} + 0.5*v(x2d)
ex2n    x2n_s    0  vol = {0.7*vref} - 0.5*v(x2d)
rx2p    x2p_s    x2p  1k
rx2n    x2n_s    x2n  1k

* ---- flash and its load ---------------------------------------------------------
xflash  x2p x2n vref vcm vdda vssa pd therm_6 therm_5 therm_4 therm_3 therm_2
+ therm_1 therm_0 ftop ftop_b fbot fbot_b ftap ftap_b fck flash
* logic input bridge
ct0  therm_0  0  5f
ct1  therm_1  0  5f
ct2  therm_2  0  5f
ct3  therm_3  0  5f
ct4  therm_4  0  5f
ct5  therm_5  0  5f
ct6  therm_6  0  5f

.control
save v(vdda) v(fck) v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4)
+ v(therm_5) v(therm_6) v(xflash.top_p0) v(xflash.top_n0) v(xflash.top_p1)
+ v(xflash.top_n1) v(xflash.top_p2) v(xflash.top_n2) v(xflash.top_p3)
+ v(xflash.top_n3) v(xflash.top_p4) v(xflash.top_n4) v(xflash.top_p5)
+ v(xflash.top_n5) v(xflash.top_p6) v(xflash.top_n6)

* ---- pass 1: coarse thresholds ------------------------------------------------
tran 5n 57.5u
meas tran vsup find v(vdda) at=10n
let vhalf = vsup/2
let i = 0
while i < 7
  let lo = 99
  let found = 0
  let k = 0
  while k < 8
    let ts = (2 + 8*i + k)*1e-6 + 390e-9
    meas tran qv find v(therm_$&i) at=$&ts
    if found = 0
      if qv < vhalf
        let found = 1
        if k > 0
          let lo = 4*k - 18
        end
      end
    end
    let k = k + 1
  end
  set lo$&i = "$&lo"
  let i = i + 1
end

* ---- pass 2: fine thresholds --------------------------------------------------------
alterparam pass = 2
alterparam lo0 = $lo0
alterparam lo1 = $lo1
alterparam lo2 = $lo2
alterparam lo3 = $lo3
alterparam lo4 = $lo4
alterparam lo5 = $lo5
alterparam lo6 = $lo6
reset
tran 5n 49.5u
meas tran vsup find v(vdda) at=10n
let vhalf = vsup/2
let lov = vector(7)
let lov[0] = $lo0
let lov[1] = $lo1
let lov[2] = $lo2
let lov[3] = $lo3
let lov[4] = $lo4
let lov[5] = $lo5
let lov[6] = $lo6
let thmax = 0
let i = 0
while i < 7
  let lo = lov[i]
  let err = 99
  if lo < 50
    let err = lo + 3.75
    let found = 0
    let j = 1
    while j < 8
      let ts = (7*i + j)*1e-6 + 390e-9
      meas tran qv find v(therm_$&i) at=$&ts
      if found = 0
        if qv < vhalf
          let found = 1
          let err = lo + 0.5*j - 0.25
        end
      end
      let j = j + 1
    end
  end
  echo "comparator $&i threshold error $&err mV"
  set e$&i = "$&err"
  let aerr = abs(err)
  if aerr > thmax
    let thmax = aerr
  end
  let i = i + 1
end
echo "th_err_mv = $&thmax"

* ---- pass 3: decision time for 1 mV -----------------------------------------------
alterparam pass = 3
alterparam e0 = $e0
alterparam e1 = $e1
alterparam e2 = $e2
alterparam e3 = $e3
alterparam e4 = $e4
alterparam e5 = $e5
alterparam e6 = $e6
reset
tran 0.2n 28.5u 0 5n
meas tran vsup find v(vdda) at=10n
let vhalf = vsup/2
set vhalfs = "$&vhalf"
linearize v(fck) v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4)
+ v(therm_5) v(therm_6) v(xflash.top_p0) v(xflash.top_n0) v(xflash.top_p1)
+ v(xflash.top_n1) v(xflash.top_p2) v(xflash.top_n2) v(xflash.top_p3)
+ v(xflash.top_n3) v(xflash.top_p4) v(xflash.top_n4) v(xflash.top_p5)
+ v(xflash.top_n5) v(xflash.top_p6) v(xflash.top_n6)
let vhalf = $vhalfs

* input common mode just before the fire, x2 near zero
meas tran tfire when v(fck)=$&vhalf rise=16
let tcm = tfire - 1n
let cmsum = 0
let i = 0
while i < 7
  meas tran vtp find v(xflash.top_p$&i) at=$&tcm
  meas tran vtn find v(xflash.top_n$&i) at=$&tcm
  let cmsum = cmsum + (vtp + vtn)/2
  let i = i + 1
end
let cm = cmsum/7
echo "cm_v = $&cm"

* Each decision counts the samples on the old side of VDD/2 after the fire.
* A comparator that starts on the wrong side or ends on it scores 999 ns.
let fire = vector(29)
let i = 0
while i < 29
  let n = i + 1
  meas tran tfire when v(fck)=$&vhalf rise=$&n
  let fire[i] = tfire
  let i = i + 1
end
let dt = time[1] - time[0]
let tworst = 0
let i = 0
while i < 7
  let dir = 0
  while dir < 2
    let n = 3 + 4*i + dir
    let tf = fire[n]
    let i1 = floor(tf/dt)
    let i2 = floor((tf + 110e-9)/dt)
    let seg = v(therm_$&i)[i1,i2]
    let first = seg[0]
    let last = seg[length(seg) - 1]
    if dir = 0
      let old = seg lt vhalf
      let good = (first lt vhalf) * (last gt vhalf)
    else
      let old = seg gt vhalf
      let good = (first gt vhalf) * (last lt vhalf)
    end
    let td = mean(old)*length(old)*dt*1e9
    if good = 0
      let td = 999
    end
    echo "comparator $&i edge $&dir decision $&td ns"
    if td > tworst
      let tworst = td
    end
    let dir = dir + 1
  end
  let i = i + 1
end
echo "t_decide_ns = $&tworst"
.endc
.end
