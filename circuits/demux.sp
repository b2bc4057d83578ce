* ----------------------------------------------------------------------------
* demux.sp : TSPC 1:2 demultiplexer launched on clk320
* ----------------------------------------------------------------------------
.subckt demux d ck clk320 q0 q1 vdd vss

* ----------------------------------------------------------------------------
* Local clocks
* ----------------------------------------------------------------------------
xc1  ckn    ck     vss  vss  sg13_lv_nmos w=0.4u  l=0.13u  $ stage B clock gates, 1.7 um
xc2  ckn    ck     vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u
xc3  lck    clk320 vss  vss  sg13_lv_nmos w=0.6u  l=0.13u  $ both launch flops, 3.4 um
xc4  lck    clk320 vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u

* ----------------------------------------------------------------------------
* Stage A, rising edge of ck
* ----------------------------------------------------------------------------
xa1  a1     d      vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ series pair, has a whole phase to settle
xa2  xa     ck     a1   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xa3  xa     d      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xa4  ya     ck     vdd  vdd  sg13_lv_pmos w=0.4u  l=0.13u  $ precharge
xa5  ya     xa     a2   vss  sg13_lv_nmos w=0.5u  l=0.13u  $ evaluate outruns the output stage
xa6  a2     ck     vss  vss  sg13_lv_nmos w=0.5u  l=0.13u  $ so the za dip on a held 1 stays shallow
xa7  za     ya     vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xa8  za     ck     a3   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ weak on purpose, see xa5
xa9  a3     ya     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xa10 a      za     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ restores polarity, drives one flop
xa11 a      za     vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ----------------------------------------------------------------------------
* Stage B, falling edge of ck
* ----------------------------------------------------------------------------
xb1  b1     d      vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ same sizes as stage A
xb2  xb     ckn    b1   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xb3  xb     d      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xb4  yb     ckn    vdd  vdd  sg13_lv_pmos w=0.4u  l=0.13u
xb5  yb     xb     b2   vss  sg13_lv_nmos w=0.5u  l=0.13u
xb6  b2     ckn    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
xb7  zb     yb     vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xb8  zb     ckn    b3   vss  sg13_lv_nmos w=0.3u  l=0.13u
xb9  b3     yb     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xb10 b      zb     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xb11 b      zb     vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ----------------------------------------------------------------------------
* Launch flops, falling edge of clk320
* ----------------------------------------------------------------------------
xl1  l1     a      vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ same flop as stage A
xl2  xl     lck    l1   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xl3  xl     a      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xl4  yl     lck    vdd  vdd  sg13_lv_pmos w=0.4u  l=0.13u
xl5  yl     xl     l2   vss  sg13_lv_nmos w=0.5u  l=0.13u
xl6  l2     lck    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
xl7  zl     yl     vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xl8  zl     lck    l3   vss  sg13_lv_nmos w=0.3u  l=0.13u
xl9  l3     yl     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xl10 q0     zl     vss  vss  sg13_lv_nmos w=0.6u  l=0.13u  $ logic pin and wire, about 25 fF
xl11 q0     zl     vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u

xm1  m1     b      vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xm2  xm     lck    m1   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xm3  xm     b      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xm4  ym     lck    vdd  vdd  sg13_lv_pmos w=0.4u  l=0.13u
xm5  ym     xm     m2   vss  sg13_lv_nmos w=0.5u  l=0.13u
xm6  m2     lck    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
xm7  zm     ym     vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xm8  zm     lck    m3   vss  sg13_lv_nmos w=0.3u  l=0.13u
xm9  m3     ym     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xm10 q1     zm     vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
xm11 q1     zm     vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u

.ends demux
