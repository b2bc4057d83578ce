# Design notes: demux and clkdiv

## t_div above 400 ps at ss

The first divider buffered each TSPC output through four inverters, which put t_div at 342 ps to 442 ps at ss. Every stage costs about 45 ps at tt and 60 ps at ss in this kit, so the buffer was cut to two inverters with a fanout of about 3 each. t_div then lies between 137 ps (ff) and 315 ps (ss).

## Slow rising edge of the TSPC output

The rising ze of the toggle flop took 108 ps at tt against 53 ps for the falling one, because y must discharge through two series devices before the output PMOS turns on. The evaluate pair was widened to 1.0 um and the output PMOS to 1.2 um. A difference of about 30 ps between the two edges remains, and it shows as the spread between the smallest and the largest t_div.

## clk320 edges slower than 80 ps

clk320 rose in 82 ps at tt with a 2.4/4.8 um last stage, and still in 112 ps at ss with a 3.2/6.4 um one. The rising edge was set by the weak pull-up of the last long-channel stage into the large gate behind it. That stage was widened to 0.5/1.0 um, the last two stages were upsized to 1.6/3.2 um and 5.6/11.2 um, and the channel length of the two delay stages was retuned to 0.5 um to keep the delay.
