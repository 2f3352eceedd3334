* ------------------------------------------------------------------------
* bootsw.spice  bootstrapped NMOS sampling switch
* ------------------------------------------------------------------------
.subckt bootsw in out ck ckb vdda vssa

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

* boot cap
* 75 fF against about 20 fF of devices on g and top sets the boost near
* 0.8 VDDA on the schematic. The wiring of the drawn int1 about doubles
* that load, and the boost there falls to 0.65 V at fast.
xcb    top   bot   cap_cmim w=7.02u l=7.02u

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
