* ----------------------------------------------------------------------------
* lane.sp : INDAR receiver slice, leaves and wire estimates
* ----------------------------------------------------------------------------
.subckt lane pad_p pad_n ckpad_p ckpad_n iref en short boost0 boost1 boost2
+ phase0 phase1 phase2 phase3 phase4 phase5
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7
+ c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 c3_7
+ c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 c4_7
+ c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 c5_7
+ qe0_0 qe0_1 qe1_0 qe1_1 qe2_0 qe2_1 qo0_0 qo0_1 qo1_0 qo1_1 qo2_0 qo2_1
+ clk320 vctl vdd vss

* ----------------------------------------------------------------------------
* Supply taps
* ----------------------------------------------------------------------------
* 0 V sources through which the lane bench reads each block group's supply current
vtap_ctle    vdd vdd_ctle    0
vtap_slicer  vdd vdd_slicer  0
vtap_sdac    vdd vdd_sdac    0
vtap_demux   vdd vdd_demux   0
vtap_clkpi   vdd vdd_clkpi   0
vtap_clkrx   vdd vdd_clkrx   0
vtap_bias    vdd vdd_bias    0

* ----------------------------------------------------------------------------
* Termination, bias and CTLE
* ----------------------------------------------------------------------------
xtermd  pad_p pad_n in_p in_n vdd_bias vss rxterm
xtermc  ckpad_p ckpad_n ckt_p ckt_n vdd_bias vss rxterm
xbias   iref vdd_bias vss nb_ctle nb_clk nb_dac0 nb_dac1 nb_dac2 nb_dac3 nb_dac4 nb_dac5 nb_pi bias
xctle   in_p in_n ctle_p ctle_n vcm boost0 boost1 boost2 short vdd_ctle vss nb_ctle ctle

* CTLE output to six slicers, 150 um of M3 each side
rwdp    ctle_p slc_p 20
rwdn    ctle_n slc_n 20
cwdp1   ctle_p vss   15f
cwdn1   ctle_n vss   15f
cwdp2   slc_p  vss   15f
cwdn2   slc_n  vss   15f

* ----------------------------------------------------------------------------
* Phase interpolator, clock receiver and divider
* ----------------------------------------------------------------------------
* termination to interpolator, 50 um each side, and interpolator to receiver, 20 um
* Capacitance only: a few ohms of M3 are nothing against the termination's 50 ohm.
cwtp    ckt_p  vss  10f
cwtn    ckt_n  vss  10f
xclkpi  ckt_p ckt_n ck_p ck_n phase0 phase1 phase2 phase3 phase4 phase5 vdd_clkpi vss nb_pi clkpi
cwip    ck_p   vss  4f
cwin    ck_n   vss  4f
xclkrx  ck_p ck_n clk clkb en vctl vdd_clkrx vss nb_clk clkrx

* clock spines to three slicers and the divider, 100 um each
* Capacitance only, like the replica's extracted spine.
vwc     clk  clk_s  0
vwcb    clkb clkb_s 0
cwc1    clk    vss  8f
cwcb1   clkb   vss  8f
cwc2    clk_s  vss  8f
cwcb2   clkb_s vss  8f
xdiv    clk_s clkb_s div_e div_o clk320 vdd_demux vss clkdiv

* divider outputs to the demultiplexers
cwde    div_e  vss  10f
cwdo    div_o  vss  10f
cw320   clk320 vss  20f

* ----------------------------------------------------------------------------
* Threshold DACs and slicers (0 low, 1 middle, 2 high; e even, o odd)
* ----------------------------------------------------------------------------
xdace0  c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 vcm refe0_p refe0_n vdd_sdac vss nb_dac0 sdac
xdace1  c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 vcm refe1_p refe1_n vdd_sdac vss nb_dac1 sdac
xdace2  c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 vcm refe2_p refe2_n vdd_sdac vss nb_dac2 sdac
xdaco0  c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 c3_7 vcm refo0_p refo0_n vdd_sdac vss nb_dac3 sdac
xdaco1  c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 c4_7 vcm refo1_p refo1_n vdd_sdac vss nb_dac4 sdac
xdaco2  c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 c5_7 vcm refo2_p refo2_n vdd_sdac vss nb_dac5 sdac
xse0    slc_p slc_n refe0_p refe0_n clk_s de0 de0b vdd_slicer vss slicer
xse1    slc_p slc_n refe1_p refe1_n clk_s de1 de1b vdd_slicer vss slicer
xse2    slc_p slc_n refe2_p refe2_n clk_s de2 de2b vdd_slicer vss slicer
xso0    slc_p slc_n refo0_p refo0_n clkb_s do0 do0b vdd_slicer vss slicer
xso1    slc_p slc_n refo1_p refo1_n clkb_s do1 do1b vdd_slicer vss slicer
xso2    slc_p slc_n refo2_p refo2_n clkb_s do2 do2b vdd_slicer vss slicer

* slicer to demultiplexer, 30 um
cwde0   de0 vss 3f
cwde1   de1 vss 3f
cwde2   de2 vss 3f
cwdo0   do0 vss 3f
cwdo1   do1 vss 3f
cwdo2   do2 vss 3f

* ----------------------------------------------------------------------------
* Demultiplexers
* ----------------------------------------------------------------------------
xdme0   de0 div_e clk320 qe0_0 qe0_1 vdd_demux vss demux
xdme1   de1 div_e clk320 qe1_0 qe1_1 vdd_demux vss demux
xdme2   de2 div_e clk320 qe2_0 qe2_1 vdd_demux vss demux
xdmo0   do0 div_o clk320 qo0_0 qo0_1 vdd_demux vss demux
xdmo1   do1 div_o clk320 qo1_0 qo1_1 vdd_demux vss demux
xdmo2   do2 div_o clk320 qo2_0 qo2_1 vdd_demux vss demux

* demultiplexer outputs to the logic, 200 um each
cwqe00  qe0_0 vss 20f
cwqe01  qe0_1 vss 20f
cwqe10  qe1_0 vss 20f
cwqe11  qe1_1 vss 20f
cwqe20  qe2_0 vss 20f
cwqe21  qe2_1 vss 20f
cwqo00  qo0_0 vss 20f
cwqo01  qo0_1 vss 20f
cwqo10  qo1_0 vss 20f
cwqo11  qo1_1 vss 20f
cwqo20  qo2_0 vss 20f
cwqo21  qo2_1 vss 20f
.ends lane
