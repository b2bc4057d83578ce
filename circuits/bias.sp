* ----------------------------------------------------------------------------
* bias.sp : 50 uA reference mirrored to nine 20 uA outputs
* ----------------------------------------------------------------------------
.subckt bias iref vdd vss nb_ctle nb_clk nb_dac0 nb_dac1 nb_dac2 nb_dac3 nb_dac4 nb_dac5 nb_pi

* reference diode, 10 uA a unit
* Long channels give mirror accuracy and output resistance; the mirrors carry no signal.
xmnd   iref   iref   vss  vss  sg13_lv_nmos w=2u l=2u m=5
xmnm   pgate  iref   vss  vss  sg13_lv_nmos w=2u l=2u m=2   $ 20 uA into the PMOS diode

* PMOS diode and outputs, 10 uA a unit
xmpd   pgate  pgate  vdd  vdd  sg13_lv_pmos w=8u l=2u m=2   $ about 0.25 V overdrive leaves 0.6 V of compliance at ss
xmp0   nb_ctle pgate vdd  vdd  sg13_lv_pmos w=8u l=2u m=2
xmp1   nb_clk  pgate vdd  vdd  sg13_lv_pmos w=8u l=2u m=2
xmp2   nb_dac0 pgate vdd  vdd  sg13_lv_pmos w=8u l=2u m=2
xmp3   nb_dac1 pgate vdd  vdd  sg13_lv_pmos w=8u l=2u m=2
xmp4   nb_dac2 pgate vdd  vdd  sg13_lv_pmos w=8u l=2u m=2
xmp5   nb_dac3 pgate vdd  vdd  sg13_lv_pmos w=8u l=2u m=2
xmp6   nb_dac4 pgate vdd  vdd  sg13_lv_pmos w=8u l=2u m=2
xmp7   nb_dac5 pgate vdd  vdd  sg13_lv_pmos w=8u l=2u m=2
xmp8   nb_pi   pgate vdd  vdd  sg13_lv_pmos w=8u l=2u m=2

.ends bias
