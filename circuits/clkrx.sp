* ----------------------------------------------------------------------------
* clkrx.sp : clock receiver with replica duty loop
* ----------------------------------------------------------------------------
.subckt clkrx ck_p ck_n clk clkb en vctl vdd vss nbias

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* NMOS unit 1u/1u carries 5 uA.
xmnb    nbias  nbias  vss    vss  sg13_lv_nmos w=1u   l=1u   m=4    $ 20 uA from bias
xmnr    vrst   nbias  vss    vss  sg13_lv_nmos w=1u   l=1u   m=4
xmpr    vrst   vrst   vdd    vdd  sg13_lv_pmos w=2u   l=0.5u        $ reset level, one Vsg below vdd
xcrst   vrst   vdd    cap_cmim w=12u l=12u                          $ 210 fF, holds vrst against kickback from the starved stages

* loop enable
xeni_n  enb    en     vss    vss  sg13_lv_nmos w=0.5u l=0.13u         $ minimum, static control
xeni_p  enb    en     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xrst_n  vctl   enb    vrst   vss  sg13_lv_nmos w=1u   l=0.13u         $ transmission gate, a few kohm against the 340 fF
xrst_p  vctl   en     vrst   vdd  sg13_lv_pmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Main receiver
* ----------------------------------------------------------------------------
xtail_m tail_m nbias  vss    vss  sg13_lv_nmos w=1u   l=1u   m=40   $ 200 uA
xinp_m  md_m   ck_p   tail_m vss  sg13_lv_nmos w=16u  l=0.5u ng=4   $ 8 um2 for main to replica matching
xinn_m  a_m    ck_n   tail_m vss  sg13_lv_nmos w=16u  l=0.5u ng=4
xldd_m  md_m   md_m   vdd    vdd  sg13_lv_pmos w=8u   l=0.3u ng=2     $ wide so that the pair stays saturated at ss
xlda_m  a_m    md_m   vdd    vdd  sg13_lv_pmos w=8u   l=0.3u ng=2

* restore to rail
xi1n_m  s1_m   a_m    vss    vss  sg13_lv_nmos w=1u   l=0.13u         $ trip point inside the swing of a_m
xi1p_m  s1_m   a_m    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u

* controlled stage, rising edge starved by vctl
xs2p_m  p2_m   s1_m   vdd    vdd  sg13_lv_pmos w=2u   l=0.13u         $ rail switch, 10 mV drop at 50 uA
xm6_m   b_m    vrst   p2_m   vdd  sg13_lv_pmos w=1u   l=0.5u          $ 10 uA floor, keeps the edge moving with vctl at vdd
xm7_m   b_m    vctl   p2_m   vdd  sg13_lv_pmos w=4u   l=0.5u ng=2     $ 40 uA at vrst, k about 1.5 ps/mV
xs2n_m  b_m    s1_m   vss    vss  sg13_lv_nmos w=0.5u l=0.13u         $ small, limits the kick of s1_m into b_m

* fixed stage, the other edge starved
xs3p_m  p3_m   b_m    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u         $ rail switch
xm8_m   c_m    vrst   p3_m   vdd  sg13_lv_pmos w=5u   l=0.5u ng=2     $ 50 uA, balances the controlled stage
xs3n_m  c_m    b_m    vss    vss  sg13_lv_nmos w=2u   l=0.13u         $ detects the starved edge near Vtn

* restore to rail
xi4n_m  d_m    c_m    vss    vss  sg13_lv_nmos w=1u   l=0.13u         $ plain inverter
xi4p_m  d_m    c_m    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u

* splitter
xsan_m  xa_m   d_m    vss    vss  sg13_lv_nmos w=0.8u  l=0.13u        $ narrowed to align clk rise with clkb fall
xsap_m  xa_m   d_m    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u
xsbn_m  xb_m   vdd    d_m    vss  sg13_lv_nmos w=1u   l=0.13u         $ pass gate in place of an inverter delay
xsbp_m  xb_m   vss    d_m    vdd  sg13_lv_pmos w=2u   l=0.13u
xkan_m  xa_m   xb_m   vss    vss  sg13_lv_nmos w=0.4u l=0.13u         $ weak cross-coupling aligns xa_m and xb_m
xkap_m  xa_m   xb_m   vdd    vdd  sg13_lv_pmos w=0.8u l=0.13u
xkbn_m  xb_m   xa_m   vss    vss  sg13_lv_nmos w=0.4u l=0.13u
xkbp_m  xb_m   xa_m   vdd    vdd  sg13_lv_pmos w=0.8u l=0.13u

* drivers
xdan_m  clk    xa_m   vss    vss  sg13_lv_nmos w=3u   l=0.13u         $ about 60 fF a phase, 80 ps edge limit
xdap_m  clk    xa_m   vdd    vdd  sg13_lv_pmos w=6u   l=0.13u
xdbn_m  clkb   xb_m   vss    vss  sg13_lv_nmos w=3u   l=0.13u
xdbp_m  clkb   xb_m   vdd    vdd  sg13_lv_pmos w=6u   l=0.13u

* ----------------------------------------------------------------------------
* Replica receiver
* ----------------------------------------------------------------------------
* A copy of the main receiver, device for device.
xtail_r tail_r nbias  vss    vss  sg13_lv_nmos w=1u   l=1u   m=40
xinp_r  md_r   ck_p   tail_r vss  sg13_lv_nmos w=16u  l=0.5u ng=4
xinn_r  a_r    ck_n   tail_r vss  sg13_lv_nmos w=16u  l=0.5u ng=4
xldd_r  md_r   md_r   vdd    vdd  sg13_lv_pmos w=8u   l=0.3u ng=2
xlda_r  a_r    md_r   vdd    vdd  sg13_lv_pmos w=8u   l=0.3u ng=2

xi1n_r  s1_r   a_r    vss    vss  sg13_lv_nmos w=1u   l=0.13u
xi1p_r  s1_r   a_r    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u

xs2p_r  p2_r   s1_r   vdd    vdd  sg13_lv_pmos w=2u   l=0.13u
xm6_r   b_r    vrst   p2_r   vdd  sg13_lv_pmos w=1u   l=0.5u
xm7_r   b_r    vctl   p2_r   vdd  sg13_lv_pmos w=4u   l=0.5u ng=2
xs2n_r  b_r    s1_r   vss    vss  sg13_lv_nmos w=0.5u l=0.13u

xs3p_r  p3_r   b_r    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u
xm8_r   c_r    vrst   p3_r   vdd  sg13_lv_pmos w=5u   l=0.5u ng=2
xs3n_r  c_r    b_r    vss    vss  sg13_lv_nmos w=2u   l=0.13u

xi4n_r  d_r    c_r    vss    vss  sg13_lv_nmos w=1u   l=0.13u
xi4p_r  d_r    c_r    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u

xsan_r  xa_r   d_r    vss    vss  sg13_lv_nmos w=0.8u  l=0.13u
xsap_r  xa_r   d_r    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u
xsbn_r  xb_r   vdd    d_r    vss  sg13_lv_nmos w=1u   l=0.13u
xsbp_r  xb_r   vss    d_r    vdd  sg13_lv_pmos w=2u   l=0.13u
xkan_r  xa_r   xb_r   vss    vss  sg13_lv_nmos w=0.4u l=0.13u
xkap_r  xa_r   xb_r   vdd    vdd  sg13_lv_pmos w=0.8u l=0.13u
xkbn_r  xb_r   xa_r   vss    vss  sg13_lv_nmos w=0.4u l=0.13u
xkbp_r  xb_r   xa_r   vdd    vdd  sg13_lv_pmos w=0.8u l=0.13u

xdan_r  clk_r  xa_r   vss    vss  sg13_lv_nmos w=3u   l=0.13u
xdap_r  clk_r  xa_r   vdd    vdd  sg13_lv_pmos w=6u   l=0.13u
xdbn_r  clkb_r xb_r   vss    vss  sg13_lv_nmos w=3u   l=0.13u
xdbp_r  clkb_r xb_r   vdd    vdd  sg13_lv_pmos w=6u   l=0.13u

* dummy load, a copy of the lane's clock spine
* Three slicer clock pins (tail NMOS, four precharge PMOS) and the divider's
* clock pins on each phase, after the same wire.
rwc_r   clk_r  clks_r  10                                           $ wire estimate
rwcb_r  clkb_r clkbs_r 10                                           $ wire estimate
cwc1_r  clk_r   vss    8f                                           $ wire estimate
cwc2_r  clks_r  vss    8f                                           $ wire estimate
cwcb1_r clkb_r  vss    8f                                           $ wire estimate
cwcb2_r clkbs_r vss    8f                                           $ wire estimate
xlsn_r  vss    clks_r  vss    vss  sg13_lv_nmos w=4u   l=0.13u ng=2 m=3
xlsp_r  vdd    clks_r  vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u m=12
xldn_r  vss    clks_r  vss    vss  sg13_lv_nmos w=0.6u l=0.13u m=2
xldp_r  vdd    clks_r  vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u m=2
xlbsn_r vss    clkbs_r vss    vss  sg13_lv_nmos w=4u   l=0.13u ng=2 m=3
xlbsp_r vdd    clkbs_r vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u m=12
xlbdn_r vss    clkbs_r vss    vss  sg13_lv_nmos w=0.6u l=0.13u m=2
xlbdp_r vdd    clkbs_r vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u m=2

* ----------------------------------------------------------------------------
* Charge pump and loop capacitor
* ----------------------------------------------------------------------------
* Up while the replica clk is high, so a long clk high time raises vctl and
* starves the clk rising edge. Both sources run all the time and are steered
* either to vctl or to vdump, which a follower holds at vctl, so no switched
* node shares its charge with vctl.
xcnr    cr1    nbias  vss    vss  sg13_lv_nmos w=1u   l=1u          $ 5 uA
xcpr    cr1    cr1    vdd    vdd  sg13_lv_pmos w=2u   l=2u          $ up reference diode
xcpm    cr2    cr1    vdd    vdd  sg13_lv_pmos w=2u   l=2u
xcnd    cr2    cr2    vss    vss  sg13_lv_nmos w=1u   l=2u          $ down reference diode
xccr1   cr1    vdd    cap_cmim w=8u  l=8u                           $ 100 fF against switch kickback
xccr2   cr2    vss    cap_cmim w=8u  l=8u

* up and down sources
xcpu1   cu1    enb    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u         $ enable, at the rail
xcpu2   cu     cr1    cu1    vdd  sg13_lv_pmos w=2u   l=2u          $ 5 uA
xcpd2   cd     cr2    cd1    vss  sg13_lv_nmos w=1u   l=2u          $ 5 uA
xcpd1   cd1    en     vss    vss  sg13_lv_nmos w=1u   l=0.13u         $ enable, at the rail

* steering
xcsu1   vctl   clkb_r cu     vdd  sg13_lv_pmos w=1u   l=0.13u         $ short switches, little injection
xcsu2   vdump  clk_r  cu     vdd  sg13_lv_pmos w=1u   l=0.13u
xcsd1   vctl   clkb_r cd     vss  sg13_lv_nmos w=0.5u l=0.13u
xcsd2   vdump  clk_r  cd     vss  sg13_lv_nmos w=0.5u l=0.13u

* vdump follower
xfbt    ft     vrst   vdd    vdd  sg13_lv_pmos w=2u   l=0.5u        $ about 20 uA, twice the steered current
xfbp    fa     vctl   ft     vdd  sg13_lv_pmos w=4u   l=0.5u          $ PMOS input for vctl near 0.5 V
xfbm    vdump  vdump  ft     vdd  sg13_lv_pmos w=4u   l=0.5u
xfna    fa     fa     vss    vss  sg13_lv_nmos w=2u   l=0.5u          $ mirror load
xfnb    vdump  fa     vss    vss  sg13_lv_nmos w=2u   l=0.5u
xcdump  vdump  vss    cap_cmim w=6u  l=6u                           $ 55 fF, keeps the follower stable
xcloop  vctl   vdd    cap_cmim w=15u l=15u                          $ 340 fF to vdd

.ends clkrx
