quantizer with its clock path and first fir chain stage, +-1 mV alternating each cycle

.include $ROOT/spice/quantizer.spice
.options method=gear reltol=1e-4

.param period=100n
.param swing=0.5m
.param rsource=9k

* supplies, the quantizer on its own source for its current
vdd vdd 0 {vdd}
vq vddq 0 {vdd}
vcmsrc cm 0 {vcm}

* clock pin, first rising edge at 100 ns
vclk clkpin 0 pulse(0 {vdd} 100n 0.2n 0.2n {period/2-0.2n} {period})
rclk clkpin clk 100

* modulator clock path, pd held low and run held high
xpdinv clkbar clk vdd 0 sg13g2_inv_1
xpdgate clkon clkbar 0 vdd 0 sg13g2_nor2_1
xgate gclk clkon vdd vdd 0 sg13g2_lgcp_1
xchain cclk gclk vdd 0 sg13g2_inv_2
xwclk gclk 0 cparasitic c=5f
xwchain cclk 0 cparasitic c=15f

* differential input, sign flips 1 ns after each falling edge like the taps
vinp inpsrc 0 pulse({vcm+swing} {vcm-swing} 151n 0.3n 0.3n {period-0.3n} {2*period})
vinn innsrc 0 pulse({vcm-swing} {vcm+swing} 151n 0.3n 0.3n {period-0.3n} {2*period})
rinp inpsrc inp {rsource}
rinn innsrc inn {rsource}

xdut gclk inp inn q qb vddq 0 quantizer
xwq q 0 cparasitic c=3f

* first chain stage and its load
xff1 ffq ffqb cclk q vdd vdd 0 sg13g2_dfrbp_1
xtap1 tapp ffq vdd vdd 0 sg13g2_nand2_1
xtap2 tapn ffqb vdd vdd 0 sg13g2_nand2_1
xff2 ff2 ff2b cclk ffq vdd vdd 0 sg13g2_dfrbp_1
xff3 ff3 ff3b cclk ff2 vdd vdd 0 sg13g2_dfrbp_1
xff4 ff4 ff4b cclk ff3 vdd vdd 0 sg13g2_dfrbp_1
xff5 ff5 ff5b cclk ff4 vdd vdd 0 sg13g2_dfrbp_1
xff6 ff6 ff6b cclk ff5 vdd vdd 0 sg13g2_dfrbp_1
xff7 ff7 ff7b cclk ff6 vdd vdd 0 sg13g2_dfrbp_1
xff8 ff8 ff8b cclk ff7 vdd vdd 0 sg13g2_dfrbp_1

.control
save v(vdd) v(gclk) v(q) v(ffq) i(vq)
* a step of 0.2 ns stopped with timestep too small at a clock edge, 1 ns runs clean
tran 1n 3.3u

let cycles = 32
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let errors = 0
let worst = 0
let expect = 0
let n = 1

* decision n at 100 ns plus n periods, positive for even n, read from the flip-flop 140 ns later
while n < cycles - 1
  let edge = 100n + n * 100n
  let tread = edge + 140n
  meas tran qread find v(ffq) at=$&tread
  if qread > half
    let bit = 1
  else
    let bit = 0
  end
  if bit ne expect
    let errors = errors + 1
  end

  * time a decision only where q toggled, so no measure can fail
  let tbefore = edge - 1n
  let tafter = edge + 45n
  let tstart = edge - 5n
  meas tran qbefore find v(q) at=$&tbefore
  meas tran qafter find v(q) at=$&tafter
  if (qbefore < half) and (qafter > half)
    meas tran tclock when v(gclk)=$&half rise=1 td=$&tstart
    meas tran tsettle when v(q)=$&high rise=1 td=$&tstart
    let worst = max(worst, tsettle - tclock)
  end
  if (qbefore > half) and (qafter < half)
    meas tran tclock when v(gclk)=$&half rise=1 td=$&tstart
    meas tran tsettle when v(q)=$&low fall=1 td=$&tstart
    let worst = max(worst, tsettle - tclock)
  end

  let expect = 1 - expect
  let n = n + 1
end

meas tran iavg avg i(vq) from=1u to=3.2u
let capture_errors = errors
let decision_ns = worst * 1e9
let comparator_ua = -iavg * 1e6
print capture_errors decision_ns comparator_ua
.endc
.end
