* ------------------------------------------------------------------------
* ladder.spice  20-segment rppd threshold ladder with cut
* ------------------------------------------------------------------------
.subckt ladder top bot en tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16

* segments
* 0.5u x 19.2u: 10 kOhm with both heads at 260 Ohm/sq, 2.5 uA from 0.5 V
xr1   tap1   tap0   bot  rppd w=0.5u l=19.2u
xr2   tap2   tap1   bot  rppd w=0.5u l=19.2u
xr3   tap3   tap2   bot  rppd w=0.5u l=19.2u
xr4   tap4   tap3   bot  rppd w=0.5u l=19.2u
xr5   tap5   tap4   bot  rppd w=0.5u l=19.2u
xr6   tap6   tap5   bot  rppd w=0.5u l=19.2u
xr7   tap7   tap6   bot  rppd w=0.5u l=19.2u
xr8   tap8   tap7   bot  rppd w=0.5u l=19.2u
xr9   tap9   tap8   bot  rppd w=0.5u l=19.2u
xr10  tap10  tap9   bot  rppd w=0.5u l=19.2u
xr11  tap11  tap10  bot  rppd w=0.5u l=19.2u
xr12  tap12  tap11  bot  rppd w=0.5u l=19.2u
xr13  tap13  tap12  bot  rppd w=0.5u l=19.2u
xr14  tap14  tap13  bot  rppd w=0.5u l=19.2u
xr15  tap15  tap14  bot  rppd w=0.5u l=19.2u
xr16  tap16  tap15  bot  rppd w=0.5u l=19.2u
xr17  tap17  tap16  bot  rppd w=0.5u l=19.2u
xr18  tap18  tap17  bot  rppd w=0.5u l=19.2u
xr19  tap19  tap18  bot  rppd w=0.5u l=19.2u
xr20  top    tap19  bot  rppd w=0.5u l=19.2u

* power-down cut
* placed at the grounded end, where its 0.2 kOhm lifts every tap alike
* by 0.5 mV and leaves the differential thresholds alone
xmcut  tap0  en  bot  bot  sg13_lv_nmos w=4u l=0.13u ng=2

* wire load
xcw_tap0   tap0   bot  cparasitic c=2f
xcw_tap1   tap1   bot  cparasitic c=2f
xcw_tap2   tap2   bot  cparasitic c=2f
xcw_tap3   tap3   bot  cparasitic c=2f
xcw_tap4   tap4   bot  cparasitic c=4f
xcw_tap5   tap5   bot  cparasitic c=4f
xcw_tap6   tap6   bot  cparasitic c=4f
xcw_tap7   tap7   bot  cparasitic c=4f
xcw_tap8   tap8   bot  cparasitic c=4f
xcw_tap9   tap9   bot  cparasitic c=4f
xcw_tap10  tap10  bot  cparasitic c=4f
xcw_tap11  tap11  bot  cparasitic c=4f
xcw_tap12  tap12  bot  cparasitic c=4f
xcw_tap13  tap13  bot  cparasitic c=4f
xcw_tap14  tap14  bot  cparasitic c=4f
xcw_tap15  tap15  bot  cparasitic c=4f
xcw_tap16  tap16  bot  cparasitic c=4f
xcw_tap17  tap17  bot  cparasitic c=2f
xcw_tap18  tap18  bot  cparasitic c=2f
xcw_tap19  tap19  bot  cparasitic c=2f
xcw_en     en     bot  cparasitic c=2f
.ends ladder
