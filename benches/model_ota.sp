model_ota: OTA gain over the output swing and the reference load
* ------------------------------------------------------------------------
* model_ota.sp  OTA gain over swing, VREF drop
* ------------------------------------------------------------------------
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/bias.spice
.include ../cells/vcm.spice
.include ../cells/ladder.spice

* ------------------------------------------------------------------------
* supplies, bias, common mode
* ------------------------------------------------------------------------
vdd    vdda  0     {vdd}
vpd    pd    0     0
ven    en    0     {vdd}
vref   vref_src 0  {vref}
rref   vref_src vref 200
xbias  vdda  0     pd    ib1   ib2   vbc   bias
xvcm   vref  0     en    vcm   vcm
xlad   vref  0     en    t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 ladder

* ------------------------------------------------------------------------
* each OTA held at a differential output by a test servo
* ------------------------------------------------------------------------
* A unity-gain servo sets the differential input that holds the output at
* vx, and a second one drives cmc so the output common mode sits at VCM, as
* the CMFB does. They are instruments of the bench, not of the macro.
.nodeset v(o1p)=0.35 v(o1n)=0.35 v(o2p)=0.35 v(o2n)=0.35 v(vid1)=0 v(vid2)=0
vx     xt    0     0
bid1   vid1  0     v='v(xt) - v(o1p,o1n)'
bip1   i1p   0     v='v(vcm) + 0.5*v(vid1)'
bin1   i1n   0     v='v(vcm) - 0.5*v(vid1)'
bcm1   cmc1  0     v='v(vbc) + 5*(0.5*(v(o1p)+v(o1n)) - v(vcm))'
xota1  i1p   i1n   o1p   o1n   cmc1  ib1   vdda  0     pd    ota1

bid2   vid2  0     v='v(xt) - v(o2p,o2n)'
bip2   i2p   0     v='v(vcm) + 0.5*v(vid2)'
bin2   i2n   0     v='v(vcm) - 0.5*v(vid2)'
bcm2   cmc2  0     v='v(vbc) + 5*(0.5*(v(o2p)+v(o2n)) - v(vcm))'
xota2  i2p   i2n   o2p   o2n   cmc2  ib2   vdda  0     pd    ota2

.control
dc vx -0.45 0.45 0.025

* small-signal gain at |x| = 0, 0.05 .. 0.4 V, from the points 25 mV either
* side, as the mean of both signs so the offset drops out
let i = 0
while i le 8
  let gsum = 0
  foreach sg -1 1
    let hi = 18 + $sg*2*i + 1
    let lo = 18 + $sg*2*i - 1
    let dx = v(o1p)[hi] - v(o1n)[hi] - v(o1p)[lo] + v(o1n)[lo]
    let dv = v(vid1)[hi] - v(vid1)[lo]
    let gsum = gsum + 0.5*dx/dv
  end
  echo "ota1_gain_$&i = $&gsum"
  let i = i + 1
end
let dx = v(o2p)[19] - v(o2n)[19] - v(o2p)[17] + v(o2n)[17]
let dv = v(vid2)[19] - v(vid2)[17]
let g2 = dx/dv
echo "ota2_gain = $&g2"
let vos1 = v(vid1)[18]
let vos2 = v(vid2)[18]
echo "ota1_vos_v = $&vos1"
echo "ota2_vos_v = $&vos2"
let ocm = 0.5*(v(o1p)[18]+v(o1n)[18]) - v(vcm)[18]
echo "ota1_cm_v = $&ocm"

* static reference load of the divider and the ladder
op
let iref = -i(vref)
let vref_static_v = iref*200
echo "vref_static_v = $&vref_static_v"
echo "vcm_v = $&v(vcm)"
.endc
.end
