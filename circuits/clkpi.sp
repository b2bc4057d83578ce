* ----------------------------------------------------------------------------
* clkpi.sp : clock phase interpolator, RC quadrature and Gray-coded units
* ----------------------------------------------------------------------------
.subckt clkpi in_p in_n out_p out_n phase0 phase1 phase2 phase3 phase4 phase5 vdd vss nbias

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* NMOS unit 4u/1u carries 3.3 uA, wide for a low Vdsat under the switch tree.
xmnb    nbias  nbias  vss    vss  sg13_lv_nmos w=4u   l=1u   m=6    $ 20 uA from bias

* The mirror gates sit behind an RC, so the charge that a code step couples
* into them reaches the bias cell's shared PMOS gate only after filtering.
xrnu    nbias  nu     vss    rppd w=0.5u  l=38u  b=0               $ 20 kohm
xcnu    nu     vss    cap_cmim w=36u l=36u                          $ 2 pF

* common mode of the pads, reference of the quadrature and output common mode
xrmp    in_p   cm     vss    rppd w=0.5u  l=30u  b=0               $ 15 kohm, the pads see 7.7 kohm
xrmn    in_n   cm     vss    rppd w=0.5u  l=30u  b=0

* ----------------------------------------------------------------------------
* Quadrature
* ----------------------------------------------------------------------------
* I is a low pass and Q a high pass of the same R and C, so the two are 90
* degrees apart at every corner and the RC spread moves only their amplitude
* ratio (wRC, 1 at tt). The I capacitor sits across at half the value, so
* each node of both paths sees the same C and the same gain-stage input.
xrip    in_p   fi_p   vss    rppd w=1u    l=9.5u b=0               $ 2.5 kohm
xrin    in_n   fi_n   vss    rppd w=1u    l=9.5u b=0
xci     fi_p   fi_n   cap_cmim w=5.77u l=5.77u                     $ 50 fF
* Q is taken from the opposite pad, so it lags I and the phase rises with the code.
xcqp    in_n   fq_p   cap_cmim w=8.16u l=8.16u                     $ 100 fF
xcqn    in_p   fq_n   cap_cmim w=8.16u l=8.16u
xrqp    fq_p   cm     vss    rppd w=1u    l=9.5u b=0
xrqn    fq_n   cm     vss    rppd w=1u    l=9.5u b=0

* ----------------------------------------------------------------------------
* Gain stages
* ----------------------------------------------------------------------------
* The 0.17 V input stays well inside the pair's range, so the summing node
* sees near-sinusoidal edges and nothing is limited ahead of it.
xgti    gti    nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=12   $ 40 uA
xgip    ai_n   fi_p   gti    vss  sg13_lv_nmos w=3u   l=0.3u
xgin    ai_p   fi_n   gti    vss  sg13_lv_nmos w=3u   l=0.3u
xrgip   vdd    ai_p   vss    rppd w=1u    l=38u  b=0               $ 10 kohm, common mode near 1.0 V, so the pairs below stay saturated at the output's low swing
xrgin   vdd    ai_n   vss    rppd w=1u    l=38u  b=0

xgtq    gtq    nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=12
xgqp    aq_n   fq_p   gtq    vss  sg13_lv_nmos w=3u   l=0.3u
xgqn    aq_p   fq_n   gtq    vss  sg13_lv_nmos w=3u   l=0.3u
xrgqp   vdd    aq_p   vss    rppd w=1u    l=38u  b=0
xrgqn   vdd    aq_n   vss    rppd w=1u    l=38u  b=0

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
xu0     u0     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10   $ 33 uA a unit
xu1     u1     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu2     u2     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu3     u3     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu4     u4     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu5     u5     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu6     u6     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu7     u7     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu8     u8     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu9     u9     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu10    u10    nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu11    u11    nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu12    u12    nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu13    u13    nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10
xu14    u14    nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=10

* phase0
xs0h    sq     phase0 u0     vss  sg13_lv_nmos w=4u   l=0.13u
xs0l    u1     pb0    u0     vss  sg13_lv_nmos w=4u   l=0.13u
xs2h    u3     phase0 u2     vss  sg13_lv_nmos w=4u   l=0.13u
xs2l    u1     pb0    u2     vss  sg13_lv_nmos w=4u   l=0.13u
xs4h    u3     phase0 u4     vss  sg13_lv_nmos w=4u   l=0.13u
xs4l    u5     pb0    u4     vss  sg13_lv_nmos w=4u   l=0.13u
xs6h    u7     phase0 u6     vss  sg13_lv_nmos w=4u   l=0.13u
xs6l    u5     pb0    u6     vss  sg13_lv_nmos w=4u   l=0.13u
xs8h    u7     phase0 u8     vss  sg13_lv_nmos w=4u   l=0.13u
xs8l    u9     pb0    u8     vss  sg13_lv_nmos w=4u   l=0.13u
xs10h   u11    phase0 u10    vss  sg13_lv_nmos w=4u   l=0.13u
xs10l   u9     pb0    u10    vss  sg13_lv_nmos w=4u   l=0.13u
xs12h   u11    phase0 u12    vss  sg13_lv_nmos w=4u   l=0.13u
xs12l   u13    pb0    u12    vss  sg13_lv_nmos w=4u   l=0.13u
xs14h   si     phase0 u14    vss  sg13_lv_nmos w=4u   l=0.13u
xs14l   u13    pb0    u14    vss  sg13_lv_nmos w=4u   l=0.13u

* phase1
xs1h    sq     phase1 u1     vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xs1l    u3     pb1    u1     vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xs5h    u7     phase1 u5     vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xs5l    u3     pb1    u5     vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xs9h    u7     phase1 u9     vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xs9l    u11    pb1    u9     vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xs13h   si     phase1 u13    vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xs13l   u11    pb1    u13    vss  sg13_lv_nmos w=8u   l=0.13u ng=2

* phase2
xs3h    sq     phase2 u3     vss  sg13_lv_nmos w=16u  l=0.13u ng=4
xs3l    u7     pb2    u3     vss  sg13_lv_nmos w=16u  l=0.13u ng=4
xs11h   si     phase2 u11    vss  sg13_lv_nmos w=16u  l=0.13u ng=4
xs11l   u7     pb2    u11    vss  sg13_lv_nmos w=16u  l=0.13u ng=4

* phase3
xs7h    sq     phase3 u7     vss  sg13_lv_nmos w=32u  l=0.13u ng=8
xs7l    si     pb3    u7     vss  sg13_lv_nmos w=32u  l=0.13u ng=8

* half units
* Half a unit always sits on each side, so the codes lie half a step off the
* axes and a change of quadrant is the sign change of a half unit.
xhi     si     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=5    $ 17 uA
xhq     sq     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=5

* signs, phase4 inverts I and phase5 inverts Q
xsip    tip    pb4    si     vss  sg13_lv_nmos w=32u  l=0.13u ng=8
xsin    tin    phase4 si     vss  sg13_lv_nmos w=32u  l=0.13u ng=8
xsqp    tqp    pb5    sq     vss  sg13_lv_nmos w=32u  l=0.13u ng=8
xsqn    tqn    phase5 sq     vss  sg13_lv_nmos w=32u  l=0.13u ng=8
* The sign switches dump their channel charge into si and sq at a change of
* quadrant, and these hold the unit drains still.
xcsi    si     vss    cap_cmim w=26u l=26u                          $ 1 pF
xcsq    sq     vss    cap_cmim w=26u l=26u

* ----------------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------------
* Short channels keep the tails high enough for the tree and the units at
* ss with little drain capacitance on the outputs, whose slope sets how far
* the input offset of clkrx moves the duty with the supply.
xpip    out_n  ai_p   tip    vss  sg13_lv_nmos w=12u  l=0.13u ng=3
xpin    out_p  ai_n   tip    vss  sg13_lv_nmos w=12u  l=0.13u ng=3
xnip    out_p  ai_p   tin    vss  sg13_lv_nmos w=12u  l=0.13u ng=3
xnin    out_n  ai_n   tin    vss  sg13_lv_nmos w=12u  l=0.13u ng=3
xpqp    out_n  aq_p   tqp    vss  sg13_lv_nmos w=12u  l=0.13u ng=3
xpqn    out_p  aq_n   tqp    vss  sg13_lv_nmos w=12u  l=0.13u ng=3
xnqp    out_p  aq_p   tqn    vss  sg13_lv_nmos w=12u  l=0.13u ng=3
xnqn    out_n  aq_n   tqn    vss  sg13_lv_nmos w=12u  l=0.13u ng=3
xrop    vdd    out_p  vss    rppd w=1u    l=6u   b=0               $ 1.6 kohm, common mode below target at every corner
xron    vdd    out_n  vss    rppd w=1u    l=6u   b=0

* ----------------------------------------------------------------------------
* Output common mode
* ----------------------------------------------------------------------------
* clkrx moves its edges by about 1 ps for each mV of input common mode, so a
* loop holds the output at the pads' common mode while the code changes the
* units' drain voltages and with them their current. It adds current to the
* loads, so it costs no supply current beyond its amplifier.
xrcp    out_p  sc     vss    rppd w=0.5u  l=38u  b=0               $ 20 kohm sense
xrcn    out_n  sc     vss    rppd w=0.5u  l=38u  b=0
xct     ct     nu     vss    vss  sg13_lv_nmos w=4u   l=1u   m=4    $ 13 uA
xca     da     sc     ct     vss  sg13_lv_nmos w=2u   l=0.5u
xcb     vg     cm     ct     vss  sg13_lv_nmos w=2u   l=0.5u
xcpa    da     da     vdd    vdd  sg13_lv_pmos w=2u   l=0.5u
xcpb    vg     da     vdd    vdd  sg13_lv_pmos w=2u   l=0.5u
xcip    out_p  vg     vdd    vdd  sg13_lv_pmos w=16u  l=0.2u ng=4   $ up to about 80 uA a side at ss, wide so vg stays high
xcin    out_n  vg     vdd    vdd  sg13_lv_pmos w=16u  l=0.2u ng=4

* The clkrx input on out_n has its drain on the node that swings rail to
* rail, so its Miller kick lands on this side alone and pulls the duty low.
xcsn    out_n  vss    cap_cmim w=5.16u l=5.16u                     $ 40 fF

.ends clkpi
