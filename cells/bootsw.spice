* ------------------------------------------------------------------------
* bootsw.spice  bootstrapped NMOS sampling switch
* ------------------------------------------------------------------------
.subckt bootsw in out ck ckb vdda vssa cb=7.02u

* main switch
* 4u: 0.81 kOhm at worst over 0 V to 1.05 V at ss -40 C (bench settle),
* far under 5 kOhm, with little gate load for the boot cap to share with
xmain  in    g     out   vssa  sg13_lv_nmos w=4u   l=0.13u

* boot cap bottom, from both channel ends
* The bottom sits at the mean of in and out, so while the two ends still
* differ at turn-on the gate stays within boost + half the difference of
* either end. The bottom short needs this, the other switches lose nothing.
xbin   bot   g     in    vssa  sg13_lv_nmos w=1u   l=0.13u
xbout  bot   g     out   vssa  sg13_lv_nmos w=1u   l=0.13u
xbdis  bot   ckb   vssa  vssa  sg13_lv_nmos w=2u   l=0.13u

* boot cap, cb a side
* 7.02u (75 fF) against about 20 fF of devices on g and top sets the boost
* near 0.8 VDDA where the wiring is short. The input switches of the drawn
* int1 carry about 40 fF more wiring, so they take 10.15u (156 fF).
xcb    top   bot   cap_cmim w={cb} l={cb}

* top charge from VDDA while g is low
* The well follows top, which rises above VDDA when the switch is on.
* 2u holds top within about 10 mV of VDDA against the edges coupled in
* through the cap while the switch is open.
xpchg  top   g     vdda  top   sg13_lv_pmos w=2u   l=0.13u

* top onto the gate
xptg   g     x     top   top   sg13_lv_pmos w=2u   l=0.13u
xpx    x     ck    vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u
xnx    x     ck    bot   vssa  sg13_lv_nmos w=0.5u l=0.13u
xnxh   x     g     bot   vssa  sg13_lv_nmos w=0.5u l=0.13u

* gate pull-down
* The cascode at VDDA keeps the boosted gate off the lower device. 2u
* holds g within about 10 mV of VSSA while the switch is open.
xngc   g     vdda  gc    vssa  sg13_lv_nmos w=2u   l=0.13u
xngd   gc    ckb   vssa  vssa  sg13_lv_nmos w=2u   l=0.13u
.ends bootsw
