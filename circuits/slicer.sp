* ----------------------------------------------------------------------------
* slicer.sp : StrongARM slicer with threshold pair and SR latch
* ----------------------------------------------------------------------------
.subckt slicer in_p in_n ref_p ref_n clk q qb vdd vss

* tail
xtail     tail    clk     vss     vss  sg13_lv_nmos w=12u  l=0.13u ng=4  $ fast integration, 355 ps decision at ss

* data and threshold pairs
* The threshold pair is wired crosswise and sized exactly like the data pair. The trip point
* is (in_p - in_n) = (ref_p - ref_n) by symmetry only where both pairs see the same source
* impedance and kickback, which the DAC's gate resistors give the threshold gates. The other
* slicers on the same clock edge still pull the data inputs towards zero, so the threshold
* step at the slicer input is measured in situ.
xdata_p   stack_n in_p    tail    vss  sg13_lv_nmos w=4u   l=0.25u  $ 1 um2, 3.9 mV sigma each
xdata_n   stack_p in_n    tail    vss  sg13_lv_nmos w=4u   l=0.25u
xref_p    stack_p ref_p   tail    vss  sg13_lv_nmos w=4u   l=0.25u  $ equal to the data pair
xref_n    stack_n ref_n   tail    vss  sg13_lv_nmos w=4u   l=0.25u

* regeneration
xcross_n  latch_n latch_p stack_n vss  sg13_lv_nmos w=3u   l=0.13u
xcross_p  latch_p latch_n stack_p vss  sg13_lv_nmos w=3u   l=0.13u
xpull_n   latch_n latch_p vdd     vdd  sg13_lv_pmos w=1u   l=0.13u  $ small, the latch nodes set the delay
xpull_p   latch_p latch_n vdd     vdd  sg13_lv_pmos w=1u   l=0.13u

* precharge
* The stacks are reset too, because a stack left low carries the last decision into the
* next one. Width is set for a full reset in 400 ps at ss.
xreset_ln latch_n clk     vdd     vdd  sg13_lv_pmos w=0.8u l=0.13u
xreset_lp latch_p clk     vdd     vdd  sg13_lv_pmos w=0.8u l=0.13u
xreset_sn stack_n clk     vdd     vdd  sg13_lv_pmos w=0.8u l=0.13u
xreset_sp stack_p clk     vdd     vdd  sg13_lv_pmos w=0.8u l=0.13u

* latch buffers
* The latch nodes see only these inverters. A driver gate tied straight to a latch node
* loads it by an amount that depends on the stored q, which gave 5 mV of hysteresis.
xbuf_np   set     latch_n vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u  $ strong rise, the decision edge
xbuf_nn   set     latch_n vss     vss  sg13_lv_nmos w=0.5u l=0.13u
xbuf_pp   clear   latch_p vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u
xbuf_pn   clear   latch_p vss     vss  sg13_lv_nmos w=0.5u l=0.13u

* second buffers, for the pull-ups
xbuf2_np  set_b   set     vdd     vdd  sg13_lv_pmos w=0.4u l=0.13u
xbuf2_nn  set_b   set     vss     vss  sg13_lv_nmos w=1u   l=0.13u  $ strong fall turns the pull-up on
xbuf2_pp  clear_b clear   vdd     vdd  sg13_lv_pmos w=0.4u l=0.13u
xbuf2_pn  clear_b clear   vss     vss  sg13_lv_nmos w=1u   l=0.13u

* output drivers
xq_up     q       set_b   vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u
xq_down   q       clear   vss     vss  sg13_lv_nmos w=1u   l=0.13u
xqb_up    qb      clear_b vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u
xqb_down  qb      set     vss     vss  sg13_lv_nmos w=1u   l=0.13u

* keeper, holds q through precharge
xkeep_qp  q       qb      vdd     vdd  sg13_lv_pmos w=0.3u l=0.3u  $ weak, the drivers overpower it
xkeep_qn  q       qb      vss     vss  sg13_lv_nmos w=0.2u l=0.3u
xkeep_bp  qb      q       vdd     vdd  sg13_lv_pmos w=0.3u l=0.3u
xkeep_bn  qb      q       vss     vss  sg13_lv_nmos w=0.2u l=0.3u

* wire estimates
cwire_ln  latch_n vss     2f
cwire_lp  latch_p vss     2f
.ends slicer
