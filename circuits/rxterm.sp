* ----------------------------------------------------------------------------
* rxterm.sp : pad capacitance and 100 ohm centre-tapped termination
* ----------------------------------------------------------------------------
.subckt rxterm pad_p pad_n out_p out_n vdd vss

* pads and protection
xcpp   pad_p  vss   cap_cmim w=11.55u l=11.55u    $ 200 fF at 1.5 fF/um2
xcpn   pad_n  vss   cap_cmim w=11.55u l=11.55u

* termination
* Wide and short so that contacts stay a small share and 2 mA of edge current is harmless.
xrtp   pad_p  tap   vss  rppd w=10u   l=1.65u  b=0   $ 50 ohm at typ, 0.165 sq plus contacts
xrtn   pad_n  tap   vss  rppd w=10u   l=1.65u  b=0

* centre tap at 2/3 vdd
* Three equal segments keep the ratio independent of the sheet spread, 25 uA at 1.2 V.
xrdt   vdd    tap   vss  rppd w=0.5u  l=30.6u  b=0   $ 16 kohm
xrdb1  tap    mid   vss  rppd w=0.5u  l=30.6u  b=0
xrdb2  mid    vss   vss  rppd w=0.5u  l=30.6u  b=0
xctap  tap    vss   cap_cmim w=45u l=45u            $ 3.04 pF, 32 ns with the 10.7 kohm divider

* route to the CTLE (wire estimate)
rwp    pad_p  out_p  5
rwn    pad_n  out_n  5
cwp    out_p  vss    15f
cwn    out_n  vss    15f

.ends rxterm
