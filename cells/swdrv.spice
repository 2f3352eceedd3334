* ------------------------------------------------------------------------
* swdrv.spice  enable latches and switch gate-line drivers
* ------------------------------------------------------------------------

* ---- Helper gates ---------------------------------------------------------

* latch, transparent while ck is high: s follows d, sb is its complement.
* Static, because it must hold through power-down with every phase low.
.subckt swdrv_lat d ck ckb s sb vdda vssa
xmtn  d   ck   s     vssa  sg13_lv_nmos w=0.5u  l=0.13u
xmtp  d   ckb  s     vdda  sg13_lv_pmos w=1u    l=0.13u
xmin  sb  s    vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u
xmip  sb  s    vdda  vdda  sg13_lv_pmos w=1u    l=0.13u
* weak keeper, about 1/25 of the input gate
xmkn  s   sb   vssa  vssa  sg13_lv_nmos w=0.15u l=1u
xmkp  s   sb   vdda  vdda  sg13_lv_pmos w=0.15u l=1u
xcw_s  s  vssa cparasitic c=1f
xcw_sb sb vssa cparasitic c=1f
.ends swdrv_lat

* line gates: the default sizes drive 0.3 pF of switch gates with edges under
* 2 ns at slow
.subckt swdrv_inv y a vdda vssa wn=1u wp=2u
xmn   y   a    vssa  vssa  sg13_lv_nmos w={wn} l=0.13u
xmp   y   a    vdda  vdda  sg13_lv_pmos w={wp} l=0.13u
.ends swdrv_inv

.subckt swdrv_nand2 y a b vdda vssa wn=2u wp=2u
xmna  y   a    mid   vssa  sg13_lv_nmos w={wn} l=0.13u
xmnb  mid b    vssa  vssa  sg13_lv_nmos w={wn} l=0.13u
xmpa  y   a    vdda  vdda  sg13_lv_pmos w={wp} l=0.13u
xmpb  y   b    vdda  vdda  sg13_lv_pmos w={wp} l=0.13u
xcw_mid mid vssa cparasitic c=0.5f
.ends swdrv_nand2

.subckt swdrv_nand3 y a b c vdda vssa wn=3u wp=2u
xmna  y   a    m1    vssa  sg13_lv_nmos w={wn} l=0.13u
xmnb  m1  b    m2    vssa  sg13_lv_nmos w={wn} l=0.13u
xmnc  m2  c    vssa  vssa  sg13_lv_nmos w={wn} l=0.13u
xmpa  y   a    vdda  vdda  sg13_lv_pmos w={wp} l=0.13u
xmpb  y   b    vdda  vdda  sg13_lv_pmos w={wp} l=0.13u
xmpc  y   c    vdda  vdda  sg13_lv_pmos w={wp} l=0.13u
xcw_m1 m1 vssa cparasitic c=0.5f
xcw_m2 m2 vssa cparasitic c=0.5f
.ends swdrv_nand3

.subckt swdrv_nor2 y a b vdda vssa wn=0.5u wp=2u
xmna  y   a    vssa  vssa  sg13_lv_nmos w={wn} l=0.13u
xmnb  y   b    vssa  vssa  sg13_lv_nmos w={wn} l=0.13u
xmpa  mid a    vdda  vdda  sg13_lv_pmos w={wp} l=0.13u
xmpb  y   b    mid   vdda  sg13_lv_pmos w={wp} l=0.13u
xcw_mid mid vssa cparasitic c=0.5f
.ends swdrv_nor2

* y = not (a and b or c)
.subckt swdrv_aoi21 y a b c vdda vssa wn=2u wp=4u
xmna  y   a    mn    vssa  sg13_lv_nmos w={wn} l=0.13u
xmnb  mn  b    vssa  vssa  sg13_lv_nmos w={wn} l=0.13u
xmnc  y   c    vssa  vssa  sg13_lv_nmos w={wn/2} l=0.13u
xmpc  mp  c    vdda  vdda  sg13_lv_pmos w={wp} l=0.13u
xmpa  y   a    mp    vdda  sg13_lv_pmos w={wp} l=0.13u
xmpb  y   b    mp    vdda  sg13_lv_pmos w={wp} l=0.13u
xcw_mn mn vssa cparasitic c=0.5f
xcw_mp mp vssa cparasitic c=0.5f
.ends swdrv_aoi21

* y = not ((a or b) and c)
.subckt swdrv_oai21 y a b c vdda vssa wn=2u wp=4u
xmna  y   a    mn    vssa  sg13_lv_nmos w={wn} l=0.13u
xmnb  y   b    mn    vssa  sg13_lv_nmos w={wn} l=0.13u
xmnc  mn  c    vssa  vssa  sg13_lv_nmos w={wn} l=0.13u
xmpa  mp  a    vdda  vdda  sg13_lv_pmos w={wp} l=0.13u
xmpb  y   b    mp    vdda  sg13_lv_pmos w={wp} l=0.13u
xmpc  y   c    vdda  vdda  sg13_lv_pmos w={wp/2} l=0.13u
xcw_mn mn vssa cparasitic c=0.5f
xcw_mp mp vssa cparasitic c=0.5f
.ends swdrv_oai21

* ---- Switch drivers ---------------------------------------------------------

.subckt swdrv vdda vssa p1 p1b p1d p1db p2 p2b p2d p2db pd rst_int selp seln s2 i2 cmp d2_6 d2_5
+ d2_4 d2_3 d2_2 d2_1 d2_0 tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b
+ dacs dacs_b rst rst_b t2s t2s_b b2s b2s_b t2i t2i_b b2i b2i_b dp2_0 dp2_0_b dp2_1 dp2_1_b dp2_2
+ dp2_2_b dp2_3 dp2_3_b dp2_4 dp2_4_b dp2_5 dp2_5_b dp2_6 dp2_6_b dn2_0 dn2_0_b dn2_1 dn2_1_b dn2_2
+ dn2_2_b dn2_3 dn2_3_b dn2_4 dn2_4_b dn2_5 dn2_5_b dn2_6 dn2_6_b ftop ftop_b fbot fbot_b ftap
+ ftap_b fck

* latch A: open in phase 2, feeds the phase 1 lines
xla_rst_int  rst_int    p2   p2b  a_rst_int  an_rst_int vdda vssa swdrv_lat
xla_selp     selp       p2   p2b  a_selp     an_selp    vdda vssa swdrv_lat
xla_seln     seln       p2   p2b  a_seln     an_seln    vdda vssa swdrv_lat
xla_s2       s2         p2   p2b  a_s2       an_s2      vdda vssa swdrv_lat
xla_i2       i2         p2   p2b  a_i2       an_i2      vdda vssa swdrv_lat
xla_cmp      cmp        p2   p2b  a_cmp      an_cmp     vdda vssa swdrv_lat
xla_d2_0     d2_0       p2   p2b  a_d2_0     an_d2_0    vdda vssa swdrv_lat
xla_d2_1     d2_1       p2   p2b  a_d2_1     an_d2_1    vdda vssa swdrv_lat
xla_d2_2     d2_2       p2   p2b  a_d2_2     an_d2_2    vdda vssa swdrv_lat
xla_d2_3     d2_3       p2   p2b  a_d2_3     an_d2_3    vdda vssa swdrv_lat
xla_d2_4     d2_4       p2   p2b  a_d2_4     an_d2_4    vdda vssa swdrv_lat
xla_d2_5     d2_5       p2   p2b  a_d2_5     an_d2_5    vdda vssa swdrv_lat
xla_d2_6     d2_6       p2   p2b  a_d2_6     an_d2_6    vdda vssa swdrv_lat

* latch B: open in phase 1, takes A, feeds the phase 2 lines
xlb_rst_int  an_rst_int p1   p1b  bn_rst_int b_rst_int  vdda vssa swdrv_lat
xlb_i2       an_i2      p1   p1b  bn_i2      b_i2       vdda vssa swdrv_lat
xlb_cmp      an_cmp     p1   p1b  bn_cmp     b_cmp      vdda vssa swdrv_lat

* shared terms
* runa is latch A alone, steady through phase 1, for the input switches.
* idle needs both latches, so it asserts in phase 1 only and never ties
* the cap tops to VCM during the last transfer (the phase 2 in which
* RST_INT rises).
xpdb_g      pdb      pd                     vdda vssa swdrv_inv wn=0.3u wp=0.6u
xruna_g     runa     a_rst_int pd           vdda vssa swdrv_nor2
xidleb_g    idleb    a_rst_int b_rst_int pd vdda vssa swdrv_aoi21
xrun_g      run      b_rst_int pd           vdda vssa swdrv_nor2

* integrator 1
* The cap tops rest at VCM while idle, the input switches open, so the
* boot caps stay charged and the pins draw nothing.
xtops_g     tops     p1b idleb              vdda vssa swdrv_nand2
xtops_b_g   tops_b   tops                   vdda vssa swdrv_inv
xbots_b_g   bots_b   p1d runa               vdda vssa swdrv_nand2
xbots_g     bots     bots_b                 vdda vssa swdrv_inv
xtopi_b_g   topi_b   p2 run                 vdda vssa swdrv_nand2
xtopi_g     topi     topi_b                 vdda vssa swdrv_inv
xboti_b_g   boti_b   p2d run                vdda vssa swdrv_nand2
xboti_g     boti     boti_b                 vdda vssa swdrv_inv
xdacp_b_g   dacp_b   p1d a_selp             vdda vssa swdrv_nand2
xdacp_g     dacp     dacp_b                 vdda vssa swdrv_inv
xdacn_b_g   dacn_b   p1d a_seln             vdda vssa swdrv_nand2
xdacn_g     dacn     dacn_b                 vdda vssa swdrv_inv
xdacs_g     dacs     a_selp a_seln p2db     vdda vssa swdrv_oai21
xdacs_b_g   dacs_b   dacs                   vdda vssa swdrv_inv
xrst_g      rst      run                    vdda vssa swdrv_inv
xrst_b_g    rst_b    rst                    vdda vssa swdrv_inv

* integrator 2
xt2s_b_g    t2s_b    p1 a_s2 pd             vdda vssa swdrv_aoi21
xt2s_g      t2s      t2s_b                  vdda vssa swdrv_inv
xb2s_b_g    b2s_b    p1d a_s2               vdda vssa swdrv_nand2
xb2s_g      b2s      b2s_b                  vdda vssa swdrv_inv
xt2i_b_g    t2i_b    p2 b_i2 pdb            vdda vssa swdrv_nand3
xt2i_g      t2i      t2i_b                  vdda vssa swdrv_inv
xb2i_b_g    b2i_b    p2d b_i2               vdda vssa swdrv_nand2
xb2i_g      b2i      b2i_b                  vdda vssa swdrv_inv

* DAC2, gated by b2s so that each pair needs one two-input gate
xdp2_0_b_g  dp2_0_b  b2s a_d2_0             vdda vssa swdrv_nand2
xdp2_0_g    dp2_0    dp2_0_b                vdda vssa swdrv_inv
xdp2_1_b_g  dp2_1_b  b2s a_d2_1             vdda vssa swdrv_nand2
xdp2_1_g    dp2_1    dp2_1_b                vdda vssa swdrv_inv
xdp2_2_b_g  dp2_2_b  b2s a_d2_2             vdda vssa swdrv_nand2
xdp2_2_g    dp2_2    dp2_2_b                vdda vssa swdrv_inv
xdp2_3_b_g  dp2_3_b  b2s a_d2_3             vdda vssa swdrv_nand2
xdp2_3_g    dp2_3    dp2_3_b                vdda vssa swdrv_inv
xdp2_4_b_g  dp2_4_b  b2s a_d2_4             vdda vssa swdrv_nand2
xdp2_4_g    dp2_4    dp2_4_b                vdda vssa swdrv_inv
xdp2_5_b_g  dp2_5_b  b2s a_d2_5             vdda vssa swdrv_nand2
xdp2_5_g    dp2_5    dp2_5_b                vdda vssa swdrv_inv
xdp2_6_b_g  dp2_6_b  b2s a_d2_6             vdda vssa swdrv_nand2
xdp2_6_g    dp2_6    dp2_6_b                vdda vssa swdrv_inv
xdn2_0_b_g  dn2_0_b  b2s an_d2_0            vdda vssa swdrv_nand2
xdn2_0_g    dn2_0    dn2_0_b                vdda vssa swdrv_inv
xdn2_1_b_g  dn2_1_b  b2s an_d2_1            vdda vssa swdrv_nand2
xdn2_1_g    dn2_1    dn2_1_b                vdda vssa swdrv_inv
xdn2_2_b_g  dn2_2_b  b2s an_d2_2            vdda vssa swdrv_nand2
xdn2_2_g    dn2_2    dn2_2_b                vdda vssa swdrv_inv
xdn2_3_b_g  dn2_3_b  b2s an_d2_3            vdda vssa swdrv_nand2
xdn2_3_g    dn2_3    dn2_3_b                vdda vssa swdrv_inv
xdn2_4_b_g  dn2_4_b  b2s an_d2_4            vdda vssa swdrv_nand2
xdn2_4_g    dn2_4    dn2_4_b                vdda vssa swdrv_inv
xdn2_5_b_g  dn2_5_b  b2s an_d2_5            vdda vssa swdrv_nand2
xdn2_5_g    dn2_5    dn2_5_b                vdda vssa swdrv_inv
xdn2_6_b_g  dn2_6_b  b2s an_d2_6            vdda vssa swdrv_nand2
xdn2_6_g    dn2_6    dn2_6_b                vdda vssa swdrv_inv

* flash
xftop_b_g   ftop_b   p1 a_cmp pd            vdda vssa swdrv_aoi21
xftop_g     ftop     ftop_b                 vdda vssa swdrv_inv
xfbot_b_g   fbot_b   p1d a_cmp              vdda vssa swdrv_nand2
xfbot_g     fbot     fbot_b                 vdda vssa swdrv_inv
xftap_g     ftap     p2b a_cmp              vdda vssa swdrv_nand2
xftap_b_g   ftap_b   ftap                   vdda vssa swdrv_inv
xfckb_g     fckb     p2d b_cmp              vdda vssa swdrv_nand2 wn=1u wp=1u
xfck_g      fck      fckb                   vdda vssa swdrv_inv wn=1.5u wp=3u

* wire load
xcw_pdb      pdb      vssa cparasitic c=5f
xcw_idleb    idleb    vssa cparasitic c=2f
xcw_runa     runa     vssa cparasitic c=2f
xcw_run      run      vssa cparasitic c=2f
xcw_fckb     fckb     vssa cparasitic c=2f
xcw_p1       p1       vssa cparasitic c=5f
xcw_p1b      p1b      vssa cparasitic c=5f
xcw_p1d      p1d      vssa cparasitic c=5f
xcw_p1db     p1db     vssa cparasitic c=5f
xcw_p2       p2       vssa cparasitic c=5f
xcw_p2b      p2b      vssa cparasitic c=5f
xcw_p2d      p2d      vssa cparasitic c=5f
xcw_p2db     p2db     vssa cparasitic c=5f
xcw_pd       pd       vssa cparasitic c=5f
xcw_rst_int  rst_int  vssa cparasitic c=2f
xcw_selp     selp     vssa cparasitic c=2f
xcw_seln     seln     vssa cparasitic c=2f
xcw_s2       s2       vssa cparasitic c=2f
xcw_i2       i2       vssa cparasitic c=2f
xcw_cmp      cmp      vssa cparasitic c=2f
xcw_d2_0     d2_0     vssa cparasitic c=2f
xcw_d2_1     d2_1     vssa cparasitic c=2f
xcw_d2_2     d2_2     vssa cparasitic c=2f
xcw_d2_3     d2_3     vssa cparasitic c=2f
xcw_d2_4     d2_4     vssa cparasitic c=2f
xcw_d2_5     d2_5     vssa cparasitic c=2f
xcw_d2_6     d2_6     vssa cparasitic c=2f
xcw_tops     tops     vssa cparasitic c=5f
xcw_tops_b   tops_b   vssa cparasitic c=5f
xcw_bots     bots     vssa cparasitic c=5f
xcw_bots_b   bots_b   vssa cparasitic c=5f
xcw_topi     topi     vssa cparasitic c=5f
xcw_topi_b   topi_b   vssa cparasitic c=5f
xcw_boti     boti     vssa cparasitic c=5f
xcw_boti_b   boti_b   vssa cparasitic c=5f
xcw_dacp     dacp     vssa cparasitic c=5f
xcw_dacp_b   dacp_b   vssa cparasitic c=5f
xcw_dacn     dacn     vssa cparasitic c=5f
xcw_dacn_b   dacn_b   vssa cparasitic c=5f
xcw_dacs     dacs     vssa cparasitic c=5f
xcw_dacs_b   dacs_b   vssa cparasitic c=5f
xcw_rst      rst      vssa cparasitic c=5f
xcw_rst_b    rst_b    vssa cparasitic c=5f
xcw_t2s      t2s      vssa cparasitic c=5f
xcw_t2s_b    t2s_b    vssa cparasitic c=5f
xcw_b2s      b2s      vssa cparasitic c=5f
xcw_b2s_b    b2s_b    vssa cparasitic c=5f
xcw_t2i      t2i      vssa cparasitic c=5f
xcw_t2i_b    t2i_b    vssa cparasitic c=5f
xcw_b2i      b2i      vssa cparasitic c=5f
xcw_b2i_b    b2i_b    vssa cparasitic c=5f
xcw_dp2_0    dp2_0    vssa cparasitic c=5f
xcw_dp2_0_b  dp2_0_b  vssa cparasitic c=5f
xcw_dp2_1    dp2_1    vssa cparasitic c=5f
xcw_dp2_1_b  dp2_1_b  vssa cparasitic c=5f
xcw_dp2_2    dp2_2    vssa cparasitic c=5f
xcw_dp2_2_b  dp2_2_b  vssa cparasitic c=5f
xcw_dp2_3    dp2_3    vssa cparasitic c=5f
xcw_dp2_3_b  dp2_3_b  vssa cparasitic c=5f
xcw_dp2_4    dp2_4    vssa cparasitic c=5f
xcw_dp2_4_b  dp2_4_b  vssa cparasitic c=5f
xcw_dp2_5    dp2_5    vssa cparasitic c=5f
xcw_dp2_5_b  dp2_5_b  vssa cparasitic c=5f
xcw_dp2_6    dp2_6    vssa cparasitic c=5f
xcw_dp2_6_b  dp2_6_b  vssa cparasitic c=5f
xcw_dn2_0    dn2_0    vssa cparasitic c=5f
xcw_dn2_0_b  dn2_0_b  vssa cparasitic c=5f
xcw_dn2_1    dn2_1    vssa cparasitic c=5f
xcw_dn2_1_b  dn2_1_b  vssa cparasitic c=5f
xcw_dn2_2    dn2_2    vssa cparasitic c=5f
xcw_dn2_2_b  dn2_2_b  vssa cparasitic c=5f
xcw_dn2_3    dn2_3    vssa cparasitic c=5f
xcw_dn2_3_b  dn2_3_b  vssa cparasitic c=5f
xcw_dn2_4    dn2_4    vssa cparasitic c=5f
xcw_dn2_4_b  dn2_4_b  vssa cparasitic c=5f
xcw_dn2_5    dn2_5    vssa cparasitic c=5f
xcw_dn2_5_b  dn2_5_b  vssa cparasitic c=5f
xcw_dn2_6    dn2_6    vssa cparasitic c=5f
xcw_dn2_6_b  dn2_6_b  vssa cparasitic c=5f
xcw_ftop     ftop     vssa cparasitic c=5f
xcw_ftop_b   ftop_b   vssa cparasitic c=5f
xcw_fbot     fbot     vssa cparasitic c=5f
xcw_fbot_b   fbot_b   vssa cparasitic c=5f
xcw_ftap     ftap     vssa cparasitic c=5f
xcw_ftap_b   ftap_b   vssa cparasitic c=5f
xcw_fck      fck      vssa cparasitic c=5f
.ends swdrv
