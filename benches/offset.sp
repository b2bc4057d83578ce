INDAR slicer offset before and after trim
* ----------------------------------------------------------------------------
* offset.sp : slicer offset at code 0 and after DAC trim
* ----------------------------------------------------------------------------

* supplies and bias
vsup      vdd     0       {vdd}
vcm       vcm     0       0.82
inbias    vdd     nbias   20u

* data input, CTLE output impedance
vcmdata   datacm  0       0.82
vdiff     diff    0       0
edata_p   drive_p datacm  diff 0  0.5
edata_n   drive_n datacm  diff 0  -0.5
rdata_p   drive_p in_p    1k
rdata_n   drive_n in_n    1k
cdata_p   in_p    0       10f
cdata_n   in_n    0       10f

* clock, 640 MHz with 60 ps edges
vclock    clock_s 0       pulse(0 {vdd} 0.2n 60p 60p 0.72n 1.5625n)
rclock    clock_s clk     100

* DAC code
vcode0    code0   0       0
vcode1    code1   0       0
vcode2    code2   0       0
vcode3    code3   0       0
vcode4    code4   0       0
vcode5    code5   0       0
vcode6    code6   0       0
vcode7    code7   0       0

* slicer and its DAC
xdac      code0 code1 code2 code3 code4 code5 code6 code7 vcm ref_p ref_n vdd 0 nbias sdac
xslicer   in_p in_n ref_p ref_n clk q qb vdd 0 slicer

* demux input and wire
cload_q   q       0       10f
cload_qb  qb      0       5f

.options method=gear noinit

* ----------------------------------------------------------------------------
* Trim search
* ----------------------------------------------------------------------------
* Every step sets one code and one input, then reads the decision of the second clock
* edge (2.35 ns). Steps run through the stages below and keep the mismatch sample:
*   0, 1   DAC end points (operating point), for the ideal half LSB
*   2      threshold at code 0, bisection over +-150 mV
*   3      code search at zero input, from the code that threshold0 and the LSB predict,
*          in strides that double until the decision turns, then binary
*   4, 5   threshold at the two codes beside zero, bisection over +-20 mV
* Stage 3 ends on the same pair of codes as a binary search over -128 to 127 while the
* threshold rises with the code. Stages 4 and 5 take their first step, at zero input,
* from stage 3, which ran that same step.
* Stage 2 starts within 75 mV of zero and stages 4 and 5 within 5 mV, where the
* bisection over the whole range arrives after its first steps, so a threshold inside
* takes the same steps to the same result. A result in the last step at the edge of the
* narrow range repeats the stage over the whole range.
.control
let supply = @vsup[dc]
let stage = 0
let count = 0
let low = 0
let high = 0
let code = -128
let input = 0
let vlow_end = 0
let vhigh_end = 0
let threshold0 = 0
let code_low = -128
let code_high = 127
let threshold_low = 0
let threshold_high = 0
let decision = 0
let last_decision = 0
let stride = 1
let turned = 0
let tested_low = 0
let tested_high = 0
let decisions = 0
let narrow = 0
let wide = 0

while stage lt 6

  * stage set-up
  if count eq 0
    if stage eq 0
      let code = -128
    end
    if stage eq 1
      let code = 127
    end
    if stage eq 2
      let code = 0
      let low = -0.15
      let high = 0.15
      let narrow = 1 - wide
      if narrow
        let low = -0.075
        let high = 0.075
        let count = 1
      end
    end
    if stage eq 3
      let lsb = (vhigh_end - vlow_end) / 255
      let code = floor(-threshold0 / lsb + 0.5)
      if code lt -127
        let code = -127
      end
      if code gt 126
        let code = 126
      end
    end
    if stage eq 4
      let code = code_low
      let low = -0.02
      let high = 0.02
      let narrow = 0
      if tested_low
        let high = 0
        let count = 1
        let narrow = 1 - wide
      end
      if narrow
        let low = -0.005
        let count = 3
      end
    end
    if stage eq 5
      let code = code_high
      let low = -0.02
      let high = 0.02
      let narrow = 0
      if tested_high
        let low = 0
        let count = 1
        let narrow = 1 - wide
      end
      if narrow
        let high = 0.005
        let count = 3
      end
    end
  end
  if stage eq 3
    if count gt 0
      if turned
        let code = floor((code_low + code_high) / 2)
      else
        if decision
          let code = code_low + stride
        else
          let code = code_high - stride
        end
        let stride = 2 * stride
        if code ge code_high
          let code = floor((code_low + code_high) / 2)
        end
        if code le code_low
          let code = floor((code_low + code_high) / 2)
        end
      end
    end
    let input = 0
  else
    let input = (low + high) / 2
  end

  * apply code and input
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
  alter vdiff dc = $&input

  * DAC end points
  if stage lt 2
    op
    if stage eq 0
      let vlow_end = v(ref_p) - v(ref_n)
    else
      let vhigh_end = v(ref_p) - v(ref_n)
    end
    destroy all
    let stage = stage + 1
    let count = 0
  else

    * one decision
    tran 5p 2.35n
    let samples = length(v(q))
    let decision = v(q)[samples - 1] gt supply / 2
    destroy all
    let count = count + 1
    let decisions = decisions + 1

    * bisection on the input, q high means the input lies above the threshold
    if stage eq 3
      if count gt 1
        if decision ne last_decision
          let turned = 1
        end
      end
      let last_decision = decision
      if decision
        let code_low = code
        let tested_low = 1
      else
        let code_high = code
        let tested_high = 1
      end
      if code_high - code_low le 1
        let stage = 4
        let count = 0
      end
    else
      if decision
        let high = input
      else
        let low = input
      end
      if stage eq 2
        if count ge 10
          let threshold0 = (low + high) / 2
          let count = 0
          let wide = 0
          if narrow
            if abs(threshold0) gt 0.0747
              let wide = 1
            end
          end
          if wide eq 0
            let stage = 3
          end
        end
      else
        if count ge 8
          let threshold = (low + high) / 2
          let count = 0
          let wide = 0
          if narrow
            if abs(threshold) gt 0.0048
              let wide = 1
            end
          end
          if wide eq 0
            if stage eq 4
              let threshold_low = threshold
              let stage = 5
            else
              let threshold_high = threshold
              let stage = 6
            end
          end
        end
      end
    end
  end
end

* results in mV
let half_lsb = (vhigh_end - vlow_end) / 255 / 2
let untrimmed_mv = 1000 * abs(threshold0 - half_lsb)
let trimmed_mv = 1000 * abs(threshold_low)
if abs(threshold_high) lt abs(threshold_low)
  let trimmed_mv = 1000 * abs(threshold_high)
end
let lsb_mv = 2000 * half_lsb
echo trim codes $&code_low $&code_high, thresholds $&threshold_low $&threshold_high V, $&decisions decisions
print lsb_mv untrimmed_mv trimmed_mv
.endc
.end
