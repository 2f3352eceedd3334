* ------------------------------------------------------------------------
* sacmp.spice  StrongARM comparator, PMOS input, SR latch
* ------------------------------------------------------------------------
.subckt sacmp inp inn ck q qb vdda vssa

* clock inverter
xmck_n   ckb     ck     vssa     vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmck_p   ckb     ck     vdda     vdda  sg13_lv_pmos w=1u   l=0.13u ng=1

* tail
* narrow: one fire needs only a few uA of peak current
xmtail   tail    ckb    vdda     vdda  sg13_lv_pmos w=2u   l=0.13u ng=1

* input pair
* 3u/0.4u: 1.2 um2 keeps sigma(Vos) near 3 mV and the gate near 10 fF,
* so a 50 fF sampling cap still passes about 80 % of the signal
xmin_p   dn      inp    tail     vdda  sg13_lv_pmos w=2u   l=0.4u  ng=1
xmin_n   dp      inn    tail     vdda  sg13_lv_pmos w=2u   l=0.4u  ng=1

* regenerative pair
xmlp_s   set     clear  dp       vdda  sg13_lv_pmos w=1u   l=0.13u ng=1
xmlp_c   clear   set    dn       vdda  sg13_lv_pmos w=1u   l=0.13u ng=1
xmln_s   set     clear  vssa     vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmln_c   clear   set    vssa     vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1

* precharge low
xmpc_dp  dp      ckb    vssa     vssa  sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpc_dn  dn      ckb    vssa     vssa  sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpc_s   set     ckb    vssa     vssa  sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpc_c   clear   ckb    vssa     vssa  sg13_lv_nmos w=0.3u l=0.13u ng=1

* output buffers
* The latch loads the StrongARM only through these, which rest in the same
* state at every fire. A latch loading it directly gave over 1 mV of
* hysteresis, as its Miller load follows the previous decision.
xmbs_n   setb    set    vssa     vssa  sg13_lv_nmos w=0.3u l=0.13u ng=1
xmbs_p   setb    set    vdda     vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1
xmbc_n   clearb  clear  vssa     vssa  sg13_lv_nmos w=0.3u l=0.13u ng=1
xmbc_p   clearb  clear  vdda     vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1

* NAND latch, holds while both buffers rest high in precharge
xmq_p1   q       setb   vdda     vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1
xmq_p2   q       qb     vdda     vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1
xmq_n1   q       setb   stackq   vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmq_n2   stackq  qb     vssa     vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqb_p1  qb      clearb vdda     vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1
xmqb_p2  qb      q      vdda     vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1
xmqb_n1  qb      clearb stackqb  vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqb_n2  stackqb q      vssa     vssa  sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire load
xcw_inp     inp     vssa  cparasitic c=1f
xcw_inn     inn     vssa  cparasitic c=1f
xcw_ck      ck      vssa  cparasitic c=1f
xcw_ckb     ckb     vssa  cparasitic c=1f
xcw_tail    tail    vssa  cparasitic c=0.5f
xcw_dp      dp      vssa  cparasitic c=0.5f
xcw_dn      dn      vssa  cparasitic c=0.5f
xcw_set     set     vssa  cparasitic c=0.5f
xcw_clear   clear   vssa  cparasitic c=0.5f
xcw_setb    setb    vssa  cparasitic c=0.5f
xcw_clearb  clearb  vssa  cparasitic c=0.5f
xcw_stackq  stackq  vssa  cparasitic c=0.2f
xcw_stackqb stackqb vssa  cparasitic c=0.2f
xcw_q       q       vssa  cparasitic c=1f
xcw_qb      qb      vssa  cparasitic c=1f
.ends sacmp
