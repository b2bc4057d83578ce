INDAR slicer timing, hysteresis and DAC transfer
* ----------------------------------------------------------------------------
* slicer_timing.sp : slicer delay and hysteresis, sdac transfer
* ----------------------------------------------------------------------------

* supplies and bias
vslicer   vdd     0       {vdd}
vdelay    vddd    0       {vdd}
vdac      vdda    0       {vdd}
vcm       vcm     0       0.82
inbias    vdda    nbias   20u
vsettle_s vdds    0       {vdd}
inbias2   vdds    nbias2  20u

* clock, 640 MHz with 60 ps edges
vclock    clock_s 0       pulse(0 {vdd} 0.2n 60p 60p 0.72n 1.5625n)
rclock    clock_s clk     100

* threshold side, DAC-like impedance
rthr_p    vcm     thr_p   3.9k
rthr_n    vcm     thr_n   3.9k
cthr_p    thr_p   0       200f
cthr_n    thr_n   0       200f

* delay slicer, +-5 mV alternating, the sign changes on each falling clock edge
vstep     step    0       pulse({-5m} 5m 0.95n 60p 60p 1.5n 3.125n)
bdelay_p  delay_p 0       v = 0.82 + v(step) / 2
bdelay_n  delay_n 0       v = 0.82 - v(step) / 2
rdelay_p  delay_p dl_p    1k
rdelay_n  delay_n dl_n    1k
xdelay    dl_p dl_n thr_p thr_n clk qd qdb vddd 0 slicer
cdelay    qd      0       10f

* hysteresis slicers, the first decision is +-50 mV and the second is the test input
vtest_up  test_up 0       0
vtest_dn  test_dn 0       0
vlead     lead    0       pulse(50m 0 0.95n 60p 60p 10n 20n)
bup_p     up_p    0       v = 0.82 + (v(test_up) + v(lead)) / 2
bup_n     up_n    0       v = 0.82 - (v(test_up) + v(lead)) / 2
bdn_p     dn_p    0       v = 0.82 + (v(test_dn) - v(lead)) / 2
bdn_n     dn_n    0       v = 0.82 - (v(test_dn) - v(lead)) / 2
rup_p     up_p    hu_p    1k
rup_n     up_n    hu_n    1k
rdn_p     dn_p    hd_p    1k
rdn_n     dn_n    hd_n    1k
xup       hu_p hu_n thr_p thr_n clk qu qub vdd 0 slicer
xdn       hd_p hd_n thr_p thr_n clk qn qnb vdd 0 slicer
cup       qu      0       10f
cdn       qn      0       10f

* static DAC, swept by operating points
vcode0    code0   0       0
vcode1    code1   0       0
vcode2    code2   0       0
vcode3    code3   0       0
vcode4    code4   0       0
vcode5    code5   0       0
vcode6    code6   0       0
vcode7    code7   0       0
xdac      code0 code1 code2 code3 code4 code5 code6 code7 vcm ref_p ref_n vdda 0 nbias sdac
xload     vcm vcm ref_p ref_n 0 ql qlb vdd 0 slicer

* settling DAC, code -128 to 127 at 2 ns
vsettle   sc      0       pulse(0 {vdd} 2n 60p 60p 1u 2u)
vsettleb  scb     0       pulse({vdd} 0 2n 60p 60p 1u 2u)
xsettle   sc sc sc sc sc sc sc scb vcm set_p set_n vdds 0 nbias2 sdac
xload2    vcm vcm set_p set_n 0 qs qsb vdd 0 slicer

.options method=gear noinit

.control
let supply = @vslicer[dc]

* ----------------------------------------------------------------------------
* DAC transfer
* ----------------------------------------------------------------------------
let index = 0
let step_min = 1
let step_max = 0
let cm_error = 0
let vcm_current = 0
let previous = 0
let low_end = 0
let high_end = 0
let dac_current = 0
while index lt 256
  let code = index - 128
  let word = code
  if code lt 0
    let word = code + 256
  end
  let bit = 0
  while bit lt 8
    let level = (word - 2 * floor(word / 2)) * supply
    alter vcode$&bit dc = $&level
    let word = floor(word / 2)
    let bit = bit + 1
  end
  op
  let transfer = v(ref_p) - v(ref_n)
  let common = abs((v(ref_p) + v(ref_n)) / 2 - v(vcm))
  let drawn = abs(i(vcm))
  let dac_current = -i(vdac) - 20e-6
  if index eq 0
    let low_end = transfer
  else
    if transfer - previous lt step_min
      let step_min = transfer - previous
    end
    if transfer - previous gt step_max
      let step_max = transfer - previous
    end
  end
  if index eq 255
    let high_end = transfer
  end
  if common gt cm_error
    let cm_error = common
  end
  if drawn gt vcm_current
    let vcm_current = drawn
  end
  let previous = transfer
  destroy all
  let index = index + 1
end
let lsb = (high_end - low_end) / 255
let dac_lsb_mv = 1000 * lsb
let dac_range_low_mv = 1000 * low_end
let dac_range_high_mv = 1000 * high_end
let dac_step_min_lsb = step_min / lsb
let dac_step_max_lsb = step_max / lsb
let dac_cm_error_mv = 1000 * cm_error
let dac_vcm_current_ua = 1e6 * vcm_current
let dac_power_uw = 1e6 * dac_current * supply
print dac_lsb_mv dac_range_low_mv dac_range_high_mv dac_step_min_lsb dac_step_max_lsb
print dac_cm_error_mv dac_vcm_current_ua dac_power_uw

* ----------------------------------------------------------------------------
* Slicer delay, settling and hysteresis
* ----------------------------------------------------------------------------
* The first transient also carries the DAC step, so it runs to 102 ns. The delay slicer
* has its own supply, because the hysteresis slicers sit at zero input here.
let half = supply / 2
tran 5p 102n 0 20p
meas tran delay_rise trig v(clk) val=$&half rise=2 targ v(qd) val=$&half rise=1
meas tran delay_fall trig v(clk) val=$&half rise=3 targ v(qd) val=$&half fall=1
let slicer_delay_ps = 1e12 * max(delay_rise, delay_fall)
let final = v(set_p)[length(v(set_p)) - 1] - v(set_n)[length(v(set_n)) - 1]
let settle = v(set_p) - v(set_n)
let away = abs(settle - final) gt lsb / 2
let last = 0
let point = 0
while point lt length(away)
  if away[point]
    let last = point
  end
  let point = point + 1
end
let dac_settle_ns = 1e9 * (time[last] - 2e-9)
let slicer_power_uw = -1e6 * mean(i(vdelay)) * supply
print delay_rise delay_fall slicer_delay_ps dac_settle_ns slicer_power_uw
destroy all

* hysteresis, bisection on the second decision after a +50 mV and a -50 mV decision
let up_low = -0.01
let up_high = 0.01
let dn_low = -0.01
let dn_high = 0.01
let count = 0
while count lt 12
  let up_input = (up_low + up_high) / 2
  let dn_input = (dn_low + dn_high) / 2
  alter vtest_up dc = $&up_input
  alter vtest_dn dc = $&dn_input
  tran 5p 2.35n
  let samples = length(v(qu))
  if v(qu)[samples - 1] gt half
    let up_high = up_input
  else
    let up_low = up_input
  end
  if v(qn)[samples - 1] gt half
    let dn_high = dn_input
  else
    let dn_low = dn_input
  end
  destroy all
  let count = count + 1
end
let after_one = (up_low + up_high) / 2
let after_zero = (dn_low + dn_high) / 2
let slicer_hysteresis_mv = 1000 * abs(after_one - after_zero)
print after_one after_zero slicer_hysteresis_mv
.endc
.end
