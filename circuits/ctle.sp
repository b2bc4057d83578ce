* ----------------------------------------------------------------------------
* ctle.sp : source-degenerated CTLE with 3-bit switched boost
* ----------------------------------------------------------------------------
.subckt ctle in_p in_n out_p out_n vcm boost0 boost1 boost2 short vdd vss nbias

* current reference, about 40 uA a tail unit at tt
* The rppd from vdd adds about 60 uA to the 20 uA from nbias, so the tails follow (vdd - Vgs)/R.
* A fixed tail current would move the output common mode by 0.2 V over the corners.
xmref   nbias  nbias  vss    vss  sg13_lv_nmos w=8u    l=0.3u  m=2
xrref   vdd    nbias  vss    rppd w=1u    l=46.3u  b=0                 $ 12 kohm

* input pair and tails
xmin_p  out_n  in_p   src_p  vss  sg13_lv_nmos w=120u  l=0.13u ng=40   $ low Vgs, so the tail keeps its Vds at ss
xmin_n  out_p  in_n   src_n  vss  sg13_lv_nmos w=120u  l=0.13u ng=40
xmt_p   src_p  nbias  vss    vss  sg13_lv_nmos w=8u    l=0.3u  m=23    $ 0.93 mA at tt, low Vdsat for ss cold
xmt_n   src_n  nbias  vss    vss  sg13_lv_nmos w=8u    l=0.3u  m=23

* loads and degeneration
* The low-frequency gain is 0.56 at tt, not the 0.41 of 367 ohm over 800 ohm plus 1/gm,
* because each tail's output resistance carries signal current beside the resistor.
xrl_p   vdd    out_p  vss    rppd w=4u    l=5.4u   b=0                 $ 367 ohm, 0.35 V drop
xrl_n   vdd    out_n  vss    rppd w=4u    l=5.4u   b=0
xrdeg   src_p  src_n  vss    rppd w=2u    l=12u    b=0                 $ 1.6 kohm, 800 ohm a side

* fixed boost
* Lifts code 0 just above flat, so its peaking stays between 0 and 1 dB at every corner.
xcfix_p src_p  vss    cap_cmim w=7.75u l=7.75u                         $ 90 fF
xcfix_n src_n  vss    cap_cmim w=7.75u l=7.75u

* boost bank
* Each side switches 2C to ground, which equals C across the sources for the differential
* signal and gives the switches their full gate drive.
xcb0_p  src_p  b0_p   cap_cmim w=11.55u l=11.55u                       $ 200 fF a unit
xcb0_n  src_n  b0_n   cap_cmim w=11.55u l=11.55u
xsb0_p  b0_p   boost0 vss    vss  sg13_lv_nmos w=5u    l=0.13u         $ about 60 ohm, pole near 13 GHz
xsb0_n  b0_n   boost0 vss    vss  sg13_lv_nmos w=5u    l=0.13u
xcb1_p  src_p  b1_p   cap_cmim w=11.55u l=11.55u m=2
xcb1_n  src_n  b1_n   cap_cmim w=11.55u l=11.55u m=2
xsb1_p  b1_p   boost1 vss    vss  sg13_lv_nmos w=5u    l=0.13u m=2
xsb1_n  b1_n   boost1 vss    vss  sg13_lv_nmos w=5u    l=0.13u m=2
xcb2_p  src_p  b2_p   cap_cmim w=11.55u l=11.55u m=4
xcb2_n  src_n  b2_n   cap_cmim w=11.55u l=11.55u m=4
xsb2_p  b2_p   boost2 vss    vss  sg13_lv_nmos w=5u    l=0.13u m=4
xsb2_n  b2_n   boost2 vss    vss  sg13_lv_nmos w=5u    l=0.13u m=4

* calibration short
* The outputs sit near 0.85 V, so the NMOS has little drive and the PMOS carries the short.
* Fingers of 5 um are needed, because one wide finger of the kit's PMOS has three times the
* on-resistance. About 6% of the open differential output remains.
xmsh_n  out_p  short  out_n  vss  sg13_lv_nmos w=8u    l=0.13u ng=2
xmsh_p  out_p  shortb out_n  vdd  sg13_lv_pmos w=80u   l=0.13u ng=16
xmiv_n  shortb short  vss    vss  sg13_lv_nmos w=1u    l=0.13u
xmiv_p  shortb short  vdd    vdd  sg13_lv_pmos w=2u    l=0.13u

* output common-mode replica, 1/20 scale
xrcm_p  in_p   icm    vss    rppd w=0.5u  l=38u    b=0                 $ 20 kohm each, input CM sense
xrcm_n  in_n   icm    vss    rppd w=0.5u  l=38u    b=0
xrrep   vdd    rep    vss    rppd w=4u    l=107.3u b=0                 $ 20 x load, trimmed for the tail Vds difference
xmrep   rep    icm    srep   vss  sg13_lv_nmos w=6u    l=0.13u ng=2    $ same 3 um fingers as the pair
xmtrep  srep   nbias  vss    vss  sg13_lv_nmos w=9.2u  l=0.3u

* vcm buffer
* An OTA drives a PMOS source into vcm against a fixed sink, which gives 80 to 330 ohm.
* The source is seven mirror devices and carries 8.6 times a branch current at tt, so vcm
* sits within 1 mV of the outputs' common mode. The Miller capacitance sets about 15 MHz
* of loop bandwidth.
xmota_t ota_t  nbias  vss    vss  sg13_lv_nmos w=3.2u  l=0.3u          $ 14 uA at tt
xmota_a ota_o  rep    ota_t  vss  sg13_lv_nmos w=2u    l=1u            $ high Vgs keeps the pair's Vds at ss
xmota_b ota_d  vcm    ota_t  vss  sg13_lv_nmos w=2u    l=1u
xmota_c ota_d  ota_d  vdd    vdd  sg13_lv_pmos w=8u    l=2u
xmota_e ota_o  ota_d  vdd    vdd  sg13_lv_pmos w=8u    l=2u
xmsrc   vcm    ota_o  vdd    vdd  sg13_lv_pmos w=8u    l=2u    m=7
xmsink  vcm    nbias  vss    vss  sg13_lv_nmos w=8u    l=0.3u          $ 59 uA at tt, one tail unit at a higher Vds
xcmil   vcm    ota_o  cap_cmim w=26u   l=26u                           $ 1 pF Miller
xcvcm   vcm    vss    cap_cmim w=30u   l=30u                           $ 1.35 pF decoupling

.ends ctle
