* ----------------------------------------------------------------------------
* clkdiv.sp : TSPC divide-by-two, capture phases and clk320
* ----------------------------------------------------------------------------
.subckt clkdiv clk clkb div_e div_o clk320 vdd vss

* ----------------------------------------------------------------------------
* Toggle flop on clkb
* ----------------------------------------------------------------------------
* There is no reset. A testbench picks the start state with an .ic on ze.
xe1  e1     ze     vdd  vdd  sg13_lv_pmos w=0.6u   l=0.13u  $ series pair, about twice the n pull-down
xe2  xe     clkb   e1   vdd  sg13_lv_pmos w=0.6u   l=0.13u  $ clkb sees 2.5 um of gate in all, about 4 fF
xe3  xe     ze     vss  vss  sg13_lv_nmos w=0.3u   l=0.13u  $ has a whole phase to settle
xe4  ye     clkb   vdd  vdd  sg13_lv_pmos w=0.3u   l=0.13u  $ precharge, a whole phase to do it
xe5  ye     xe     e2   vss  sg13_lv_nmos w=1.0u   l=0.13u  $ fast evaluate, the rising ze waits for it
xe6  e2     clkb   vss  vss  sg13_lv_nmos w=1.0u   l=0.13u  $ same as xe5
xe7  ze     ye     vdd  vdd  sg13_lv_pmos w=1.2u   l=0.13u  $ feedback and buffer, 3.2 um of gate
xe8  ze     clkb   e3   vss  sg13_lv_nmos w=0.6u   l=0.13u  $ falling ze is one stage, so weaker than xe7
xe9  e3     ye     vss  vss  sg13_lv_nmos w=0.6u   l=0.13u  $ same as xe8

* div_e buffer
xe10 ae     ze     vss  vss  sg13_lv_nmos w=0.7u   l=0.13u  $ fanout of about 3 into xe12 and the retiming D
xe11 ae     ze     vdd  vdd  sg13_lv_pmos w=1.4u   l=0.13u  $ p twice n for equal edges
xe12 div_e  ae     vss  vss  sg13_lv_nmos w=2.0u   l=0.13u  $ three ck pins and wire, about 50 fF
xe13 div_e  ae     vdd  vdd  sg13_lv_pmos w=4.0u   l=0.13u

* ----------------------------------------------------------------------------
* Retiming flop on clk
* ----------------------------------------------------------------------------
* D is taken from ae, so div_o is div_e one half period later with the same
* polarity. Sizes repeat the toggle flop, so clk and clkb carry equal loads.
xo1  o1     ae     vdd  vdd  sg13_lv_pmos w=0.6u   l=0.13u
xo2  xo     clk    o1   vdd  sg13_lv_pmos w=0.6u   l=0.13u
xo3  xo     ae     vss  vss  sg13_lv_nmos w=0.3u   l=0.13u
xo4  yo     clk    vdd  vdd  sg13_lv_pmos w=0.3u   l=0.13u
xo5  yo     xo     o2   vss  sg13_lv_nmos w=1.0u   l=0.13u
xo6  o2     clk    vss  vss  sg13_lv_nmos w=1.0u   l=0.13u
xo7  zo     yo     vdd  vdd  sg13_lv_pmos w=1.2u   l=0.13u
xo8  zo     clk    o3   vss  sg13_lv_nmos w=0.6u   l=0.13u
xo9  o3     yo     vss  vss  sg13_lv_nmos w=0.6u   l=0.13u

* div_o buffer
xo10 ao     zo     vss  vss  sg13_lv_nmos w=0.7u   l=0.13u  $ same as the div_e buffer, so t_div matches
xo11 ao     zo     vdd  vdd  sg13_lv_pmos w=1.4u   l=0.13u
xo12 div_o  ao     vss  vss  sg13_lv_nmos w=2.0u   l=0.13u
xo13 div_o  ao     vdd  vdd  sg13_lv_pmos w=4.0u   l=0.13u

* ----------------------------------------------------------------------------
* clk320 delay line
* ----------------------------------------------------------------------------
* Five inverters from ao give clk320 the polarity of div_o. The falling edge
* is placed for equal launch margins at ss and ff, about 490 ps after div_o
* at tt, because the capture clock-to-q moves the window with the corner.
xk1  k1     ao     vss  vss  sg13_lv_nmos w=0.3u   l=0.13u  $ same gate load on ao as the retiming D on ae
xk2  k1     ao     vdd  vdd  sg13_lv_pmos w=0.6u   l=0.13u
xk3  k2     k1     vss  vss  sg13_lv_nmos w=0.3u   l=0.5u   $ long channel, about 150 ps a stage at tt
xk4  k2     k1     vdd  vdd  sg13_lv_pmos w=0.6u   l=0.5u
xk5  k3     k2     vss  vss  sg13_lv_nmos w=0.5u   l=0.5u   $ wider, to sharpen the edge into xk7
xk6  k3     k2     vdd  vdd  sg13_lv_pmos w=1.0u   l=0.5u
xk7  k4     k3     vss  vss  sg13_lv_nmos w=1.6u   l=0.13u  $ fanout of about 3
xk8  k4     k3     vdd  vdd  sg13_lv_pmos w=3.2u   l=0.13u
xk9  clk320 k4     vss  vss  sg13_lv_nmos w=5.6u   l=0.13u  $ six pins, logic clock and wire, about 80 fF
xk10 clk320 k4     vdd  vdd  sg13_lv_pmos w=11.2u  l=0.13u  $ 80 ps edges at ss

.ends clkdiv
