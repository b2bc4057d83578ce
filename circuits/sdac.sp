* ----------------------------------------------------------------------------
* sdac.sp : 8-bit two's-complement threshold DAC around vcm
* ----------------------------------------------------------------------------
.subckt sdac code0 code1 code2 code3 code4 code5 code6 code7 vcm ref_p ref_n vdd vss nbias

* reference, 64 units carry the 20 uA
* Unit sink is 0.3/5 um at 0.31 uA. The long channel keeps the unit current within 3% of
* the reference although the cells sit at 0.5 V of Vds and the diode at 0.38 V.
xref      nbias   nbias   vss     vss  sg13_lv_nmos w=0.3u l=5u m=64

* loads
xload_p   vcm     out_p   vss          rppd w=1u l=15u b=0  $ 3.9 kohm, LSB = 2 R Iunit = 2.46 mV at tt
xload_n   vcm     out_n   vss          rppd w=1u l=15u b=0

* gate resistors
* The slicer's data gates share the CTLE's 367 ohm loads with two other slicers that kick at
* the same edge, while the outputs here hold 0.38 pF of push drains and barely move. These
* resistors let the threshold gates fall with the data gates during integration, so the
* threshold step at the slicer input equals the step at out_p and out_n.
xgate_p   out_p   ref_p   vss          rppd w=2u l=1.27u b=0  $ 200 ohm at tt
xgate_n   out_n   ref_n   vss          rppd w=2u l=1.27u b=0

* common-mode source, half the sink current into each output
* Weak-inversion PMOS keeps Vdsat near 0.12 V, because an output can rise to 1.0 V at ss.
* The push devices have m=242 rather than the nominal 255, which cancels the excess of the
* leg and the cells at high Vds and keeps the output common mode within 2.2 mV of vcm.
xleg      pgate   nbias   vss     vss  sg13_lv_nmos w=0.3u l=5u m=16  $ 5 uA
xpdiode   pgate   pgate   vdd     vdd  sg13_lv_pmos w=2u   l=0.5u m=32
xpush_p   out_p   pgate   vdd     vdd  sg13_lv_pmos w=2u   l=0.5u m=242
xpush_n   out_n   pgate   vdd     vdd  sg13_lv_pmos w=2u   l=0.5u m=242

* code inverters
xinv0p    codeb0  code0   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u
xinv0n    codeb0  code0   vss     vss  sg13_lv_nmos w=0.3u l=0.13u
xinv1p    codeb1  code1   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u
xinv1n    codeb1  code1   vss     vss  sg13_lv_nmos w=0.3u l=0.13u
xinv2p    codeb2  code2   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u
xinv2n    codeb2  code2   vss     vss  sg13_lv_nmos w=0.3u l=0.13u
xinv3p    codeb3  code3   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u
xinv3n    codeb3  code3   vss     vss  sg13_lv_nmos w=0.3u l=0.13u
xinv4p    codeb4  code4   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u
xinv4n    codeb4  code4   vss     vss  sg13_lv_nmos w=0.3u l=0.13u
xinv5p    codeb5  code5   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u
xinv5n    codeb5  code5   vss     vss  sg13_lv_nmos w=0.3u l=0.13u
xinv6p    codeb6  code6   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u
xinv6n    codeb6  code6   vss     vss  sg13_lv_nmos w=0.3u l=0.13u
xinv7p    codeb7  code7   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u
xinv7n    codeb7  code7   vss     vss  sg13_lv_nmos w=0.3u l=0.13u

* binary cells, a set bit pulls out_n down
xcell0    cell0   nbias   vss     vss  sg13_lv_nmos w=0.3u l=5u m=1
xon0      out_n   code0   cell0   vss  sg13_lv_nmos w=0.3u l=0.13u
xoff0     out_p   codeb0  cell0   vss  sg13_lv_nmos w=0.3u l=0.13u
xcell1    cell1   nbias   vss     vss  sg13_lv_nmos w=0.3u l=5u m=2
xon1      out_n   code1   cell1   vss  sg13_lv_nmos w=0.3u l=0.13u
xoff1     out_p   codeb1  cell1   vss  sg13_lv_nmos w=0.3u l=0.13u
xcell2    cell2   nbias   vss     vss  sg13_lv_nmos w=0.3u l=5u m=4
xon2      out_n   code2   cell2   vss  sg13_lv_nmos w=0.3u l=0.13u
xoff2     out_p   codeb2  cell2   vss  sg13_lv_nmos w=0.3u l=0.13u
xcell3    cell3   nbias   vss     vss  sg13_lv_nmos w=0.3u l=5u m=8
xon3      out_n   code3   cell3   vss  sg13_lv_nmos w=0.3u l=0.13u
xoff3     out_p   codeb3  cell3   vss  sg13_lv_nmos w=0.3u l=0.13u
xcell4    cell4   nbias   vss     vss  sg13_lv_nmos w=0.3u l=5u m=16
xon4      out_n   code4   cell4   vss  sg13_lv_nmos w=0.3u l=0.13u
xoff4     out_p   codeb4  cell4   vss  sg13_lv_nmos w=0.3u l=0.13u
xcell5    cell5   nbias   vss     vss  sg13_lv_nmos w=0.3u l=5u m=32
xon5      out_n   code5   cell5   vss  sg13_lv_nmos w=0.5u l=0.13u
xoff5     out_p   codeb5  cell5   vss  sg13_lv_nmos w=0.5u l=0.13u
xcell6    cell6   nbias   vss     vss  sg13_lv_nmos w=0.3u l=5u m=64
xon6      out_n   code6   cell6   vss  sg13_lv_nmos w=1u   l=0.13u
xoff6     out_p   codeb6  cell6   vss  sg13_lv_nmos w=1u   l=0.13u

* sign cell, wired crosswise
* Offset binary is two's complement with the sign bit inverted, so code 0 sits half an
* LSB above zero and the transfer is (2 code + 1) LSB/2.
xcell7    cell7   nbias   vss     vss  sg13_lv_nmos w=0.3u l=5u m=128
xon7      out_p   code7   cell7   vss  sg13_lv_nmos w=2u   l=0.13u
xoff7     out_n   codeb7  cell7   vss  sg13_lv_nmos w=2u   l=0.13u
.ends sdac
