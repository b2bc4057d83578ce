* ----------------------------------------------------------------------------
* clkpi.sp : clock phase interpolator, RC quadrature and Gray-coded units
* ----------------------------------------------------------------------------
.subckt clkpi in_p in_n out_p out_n phase0 phase1 phase2 phase3 phase4 phase5 vdd vss nbias

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* NMOS unit 2u/1u carries 5 uA, wide for a low Vdsat under the switch tree.
xmnb    nbias  nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=4    $ 20 uA from bias

* common mode of the pads for the quadrature and output bias
xrmp    in_p   cm     vss    rppd w=0.5u  l=30u  b=0               $ 15 kohm, the pads see 7.7 kohm
xrmn    in_n   cm     vss    rppd w=0.5u  l=30u  b=0

* ----------------------------------------------------------------------------
* Quadrature
* ----------------------------------------------------------------------------
* I is a low pass and Q a high pass of the same R and C, so their difference
* is 90 degrees at every corner and the RC spread moves only their amplitude
* ratio (wRC, 1 at tt). The I capacitor is differential at half the value,
* so both nodes see the same C and the same gain-stage input.
xrip    in_p   fi_p   vss    rppd w=1u    l=9.5u b=0               $ 2.5 kohm
xrin    in_n   fi_n   vss    rppd w=1u    l=9.5u b=0
xci     fi_p   fi_n   cap_cmim w=5.77u l=5.77u                     $ 50 fF across, 100 fF a side
* Q taken from the opposite pad, so that it lags I and the phase rises with the code.
xcqp    in_n   fq_p   cap_cmim w=8.16u l=8.16u                     $ 100 fF
xcqn    in_p   fq_n   cap_cmim w=8.16u l=8.16u
xrqp    fq_p   cm     vss    rppd w=1u    l=9.5u b=0
xrqn    fq_n   cm     vss    rppd w=1u    l=9.5u b=0

* ----------------------------------------------------------------------------
* Gain stages
* ----------------------------------------------------------------------------
* Linear: the input stays well inside the pair's range, so the summing node
* sees near-sinusoidal edges and nothing is limited ahead of it.
xgti    gti    nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=12   $ 60 uA
xgip    ai_n   fi_p   gti    vss  sg13_lv_nmos w=1.5u l=0.3u
xgin    ai_p   fi_n   gti    vss  sg13_lv_nmos w=1.5u l=0.3u
xrgip   vdd    ai_p   vss    rppd w=1u    l=25u  b=0               $ 6.6 kohm, output common mode near 1.0 V
xrgin   vdd    ai_n   vss    rppd w=1u    l=25u  b=0

xgtq    gtq    nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=12
xgqp    aq_n   fq_p   gtq    vss  sg13_lv_nmos w=1.5u l=0.3u
xgqn    aq_p   fq_n   gtq    vss  sg13_lv_nmos w=1.5u l=0.3u
xrgqp   vdd    aq_p   vss    rppd w=1u    l=25u  b=0
xrgqn   vdd    aq_n   vss    rppd w=1u    l=25u  b=0

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
xn0     pb0    phase0 vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xp0     pb0    phase0 vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xn1     pb1    phase1 vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xp1     pb1    phase1 vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xn2     pb2    phase2 vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xp2     pb2    phase2 vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xn3     pb3    phase3 vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xp3     pb3    phase3 vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xn4     pb4    phase4 vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xp4     pb4    phase4 vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xn5     pb5    phase5 vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xp5     pb5    phase5 vdd    vdd  sg13_lv_pmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Units and their switch tree
* ----------------------------------------------------------------------------
* Unit k enters at node uk and reaches sq when the code k' of phase3..phase0
* exceeds k, else si. Each node is switched by one Gray bit, and a bit that
* toggles carries only the unit that moves, so one step moves one unit.
* Switch width follows the most units that a switch carries (1, 3, 7, 15).
xu0     u0     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8    $ 40 uA a unit
xu1     u1     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu2     u2     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu3     u3     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu4     u4     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu5     u5     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu6     u6     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu7     u7     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu8     u8     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu9     u9     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu10    u10    nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu11    u11    nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu12    u12    nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu13    u13    nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8
xu14    u14    nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=8

* phase0
xs0h    sq     phase0 u0     vss  sg13_lv_nmos w=2u   l=0.13u
xs0l    u1     pb0    u0     vss  sg13_lv_nmos w=2u   l=0.13u
xs2h    u3     phase0 u2     vss  sg13_lv_nmos w=2u   l=0.13u
xs2l    u1     pb0    u2     vss  sg13_lv_nmos w=2u   l=0.13u
xs4h    u3     phase0 u4     vss  sg13_lv_nmos w=2u   l=0.13u
xs4l    u5     pb0    u4     vss  sg13_lv_nmos w=2u   l=0.13u
xs6h    u7     phase0 u6     vss  sg13_lv_nmos w=2u   l=0.13u
xs6l    u5     pb0    u6     vss  sg13_lv_nmos w=2u   l=0.13u
xs8h    u7     phase0 u8     vss  sg13_lv_nmos w=2u   l=0.13u
xs8l    u9     pb0    u8     vss  sg13_lv_nmos w=2u   l=0.13u
xs10h   u11    phase0 u10    vss  sg13_lv_nmos w=2u   l=0.13u
xs10l   u9     pb0    u10    vss  sg13_lv_nmos w=2u   l=0.13u
xs12h   u11    phase0 u12    vss  sg13_lv_nmos w=2u   l=0.13u
xs12l   u13    pb0    u12    vss  sg13_lv_nmos w=2u   l=0.13u
xs14h   si     phase0 u14    vss  sg13_lv_nmos w=2u   l=0.13u
xs14l   u13    pb0    u14    vss  sg13_lv_nmos w=2u   l=0.13u

* phase1
xs1h    sq     phase1 u1     vss  sg13_lv_nmos w=4u   l=0.13u
xs1l    u3     pb1    u1     vss  sg13_lv_nmos w=4u   l=0.13u
xs5h    u7     phase1 u5     vss  sg13_lv_nmos w=4u   l=0.13u
xs5l    u3     pb1    u5     vss  sg13_lv_nmos w=4u   l=0.13u
xs9h    u7     phase1 u9     vss  sg13_lv_nmos w=4u   l=0.13u
xs9l    u11    pb1    u9     vss  sg13_lv_nmos w=4u   l=0.13u
xs13h   si     phase1 u13    vss  sg13_lv_nmos w=4u   l=0.13u
xs13l   u11    pb1    u13    vss  sg13_lv_nmos w=4u   l=0.13u

* phase2
xs3h    sq     phase2 u3     vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xs3l    u7     pb2    u3     vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xs11h   si     phase2 u11    vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xs11l   u7     pb2    u11    vss  sg13_lv_nmos w=8u   l=0.13u ng=2

* phase3
xs7h    sq     phase3 u7     vss  sg13_lv_nmos w=16u  l=0.13u ng=4
xs7l    si     pb3    u7     vss  sg13_lv_nmos w=16u  l=0.13u ng=4

* half units
* Half a unit always sits on each side, so codes lie half a step off the
* axes and a change of quadrant is the sign change of a half unit.
xhi     si     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=4    $ 20 uA
xhq     sq     nbias  vss    vss  sg13_lv_nmos w=2u   l=1u   m=4

* signs, phase4 inverts I and phase5 inverts Q
xsip    tip    pb4    si     vss  sg13_lv_nmos w=16u  l=0.13u ng=4
xsin    tin    phase4 si     vss  sg13_lv_nmos w=16u  l=0.13u ng=4
xsqp    tqp    pb5    sq     vss  sg13_lv_nmos w=16u  l=0.13u ng=4
xsqn    tqn    phase5 sq     vss  sg13_lv_nmos w=16u  l=0.13u ng=4

* ----------------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------------
xpip    sum_n  ai_p   tip    vss  sg13_lv_nmos w=12u  l=0.2u ng=3
xpin    sum_p  ai_n   tip    vss  sg13_lv_nmos w=12u  l=0.2u ng=3
xnip    sum_p  ai_p   tin    vss  sg13_lv_nmos w=12u  l=0.2u ng=3
xnin    sum_n  ai_n   tin    vss  sg13_lv_nmos w=12u  l=0.2u ng=3
xpqp    sum_n  aq_p   tqp    vss  sg13_lv_nmos w=12u  l=0.2u ng=3
xpqn    sum_p  aq_n   tqp    vss  sg13_lv_nmos w=12u  l=0.2u ng=3
xnqp    sum_p  aq_p   tqn    vss  sg13_lv_nmos w=12u  l=0.2u ng=3
xnqn    sum_n  aq_n   tqn    vss  sg13_lv_nmos w=12u  l=0.2u ng=3
xrsp    vdd    sum_p  vss    rppd w=2u    l=7.5u b=0               $ 1 kohm, stiff against the kick of the clkrx input pair
xrsn    vdd    sum_n  vss    rppd w=2u    l=7.5u b=0

* ----------------------------------------------------------------------------
* Output to clkrx
* ----------------------------------------------------------------------------
* AC coupled and biased at the pads' common mode, the level clkrx was sized for.
xcop    sum_p  out_p  cap_cmim w=32u l=32u                          $ 1.5 pF against about 80 fF of clkrx input
xcon    sum_n  out_n  cap_cmim w=32u l=32u
xrbp    out_p  cm     vss    rppd w=0.5u  l=15u  b=0               $ 8 kohm, 12 ns
xrbn    out_n  cm     vss    rppd w=0.5u  l=15u  b=0
* The clkrx input on out_n has its drain on the node that swings rail to rail,
* so its Miller kick lands on this side alone and moved the duty by 20 ps.
xcsn    out_n  vss    cap_cmim w=10u l=10u                          $ 150 fF, takes the kick

.ends clkpi
