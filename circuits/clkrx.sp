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
xrst_n  vctl   enb    vrst   vss  sg13_lv_nmos w=1u   l=0.13u         $ transmission gate, a few kohm against the loop capacitor
xrst_p  vctl   en     vrst   vdd  sg13_lv_pmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Receiver, shared by the main and replica outputs
* ----------------------------------------------------------------------------
* Every stage with a slow edge sits here, ahead of the split, so its random
* delay reaches both outputs and the loop removes it.
xtail   tail   nbias  vss    vss  sg13_lv_nmos w=1u   l=1u   m=40   $ 200 uA
xinp    md     ck_p   tail   vss  sg13_lv_nmos w=16u  l=0.5u ng=4
xinn    a      ck_n   tail   vss  sg13_lv_nmos w=16u  l=0.5u ng=4
xldd    md     md     vdd    vdd  sg13_lv_pmos w=8u   l=0.3u ng=2     $ wide so that the pair stays saturated at ss
xlda    a      md     vdd    vdd  sg13_lv_pmos w=8u   l=0.3u ng=2

* restore to rail
xi1n    s1     a      vss    vss  sg13_lv_nmos w=1.5u l=0.2u          $ trip point inside the swing of a
xi1p    s1     a      vdd    vdd  sg13_lv_pmos w=3u   l=0.2u

* controlled stage, rising edge starved by vctl
xs2p    p2     s1     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u         $ rail switch
xm6     b      vrst   p2     vdd  sg13_lv_pmos w=1u   l=0.5u          $ 10 uA floor, keeps the edge moving with vctl at vdd
xm7     b      vctl   p2     vdd  sg13_lv_pmos w=1.6u l=0.5u          $ narrow, zero skew with vctl near vrst at tt
xs2n    b      s1     vss    vss  sg13_lv_nmos w=0.5u l=0.13u         $ small, limits the kick of s1 into b

* fixed stage, the other edge starved
xs3p    p3     b      vdd    vdd  sg13_lv_pmos w=2u   l=0.13u         $ rail switch
xm8     c      vrst   p3     vdd  sg13_lv_pmos w=6u   l=0.5u ng=2     $ 60 uA, balances the controlled stage
xs3n    c      b      vss    vss  sg13_lv_nmos w=2u   l=0.13u         $ detects the starved edge near Vtn

* restore to rail and buffer for both splitters
xi4n    e      c      vss    vss  sg13_lv_nmos w=1.5u l=0.2u          $ light load on the starved node
xi4p    e      c      vdd    vdd  sg13_lv_pmos w=3u   l=0.2u
xi5n    f      e      vss    vss  sg13_lv_nmos w=2u   l=0.13u
xi5p    f      e      vdd    vdd  sg13_lv_pmos w=4u   l=0.13u
xi6n    d      f      vss    vss  sg13_lv_nmos w=9u    l=0.13u ng=2    $ drives both splitters
xi6p    d      f      vdd    vdd  sg13_lv_pmos w=18u   l=0.13u ng=3

* ----------------------------------------------------------------------------
* Main output
* ----------------------------------------------------------------------------
* splitter
* Channel length 0.2 um in the splitter, because at 0.13 um the spread of
* length alone gave several ps of main to replica skew.
xsan_m  xa_m   d      vss    vss  sg13_lv_nmos w=2.45u l=0.2u          $ sets clk rise against clkb fall for the pump, narrowed from 2.7 um to re-centre the longer down switches
xsap_m  xa_m   d      vdd    vdd  sg13_lv_pmos w=11u   l=0.2u  ng=4    $ clk fall, keeps the ss loop-off skew apart from the settled one, folded to the row height
xsbn_m  xb_m   vdd    d      vss  sg13_lv_nmos w=4.5u  l=0.2u  ng=2    $ pass gate in place of an inverter delay, folded to the row height
xsbp_m  xb_m   vss    d      vdd  sg13_lv_pmos w=9u    l=0.2u  ng=3    $ folded to the row height
xkan_m  xa_m   xb_m   vss    vss  sg13_lv_nmos w=1.8u  l=0.2u          $ weak cross-coupling aligns xa_m and xb_m
xkap_m  xa_m   xb_m   vdd    vdd  sg13_lv_pmos w=3.6u  l=0.2u
xkbn_m  xb_m   xa_m   vss    vss  sg13_lv_nmos w=1.8u  l=0.2u
xkbp_m  xb_m   xa_m   vdd    vdd  sg13_lv_pmos w=3.6u  l=0.2u

* drivers
xdan_m  clk    xa_m   vss    vss  sg13_lv_nmos w=6u    l=0.13u ng=2    $ about 110 fF a phase, 75 ps rise at ss
xdap_m  clk    xa_m   vdd    vdd  sg13_lv_pmos w=12u   l=0.13u ng=3
xdbn_m  clkb   xb_m   vss    vss  sg13_lv_nmos w=6u    l=0.13u ng=2
xdbp_m  clkb   xb_m   vdd    vdd  sg13_lv_pmos w=12u   l=0.13u ng=3

* ----------------------------------------------------------------------------
* Replica output
* ----------------------------------------------------------------------------
* A copy of the main output, device for device.
xsan_r  xa_r   d      vss    vss  sg13_lv_nmos w=2.45u l=0.2u
xsap_r  xa_r   d      vdd    vdd  sg13_lv_pmos w=11u   l=0.2u  ng=4
xsbn_r  xb_r   vdd    d      vss  sg13_lv_nmos w=4.5u  l=0.2u  ng=2
xsbp_r  xb_r   vss    d      vdd  sg13_lv_pmos w=9u    l=0.2u  ng=3
xkan_r  xa_r   xb_r   vss    vss  sg13_lv_nmos w=1.8u  l=0.2u
xkap_r  xa_r   xb_r   vdd    vdd  sg13_lv_pmos w=3.6u  l=0.2u
xkbn_r  xb_r   xa_r   vss    vss  sg13_lv_nmos w=1.8u  l=0.2u
xkbp_r  xb_r   xa_r   vdd    vdd  sg13_lv_pmos w=3.6u  l=0.2u

xdan_r  clk_r  xa_r   vss    vss  sg13_lv_nmos w=6u    l=0.13u ng=2
xdap_r  clk_r  xa_r   vdd    vdd  sg13_lv_pmos w=12u   l=0.13u ng=3
xdbn_r  clkb_r xb_r   vss    vss  sg13_lv_nmos w=6u    l=0.13u ng=2
xdbp_r  clkb_r xb_r   vdd    vdd  sg13_lv_pmos w=12u   l=0.13u ng=3

* dummy load, a copy of the lane's clock spine
* On each phase the gate area of three slicer clock pins (tail NMOS 12 um and
* four 0.8 um precharge PMOS each) and of the divider's clock pin (NMOS 1 um
* and 0.6 um, PMOS 0.6 um and 0.3 um), drawn as one NMOS and one PMOS in wide
* fingers. The layout reaches them through 100 um of drawn Metal3 spine.
xlsn_r  vss    clk_r  vss    vss  sg13_lv_nmos w=37.6u l=0.13u ng=8
xlsp_r  vdd    clk_r  vdd    vdd  sg13_lv_pmos w=10.5u l=0.13u ng=3
xlbsn_r vss    clkb_r vss    vss  sg13_lv_nmos w=37.6u l=0.13u ng=8
xlbsp_r vdd    clkb_r vdd    vdd  sg13_lv_pmos w=10.5u l=0.13u ng=3

* ----------------------------------------------------------------------------
* Charge pump and loop capacitor
* ----------------------------------------------------------------------------
* Up while the replica clk is high, so a long clk high time raises vctl and
* starves the clk rising edge. Both sources run all the time and are steered
* either to vctl or to vdump, which a follower holds at vctl, so no switched
* node shares its charge with vctl.

* down reference
xcnr    cr1    nbias  vss    vss  sg13_lv_nmos w=1u   l=1u   m=2    $ 10 uA, twice the first pump for a loop near 20 ns
xcpr    cr1    cr1    vdd    vdd  sg13_lv_pmos w=5u   l=5u   m=2
xcpm    cr2    cr1    vdd    vdd  sg13_lv_pmos w=5u   l=5u   m=2
xcnd    cr2    cr2    vss    vss  sg13_lv_nmos w=3u   l=6u   m=2    $ down reference diode, 36 um2 for matching
xccr2   cr2    vss    cap_cmim w=8u  l=8u                           $ 100 fF against switch kickback

* up and down sources
* They run all the time, because a source switched on at enable would kick vbp
* through its gate capacitance, and the slow balance amplifier would take tens of
* ns to restore it. While the loop is off, the output mux sends the current that
* would reach vctl to vdump, and the reset switch holds vctl.
xcpu2   cu     vbp    vdd    vdd  sg13_lv_pmos w=5u   l=5u   m=2    $ 10 uA, 50 um2 for matching against the replica
xcpd2   cd     cr2    vss    vss  sg13_lv_nmos w=3u   l=6u   m=2    $ 10 uA

* steering
* The up switches conduct in saturation, so each holds cu at its own Vsg. A Vt
* difference between the two steps cu at every change, and that charge reaches
* vctl once a cycle where the static replica cannot see it.
xcsu1   vpump  clkb_r cu     vdd  sg13_lv_pmos w=2u   l=0.26u         $ 0.52 um2, cu steps little between the two
xcsu2   vdump  clk_r  cu     vdd  sg13_lv_pmos w=2u   l=0.26u
* The down switches hand the current over where clk_r or clkb_r rises through
* cd plus their threshold, so their threshold spread moves the down duty. They
* are 0.26 um long, because at 0.13 um the spread of length alone gave about
* 4 ps (1 sigma) of settled skew.
xcsd1   vpump  clkb_r cd     vss  sg13_lv_nmos w=0.7u l=0.26u         $ 0.18 um2, a wider switch moves the settled skew up
xcsd2   vdump  clk_r  cd     vss  sg13_lv_nmos w=0.7u l=0.26u

* output mux
xmon    vctl   en     vpump  vss  sg13_lv_nmos w=8u   l=0.13u         $ wide, its drop at the pump current shifts the skew
+ ng=4                                                              $ folded to fit the pump's rows
xmop    vctl   enb    vpump  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4    $ folded like xmon
xmfn    vdump  enb    vpump  vss  sg13_lv_nmos w=2u   l=0.13u         $ carries the pump only while the loop is off
xmfp    vdump  en     vpump  vdd  sg13_lv_pmos w=2u   l=0.13u

* replica pump, both sources on into vrep
* A copy of one up and one down path with every switch closed. The amplifier
* sets vbp so that vrep sits at vctl, where up then equals down.
xrpu2   ru     vbp    vdd    vdd  sg13_lv_pmos w=5u   l=5u   m=2    $ copy of xcpu2, one to one so no ratio error
xrsu    vrep   vss    ru     vdd  sg13_lv_pmos w=2u   l=0.26u ng=2    $ copy of the closed xcsu1, folded beside the ru column
xrsd    vrep   vdd    rd     vss  sg13_lv_nmos w=0.7u l=0.26u         $ copy of the closed xcsd1
xrpd2   rd     cr2    vss    vss  sg13_lv_nmos w=3u   l=6u   m=2

* balance amplifier
* PMOS pair with its body at the tail, so it still conducts with vctl at 0.75 V
* and vdd at 1.14 V. The source gates make vbp the dominant pole, and rz with cz
* puts a zero below the crossover. Any current that moves vrep also reaches vctl
* through the main up source, so cz returns to vctl: vrep then follows vctl
* through cz, and the up source carries no such current.
xbt     bt     vrst   vdd    vdd  sg13_lv_pmos w=2u   l=2u          $ about 4 uA
xbp     ba     vrep   bt     bt   sg13_lv_pmos w=4u   l=1u            $ weak inversion, offset 2 to 6 mV costs under 0.1 %
xbm     vbp    vctl   bt     bt   sg13_lv_pmos w=4u   l=1u
xbna    ba     ba     vss    vss  sg13_lv_nmos w=1u   l=2u            $ small, its pole far above the crossover
xbnb    vbp    ba     vss    vss  sg13_lv_nmos w=1u   l=2u
xcvbp   vbp    vdd    cap_cmim w=12u l=12u                          $ 210 fF against kickback from the up source
xrza    vrep   rzm    vss    rppd w=0.5u  l=60u   b=0               $ 62 kohm in two 60 um segments, as drawn
xrzb    rzm    rz     vss    rppd w=0.5u  l=60u   b=0
xcz     rz     vctl   cap_cmim w=20u l=20u                          $ 600 fF, zero near 4 MHz

* vdump follower
xfbt    ft     vrst   vdd    vdd  sg13_lv_pmos w=4u   l=0.5u        $ about 40 uA, twice the steered current
xfbp    fa     vctl   ft     vdd  sg13_lv_pmos w=8u   l=1u   ng=2     $ PMOS input for vctl near 0.5 V, folded to fit the pump's rows
xfbm    vdump  vdump  ft     vdd  sg13_lv_pmos w=8u   l=1u   ng=2     $ folded like xfbp
xfna    fa     fa     vss    vss  sg13_lv_nmos w=8u   l=2u   ng=2     $ mirror load, 16 um2 because its offset steps cd at every steering change
xfnb    vdump  fa     vss    vss  sg13_lv_nmos w=8u   l=2u   ng=2     $ copy of xfna
xcdump  vdump  vss    cap_cmim w=6u  l=6u                           $ 55 fF, keeps the follower stable
xcloop  vctl   vdd    cap_cmim w=15u l=15u                          $ 340 fF to vdd, less ripple at ss

.ends clkrx
