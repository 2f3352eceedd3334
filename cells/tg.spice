* ------------------------------------------------------------------------
* tg.spice  CMOS transmission gate
* ------------------------------------------------------------------------
* wn and wp are set by each instance for its worst level at ss, -40 C,
* 1.08 V. The defaults are the minimum gate, 40 kOhm at mid-rail there.
.subckt tg a b g gb vdda vssa wn=2u wp=6u
xmn a g  b vssa sg13_lv_nmos w={wn} l=0.13u ng=1
xmp a gb b vdda sg13_lv_pmos w={wp} l=0.13u ng=1
.ends tg
