demux and clkdiv timing
* ----------------------------------------------------------------------------
* demux_timing.sp : clkdiv and six demux cells, timing check
* ----------------------------------------------------------------------------
* Run it with ngspice -b in a folder that holds the corner's header.spice
* (indar.spice.header_text) and a cells.spice with clkdiv and demux. Every
* figure is printed once for each start state, with the suffix _s0 or _s1.
.include header.spice
.include cells.spice

.param state = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vss     vss     0      0
vdut    vdd     vss    {vdd}
vbench  vb      vss    {vdd}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* clk starts high, so the toggle flop holds ze at the start and the .ic on it
* picks the divider state.
.subckt bench_inv a y vb vss wn=1 wp=2
xn y a vss vss sg13_lv_nmos w={wn*1u} l=0.13u
xp y a vb  vb  sg13_lv_pmos w={wp*1u} l=0.13u
.ends bench_inv

vck     sck     vss    pulse({vdd} 0 200p 60p 60p 721.25p 1562.5p)
vckb    sckb    vss    pulse(0 {vdd} 200p 60p 60p 721.25p 1562.5p)
rck     sck     ck1    50
rckb    sckb    ckb1   50
xck1    ck1     ck2    vb  vss  bench_inv  wn=0.8  wp=1.6
xckb1   ckb1    ckb2   vb  vss  bench_inv  wn=0.8  wp=1.6
xck2    ck2     ckd    vb  vss  bench_inv  wn=1.4  wp=2.8
xckb2   ckb2    ckbd   vb  vss  bench_inv  wn=1.4  wp=2.8

* slicer clock pins and wire, and probes for the clkdiv pin charge
cck     ckd     vss    30f
cckb    ckbd    vss    30f
vsck    ckd     clk    0
vsckb   ckbd    clkb   0

* ----------------------------------------------------------------------------
* Divider and wire estimates
* ----------------------------------------------------------------------------
xdiv    clk  clkb  div_e  div_o  c320  vdd  vss  clkdiv
.ic v(xdiv.ze) = {state*vdd}

rwe     div_e   ck_e     40
cwe1    div_e   vss      15f
cwe2    ck_e    vss      15f
rwo     div_o   ck_o     40
cwo1    div_o   vss      15f
cwo2    ck_o    vss      15f
rwc     c320    clk320   40
cwc1    c320    vss      15f
cwc2    clk320  vss      15f
clogic  clk320  vss      20f

* ----------------------------------------------------------------------------
* Demultiplexers and logic pins
* ----------------------------------------------------------------------------
xde0    de0  ck_e  clk320  q0e0  q1e0  vdd  vss  demux
xdo0    do0  ck_o  clk320  q0o0  q1o0  vdd  vss  demux
xde1    de1  ck_e  clk320  q0e1  q1e1  vdd  vss  demux
xdo1    do1  ck_o  clk320  q0o1  q1o1  vdd  vss  demux
xde2    de2  ck_e  clk320  q0e2  q1e2  vdd  vss  demux
xdo2    do2  ck_o  clk320  q0o2  q1o2  vdd  vss  demux

cq0e0   q0e0  vss  25f
cq1e0   q1e0  vss  25f
cq0o0   q0o0  vss  25f
cq1o0   q1o0  vss  25f
cq0e1   q0e1  vss  25f
cq1e1   q1e1  vss  25f
cq0o1   q0o1  vss  25f
cq1o1   q1o1  vss  25f
cq0e2   q0e2  vss  25f
cq1e2   q1e2  vss  25f
cq0o2   q0o2  vss  25f
cq1o2   q1o2  vss  25f

* ----------------------------------------------------------------------------
* Slicer data
* ----------------------------------------------------------------------------
* Symbol n is sampled at 1011.25 ps + n UI (clk for even n, clkb for odd n)
* and its decision changes 300 to 400 ps later. Pairs 0 and 1 carry PRBS7,
* pair 2 flips every second symbol of each phase so every flop toggles.

vde0 se0 vss pwl(
+ 0 0  1.34625n 0  1.40625n {vdd}  2.92375n {vdd}  2.98375n 0  4.50625n 0
+ 4.56625n {vdd}  9.09375n {vdd}  9.15375n 0  12.26875n 0  12.32875n {vdd}  15.40375n {vdd}
+ 15.46375n 0  18.52875n 0  18.58875n {vdd}  20.03625n {vdd}  20.09625n 0  21.63875n 0
+ 21.69875n {vdd}  23.22125n {vdd}  23.28125n 0  24.76875n 0  24.82875n {vdd}  26.28125n {vdd}
+ 26.34125n 0  27.91375n 0  27.97375n {vdd}  38.83125n {vdd}  38.89125n 0  48.21625n 0
+ 48.27625n {vdd}  49.78875n {vdd}  49.84875n 0)
rde0 se0 de0 1k

vdo0 so0 vss pwl(
+ 0 0  2.15250n 0  2.21250n {vdd}  6.83000n {vdd}  6.89000n 0  8.41250n 0
+ 8.47250n {vdd}  9.90500n {vdd}  9.96500n 0  11.48250n 0  11.54250n {vdd}  13.05500n {vdd}
+ 13.11500n 0  16.22500n 0  16.28500n {vdd}  23.98750n {vdd}  24.04750n 0  25.52500n 0
+ 25.58500n {vdd}  27.08250n {vdd}  27.14250n 0  33.40250n 0  33.46250n {vdd}  38.05500n {vdd}
+ 38.11500n 0  42.72750n 0  42.78750n {vdd}  44.26500n {vdd}  44.32500n 0  47.43500n 0
+ 47.49500n {vdd}  49.00250n {vdd}  49.06250n 0  52.08750n 0  52.14750n {vdd}  55.20750n {vdd}
+ 55.26750n 0  56.78000n 0  56.84000n {vdd})
rdo0 so0 do0 1k

vde1 se1 vss pwl(
+ 0 0  2.92375n 0  2.98375n {vdd}  7.61125n {vdd}  7.67125n 0  9.09375n 0
+ 9.15375n {vdd}  13.88125n {vdd}  13.94125n 0  16.92625n 0  16.98625n {vdd}  20.03625n {vdd}
+ 20.09625n 0  23.22125n 0  23.28125n {vdd}  24.76875n {vdd}  24.82875n 0  26.28125n 0
+ 26.34125n {vdd}  27.91375n {vdd}  27.97375n 0  29.44125n 0  29.50125n {vdd}  31.05375n {vdd}
+ 31.11375n 0  32.55625n 0  32.61625n {vdd}  43.49875n {vdd}  43.55875n 0  52.88375n 0
+ 52.94375n {vdd}  54.50125n {vdd}  54.56125n 0)
rde1 se1 de1 1k

vdo1 so1 vss pwl(
+ 0 0  2.15250n 0  2.21250n {vdd}  3.62500n {vdd}  3.68500n 0  6.83000n 0
+ 6.89000n {vdd}  11.48250n {vdd}  11.54250n 0  13.05500n 0  13.11500n {vdd}  14.64250n {vdd}
+ 14.70250n 0  16.22500n 0  16.28500n {vdd}  17.70250n {vdd}  17.76250n 0  20.86250n 0
+ 20.92250n {vdd}  28.64500n {vdd}  28.70500n 0  30.18750n 0  30.24750n {vdd}  31.76500n {vdd}
+ 31.82500n 0  38.05500n 0  38.11500n {vdd}  42.72750n {vdd}  42.78750n 0  47.43500n 0
+ 47.49500n {vdd}  49.00250n {vdd}  49.06250n 0  52.08750n 0  52.14750n {vdd}  53.63500n {vdd}
+ 53.69500n 0  56.78000n 0  56.84000n {vdd})
rdo1 so1 do1 1k

vde2 se2 vss pwl(
+ 0 0  4.50625n 0  4.56625n {vdd}  7.61125n {vdd}  7.67125n 0  10.68125n 0
+ 10.74125n {vdd}  13.88125n {vdd}  13.94125n 0  16.92625n 0  16.98625n {vdd}  20.03625n {vdd}
+ 20.09625n 0  23.22125n 0  23.28125n {vdd}  26.28125n {vdd}  26.34125n 0  29.44125n 0
+ 29.50125n {vdd}  32.55625n {vdd}  32.61625n 0  35.72125n 0  35.78125n {vdd}  38.83125n {vdd}
+ 38.89125n 0  41.91125n 0  41.97125n {vdd}  45.11125n {vdd}  45.17125n 0  48.21625n 0
+ 48.27625n {vdd}  51.32625n {vdd}  51.38625n 0  54.50125n 0  54.56125n {vdd})
rde2 se2 de2 1k

vdo2 so2 vss pwl(
+ 0 0  5.27250n 0  5.33250n {vdd}  8.41250n {vdd}  8.47250n 0  11.48250n 0
+ 11.54250n {vdd}  14.64250n {vdd}  14.70250n 0  17.70250n 0  17.76250n {vdd}  20.86250n {vdd}
+ 20.92250n 0  23.98750n 0  24.04750n {vdd}  27.08250n {vdd}  27.14250n 0  30.18750n 0
+ 30.24750n {vdd}  33.40250n {vdd}  33.46250n 0  36.51250n 0  36.57250n {vdd}  39.64750n {vdd}
+ 39.70750n 0  42.72750n 0  42.78750n {vdd}  45.85250n {vdd}  45.91250n 0  49.00250n 0
+ 49.06250n {vdd}  52.08750n {vdd}  52.14750n 0  55.20750n 0  55.26750n {vdd})
rdo2 so2 do2 1k

* More operating-point iterations, because at ss and -25 C the divider's dynamic
* node held by its .ic leaks too little for the default limits to converge.
.options itl1=1000 itl6=200

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set noaskquit
let first   = 1011.25e-12
let ui      = 781.25e-12

* patterns and change times
compose p0 values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
compose p1 values 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1
compose p2 values 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1
compose tge values 1.376250e-09 2.953750e-09 4.536250e-09 5.998750e-09 7.641250e-09 9.123750e-09 1.071125e-08 1.229875e-08 1.391125e-08 1.543375e-08 1.695625e-08 1.855875e-08 2.006625e-08 2.166875e-08 2.325125e-08 2.479875e-08 2.631125e-08 2.794375e-08 2.947125e-08 3.108375e-08 3.258625e-08 3.417375e-08 3.575125e-08 3.725875e-08 3.886125e-08 4.040875e-08 4.194125e-08 4.352875e-08 4.514125e-08 4.672375e-08 4.824625e-08 4.981875e-08 5.135625e-08 5.291375e-08 5.453125e-08 5.606375e-08
compose tgo values 2.182500e-09 3.655000e-09 5.302500e-09 6.860000e-09 8.442500e-09 9.935000e-09 1.151250e-08 1.308500e-08 1.467250e-08 1.625500e-08 1.773250e-08 1.928500e-08 2.089250e-08 2.249500e-08 2.401750e-08 2.555500e-08 2.711250e-08 2.867500e-08 3.021750e-08 3.179500e-08 3.343250e-08 3.499000e-08 3.654250e-08 3.808500e-08 3.967750e-08 4.121500e-08 4.275750e-08 4.429500e-08 4.588250e-08 4.746500e-08 4.903250e-08 5.054500e-08 5.211750e-08 5.366500e-08 5.523750e-08 5.681000e-08
let launches = 12
let phases   = 13

let state = 0
while state < 2
  alterparam state = $&state
  reset
  tran 5p 57n
  meas tran vsup find v(vdd) at=1n
  let vh = vsup/2

  * t_div, and capture margins to the data and to the slicer window
  let tdmin = 1
  let tdmax = 0
  let setup = 1
  let hold  = 1
  let side = 0
  while side < 2
    if side = 0
      set node  = ck_e
      set clock = clkb
      let grid  = tge
    else
      set node  = ck_o
      set clock = clk
      let grid  = tgo
    end
    foreach edge rise fall
      let k = 3
      while k <= 16
        meas tran tc when v($node)=$&vh $edge=$&k
        let ts = tc - 700e-12
        meas tran te when v($clock)=$&vh rise=1 td=$&ts
        if tc - te < tdmin
          let tdmin = tc - te
        end
        if tc - te > tdmax
          let tdmax = tc - te
        end
        let i = 0
        while i < length(grid)
          let x = tc - grid[i]
          if x > 0
            if x < setup
              let setup = x
            end
          else
            if -x < hold
              let hold = -x
            end
          end
          let i = i + 1
        end
        let k = k + 1
      end
    end
    let side = side + 1
  end

  * launch window, clk320 delay and symbol order at each clk320 fall
  let errors = vector(phases)*0
  let after  = 1
  let before = 1
  let dlmin  = 1
  let dlmax  = 0
  let j = 0
  while j < launches
    let count = j + 3
    meas tran tl when v(clk320)=$&vh fall=$&count
    if j = 0
      let tfirst = tl
    end
    let tw = tl - 1170e-12
    meas tran tb when v(xdo2.b)=$&vh cross=1 td=$&tw
    let tw = tl - 390e-12
    meas tran ta when v(xde2.a)=$&vh cross=1 td=$&tw
    let tw = tl - 1000e-12
    meas tran tf when v(ck_o)=$&vh fall=1 td=$&tw
    if tl - tb < after
      let after = tl - tb
    end
    if ta - tl < before
      let before = ta - tl
    end
    if tl - tf < dlmin
      let dlmin = tl - tf
    end
    if tl - tf > dlmax
      let dlmax = tl - tf
    end

    let ts = tl + 1200e-12
    foreach pair 0 1 2
      meas tran w0 find v(q0e$pair) at=$&ts
      meas tran w1 find v(q0o$pair) at=$&ts
      meas tran w2 find v(q1e$pair) at=$&ts
      meas tran w3 find v(q1o$pair) at=$&ts
      let pattern = p$pair
      let c = 0
      while c < phases
        let n = 2*c + 4*j
        let miss = abs(pos(w0-vh) - pattern[n]) + abs(pos(w1-vh) - pattern[n+1])
        let miss = miss + abs(pos(w2-vh) - pattern[n+2]) + abs(pos(w3-vh) - pattern[n+3])
        let errors[c] = errors[c] + miss
        let c = c + 1
      end
    end
    let j = j + 1
  end

  * best alignment of the words on the patterns
  let best = 0
  let matches = 0
  let c = 0
  while c < phases
    if errors[c] < errors[best]
      let best = c
    end
    if errors[c] = 0
      let matches = matches + 1
    end
    let c = c + 1
  end
  let order_errors = errors[best]
  let word_phase = (2*best) % 4
  let latency = (tfirst - first - (2*best + 3)*ui)*1e12

  * edges, power and clock pin charge
  meas tran rclk  trig v(clk)    val=$&vsup*0.2 rise=5 targ v(clk)    val=$&vsup*0.8 rise=5
  meas tran fclk  trig v(clk)    val=$&vsup*0.8 fall=5 targ v(clk)    val=$&vsup*0.2 fall=5
  meas tran rdiv  trig v(ck_e)   val=$&vsup*0.2 rise=5 targ v(ck_e)   val=$&vsup*0.8 rise=5
  meas tran r320  trig v(clk320) val=$&vsup*0.2 rise=5 targ v(clk320) val=$&vsup*0.8 rise=5
  meas tran f320  trig v(clk320) val=$&vsup*0.8 fall=5 targ v(clk320) val=$&vsup*0.2 fall=5
  meas tran rq    trig v(q0e2)   val=$&vsup*0.2 rise=3 targ v(q0e2)   val=$&vsup*0.8 rise=3
  meas tran idd avg i(vdut) from=15n to=40n
  meas tran tr5 when v(clk)=$&vh rise=5
  let ta = tr5 - 200e-12
  let tb = tr5 + 200e-12
  meas tran qclk integ i(vsck) from=$&ta to=$&tb

  let tdmin  = tdmin*1e12
  let tdmax  = tdmax*1e12
  let setup  = setup*1e12
  let hold   = hold*1e12
  let cwin   = (ui - 400e-12)*1e12 + tdmin
  let hwin   = (ui + 100e-12)*1e12 - tdmax
  let after  = after*1e12
  let before = before*1e12
  let dlmin  = dlmin*1e12
  let dlmax  = dlmax*1e12
  let power  = -idd*vsup*1e6
  let cin    = qclk/vsup*1e15
  let bits   = launches*12

  echo "start_state = $&state"
  echo "t_div_min_ps_s$&state = $&tdmin"
  echo "t_div_max_ps_s$&state = $&tdmax"
  echo "data_setup_ps_s$&state = $&setup"
  echo "data_hold_ps_s$&state = $&hold"
  echo "window_setup_ps_s$&state = $&cwin"
  echo "window_hold_ps_s$&state = $&hwin"
  echo "launch_after_b_ps_s$&state = $&after"
  echo "launch_before_a_ps_s$&state = $&before"
  echo "clk320_delay_min_ps_s$&state = $&dlmin"
  echo "clk320_delay_max_ps_s$&state = $&dlmax"
  echo "order_errors_s$&state = $&order_errors"
  echo "order_matches_s$&state = $&matches"
  echo "bits_checked_s$&state = $&bits"
  echo "word_phase_s$&state = $&word_phase"
  echo "launch_latency_ps_s$&state = $&latency"
  echo "power_uw_s$&state = $&power"
  echo "clk_pin_ff_s$&state = $&cin"
  let rclk = rclk*1e12
  let fclk = fclk*1e12
  let rdiv = rdiv*1e12
  let r320 = r320*1e12
  let f320 = f320*1e12
  let rq   = rq*1e12
  echo "clk_rise_ps_s$&state = $&rclk"
  echo "clk_fall_ps_s$&state = $&fclk"
  echo "div_e_rise_ps_s$&state = $&rdiv"
  echo "clk320_rise_ps_s$&state = $&r320"
  echo "clk320_fall_ps_s$&state = $&f320"
  echo "q_rise_ps_s$&state = $&rq"
  let state = state + 1
end
.endc

.end
