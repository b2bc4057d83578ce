# Slicer and threshold DAC: design notes

## SR latch on the latch nodes gave hysteresis

A NAND SR latch driven straight from the StrongARM latch nodes loaded them unequally, because the series NMOS of the NAND that holds the stored state has its channel formed and the other has not. The slicer then kept its last decision for inputs of 5 mV and more. Inverters now sit between the latch nodes and everything else, so the load on each latch node depends only on its own voltage.

## NOR SR latch too slow at ss

With inverter buffers and a NOR SR latch, q settled 700 ps after the clock edge at ss for a 5 mV input, because the second output waits for the first and then rises through two series PMOS. The output stage is now a push-pull driver on each of q and qb with a weak cross-coupled keeper, so each output switches without waiting for the other.

## Driver gate on a latch node gave a memory of the last decision

The first push-pull stage had the q pull-up PMOS gate tied to a latch node. That PMOS turns on in the common-mode dip of the latch nodes, and its gate charge then depends on whether q is high or low. The second of two decisions at a fixed input moved by about 5 mV with the first. The pull-ups are now driven through a second inverter, and the hysteresis is under 0.6 mV at every corner.

## Precharge too weak at ss

With 0.4 um reset PMOS the latch nodes reached only 1.09 V after the 780 ps low phase at ss, and the next decision followed the last one. The reset devices are 0.8 um, which completes the precharge with margin.

## DAC mirror in weak inversion

Unit sinks of 0.5/4 um at 0.31 uA sat in weak inversion, where the cells at 0.5 V of Vds and the leg feeding the PMOS diode at 0.87 V carried 6% and 14% more than the reference. The PMOS push current then exceeded the sink current and lifted the output common mode by 13 mV. Units of 0.3/5 um and push devices of m=242 in place of 255 bring the common-mode error under 2.2 mV at every corner.

## Open: threshold pair gain against the data pair depends on the source impedance

The trip point equals the DAC voltage only when both pairs see the same source impedance. With a 1 kohm data source and the DAC's 3.9 kohm and large PMOS drain capacitance on the threshold side, the threshold moves by about 4.2 mV for one DAC code at tt against 2.46 mV at the DAC output, and by 2.8 mV with a near-ideal data source. The kick of the falling tail and stack nodes lowers the data pair's common mode during integration, while the DAC nodes barely move, so the data pair has less gain than the threshold pair. Neutralization devices across the pairs did not change it. The trim itself is unaffected, but the step at the slicer input must be measured with the CTLE driving the slicer.
