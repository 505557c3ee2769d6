comp: therm_comp decision time on the coarse-step summing network

* Supplies
vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}

* int1 output common modes that set the summing common modes, first guesses
.param o1_cm_low_sum = 0.90
.param o1_cm_high_sum = 0.77
* feed-forward gain of the summing network at the strobe (sum over x1), for the 1 mV input
.param gain_ff = 0.69

* Clock, power-down and controller levels, 1 kohm source and 5 ns edges
vclk clk_src 0 pulse(0 {vddd} 0 5n 5n 9.995u 20u)
rclk clk_src clk 1k
cclk clk 0 100f
vpd pd_src 0 pwl(0 {vddd} 2u {vddd} 2.005u 0)
rpd pd_src pd 1k
cpd pd 0 100f
vinit init_src 0 pwl(0 {vddd} 20u {vddd} 20.005u 0)
rinit init_src init 1k
vhigh high_src 0 {vddd}
rrst high_src rst2 1k
rbypass high_src bypass 1k
rhi high_src hi 1k
rlo 0 lo 1k

* Bias for int2's OTA, and vcm, which the strobe's kick pulls down through the feed-forward caps
xbias vdda 0 pd vbp vbpc vbn vbnc vcm sense therm_bias

* x1 from int1, one value a period, set in phi1 and decided at the strobe of the next period
* At the low common mode we apply 1 mV at the sums and then 0.5 X units, alternating in sign
* so that bs flips, and then -1 mV a second time, which leaves bs low. At the high common mode
* +1 mV comes twice, so bs stays high the second time, then -1 mV, 0.5 X units of both signs
* and last x1 = 0.
bdvbe dvbe 0 v = 8.617333e-5 * (temper + 273.15) * ln(5)
vsmall small 0 pwl(0 0 25u 0 25.01u 1 45u 1 45.01u -1 65u -1 65.01u 0 105u 0 105.01u -1
+ 125u -1 125.01u 1 165u 1 165.01u -1 185u -1 185.01u 0)
vlarge large 0 pwl(0 -1 25u -1 25.01u 0 65u 0 65.01u 1 85u 1 85.01u -1 105u -1 105.01u 0
+ 185u 0 185.01u 1 205u 1 205.01u -1 225u -1 225.01u 0)
bx1 x1 0 v = v(small) * 1m / {gain_ff} + v(large) * 0.5 * v(dvbe)
vo1cm o1cm 0 pwl(0 {o1_cm_low_sum} 131u {o1_cm_low_sum} 132u {o1_cm_high_sum})
bo1p o1p_src 0 v = v(o1cm) + v(x1) / 2
bo1n o1n_src 0 v = v(o1cm) - v(x1) / 2
ro1p o1p_src o1p 10k
ro1n o1n_src o1n 10k

* Phases, loaded as in the macro
xphases vdda 0 pd clk phi1 phi1d phi2 phi2d strobe therm_phases
* int1's switch gates and route on phi1 and phi2, estimate
cphi1 phi1 0 30f
cphi2 phi2 0 30f

* Summing network in bypass, as in a coarse step
xint2 vdda 0 pd vbn vbnc vbp vbpc vcm o1p o1n sump sumn phi1 phi2 phi1d phi2d rst2 bypass init
+ therm_int2

* Comparator
xcomp vdda 0 pd sump sumn strobe bs bsb therm_comp

* Load of the DAC's select gates, equal to therm_dac_sel
* Before phi2d each gate's bs devices see their own rails, so the load is their gate area:
* 30 gates on bs, and those 30 with unit 0's inverter on phi2d.
xbsn 0 bs 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 m=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbsp vdda bs vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 m=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphn 0 phi2d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 m=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphp vdda phi2d vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 m=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.options method=gear

.control
set num_threads=1
save v(vdda) v(vcm) v(o1cm) v(strobe) v(phi2d) v(bs) v(sump) v(sumn) v(x1) v(dvbe)
save v(xcomp.armed) v(xcomp.clock) v(xcomp.ip) v(xcomp.in)

* Summing common modes before the strobe, lowest and highest of the macro records
* (early-release runs at tt, ss_cold and ff_hot, SAR decisions and fine cycles)
let cm_low = 0.79
let cm_high = 0.89

* Trim the int1 common modes
* The held sums sit near vcm + 0.75 * (vcm - o1 common mode) plus the switches' charge,
* which moves with the corner, so a first run to the 50 us strobe measures it.
tran 1n 50u 0 200n
meas tran cm_trial find v(sump) at=49.99u
meas tran cm_trial_n find v(sumn) at=49.99u
meas tran o1_trial find v(o1cm) at=49.99u
let o1_low = o1_trial + ((cm_trial + cm_trial_n) / 2 - cm_low) / 0.75
let o1_high = o1_low - (cm_high - cm_low) / 0.75
alterparam o1_cm_low_sum = $&o1_low
alterparam o1_cm_high_sum = $&o1_high
reset

tran 1n 271u 0 200n
let vdiff = v(sump) - v(sumn)
let vsum = (v(sump) + v(sumn)) / 2
meas tran supply find v(vdda) at=1u
let half = supply / 2
let clock_low = supply / 10
let worst = 0
let window = 1
let to_phi2d = 1
let clocking_faults = 0

* twelve decisions with the bs expected at the strobe's end and still at the end of the
* period (2 for either sign). The first is the strobe at 10 us, the first after the pd
* release, where the sums still sit where power-down left them (0.1 to 0.5 V) with no
* input. The input pair then carries almost nothing, and at tt, ss_cold and ff_hot the
* strobe's end times the StrongARM out. The others start at the strobe of 50 us. bs starts
* low, from pd and the -0.5 X input before 25 us.
let decisions = 12
let expect = vector(12)
let expect[0] = 2
let expect[1] = 1
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let expect[5] = 0
let expect[6] = 1
let expect[7] = 1
let expect[8] = 0
let expect[9] = 1
let expect[10] = 0
let expect[11] = 2
let delay = vector(12)
let vin = vector(12)
let cm = vector(12)
let cm_kicked = vector(12)
let timed_out = vector(12) * 0
let bs_before = 0

let k = 0
while k < decisions
  let start = 49u + 20u * (k - 1)
  if k = 0
    let start = 9u
  end
  meas tran t_strobe when v(strobe)=$&half rise=1 td=$&start
  meas tran t_strobe_end when v(strobe)=$&half fall=1 td=$&t_strobe
  meas tran t_phi2d when v(phi2d)=$&half rise=1 td=$&start
  let before = t_strobe - 10n
  meas tran v_held find v(vdiff) at=$&before
  meas tran cm_held find v(vsum) at=$&before
  let after = t_strobe + 50n
  meas tran cm_after find v(vsum) at=$&after
  let cm[k] = cm_held
  let cm_kicked[k] = cm_after
  meas tran bs_after find v(bs) at=$&t_strobe_end
  let held_until = t_strobe + 19.9u
  meas tran bs_held find v(bs) at=$&held_until

  * StrongARM clocked once
  * One clock pulse, armed precharged at the strobe's rise and rising again only after the
  * strobe's end, and at most one of ip and in rising.
  let fault = 0
  meas tran t_clock when v(xcomp.clock)=$&half rise=1 td=$&start
  meas tran t_reset when v(xcomp.clock)=$&clock_low fall=1 td=$&t_clock
  * meas max takes in the time point before from, which can still be on the clock's edge
  let after_reset = t_reset + 1n
  meas tran clock_again max v(xcomp.clock) from=$&after_reset to=$&held_until
  if t_clock > t_strobe_end
    let fault = 1
  end
  if clock_again > half
    let fault = 1
  end
  meas tran armed_start find v(xcomp.armed) at=$&t_strobe
  meas tran armed_min min v(xcomp.armed) from=$&t_strobe to=$&t_strobe_end
  if armed_start < half
    let fault = 1
  end
  let t_armed = 1
  if armed_min < half
    meas tran t_armed when v(xcomp.armed)=$&half fall=1 td=$&t_strobe
    meas tran t_armed_rise when v(xcomp.armed)=$&half rise=1 td=$&t_armed
    if t_armed_rise < t_strobe_end
      let fault = 1
    end
  end
  meas tran ip_peak max v(xcomp.ip) from=$&start to=$&held_until
  meas tran in_peak max v(xcomp.in) from=$&start to=$&held_until
  let ip_rose = ip_peak gt half
  let in_rose = in_peak gt half
  if ip_rose and in_rose
    let fault = 1
  end

  if expect[k] = 2
    * either sign, held to the end of the period, or a time-out at the strobe's end
    let delay[k] = t_armed - t_strobe
    if armed_min ge half
      let timed_out[k] = 1
      let delay[k] = t_strobe_end - t_strobe
    end
    if (bs_after > half) ne (bs_held > half)
      let fault = 1
    end
    let either_bs = bs_held gt half
    let bs_before = either_bs
    if k = 0
      let wake_bs = either_bs
    end
  else
    if expect[k] = bs_before
      * bs stays, so the decision is timed by armed falling through ip and q or in and qb
      let delay[k] = t_armed - t_strobe
      if armed_min ge half
        let delay[k] = 1
      end
      if (ip_rose ne expect[k]) or (in_rose eq expect[k])
        let delay[k] = 1
      end
    else
      let t_bs = 1
      meas tran t_bs when v(bs)=$&half cross=1 td=$&t_strobe
      let delay[k] = t_bs - t_strobe
      if (ip_rose ne expect[k]) or (in_rose eq expect[k])
        let delay[k] = 1
      end
    end
    if (bs_after > half) ne expect[k]
      let delay[k] = 1
    end
    if (bs_held > half) ne expect[k]
      let delay[k] = 1
    end
    let bs_before = expect[k]
  end

  * the time of a zero input is printed, and counts only as a failure
  let counted = delay[k]
  if expect[k] = 2
    let counted = 0
  end
  if fault
    let clocking_faults = clocking_faults + 1
    let counted = 1
  end

  let vin[k] = v_held
  if t_strobe_end - t_strobe < window
    let window = t_strobe_end - t_strobe
  end
  if t_phi2d - t_strobe < to_phi2d
    let to_phi2d = t_phi2d - t_strobe
  end
  if counted > worst
    let worst = counted
  end
  let k = k + 1
end

let gain = vin[3] / (0.5 * v(dvbe)[0])
let margin = (window - worst) * 1e9
let strobe_ns = window * 1e9
let strobe_to_phi2d = to_phi2d * 1e9
let wake = delay[0] * 1e9
let wake_timed_out = timed_out[0]
let low_1mv_pos = delay[1] * 1e9
let low_1mv_neg = delay[2] * 1e9
let low_half_x_pos = delay[3] * 1e9
let low_half_x_neg = delay[4] * 1e9
let low_1mv_neg_again = delay[5] * 1e9
let high_1mv_pos = delay[6] * 1e9
let high_1mv_pos_again = delay[7] * 1e9
let high_1mv_neg = delay[8] * 1e9
let high_half_x_pos = delay[9] * 1e9
let high_half_x_neg = delay[10] * 1e9
let zero_input = delay[11] * 1e9
let zero_input_timed_out = timed_out[11]
let zero_input_bs = either_bs
let vin_1mv = vin[1] * 1e3
let vin_half_x = vin[3] * 1e3
let vin_zero = vin[11] * 1e3
echo "decision_margin_ns = $&margin"
echo "strobe_ns = $&strobe_ns"
echo "strobe_to_phi2d_ns = $&strobe_to_phi2d"
echo "wake_ns = $&wake"
echo "wake_timed_out = $&wake_timed_out"
echo "wake_bs = $&wake_bs"
echo "low_1mv_pos_ns = $&low_1mv_pos"
echo "low_1mv_neg_ns = $&low_1mv_neg"
echo "low_half_x_pos_ns = $&low_half_x_pos"
echo "low_half_x_neg_ns = $&low_half_x_neg"
echo "low_1mv_neg_again_ns = $&low_1mv_neg_again"
echo "high_1mv_pos_ns = $&high_1mv_pos"
echo "high_1mv_pos_again_ns = $&high_1mv_pos_again"
echo "high_1mv_neg_ns = $&high_1mv_neg"
echo "high_half_x_pos_ns = $&high_half_x_pos"
echo "high_half_x_neg_ns = $&high_half_x_neg"
echo "zero_input_ns = $&zero_input"
echo "zero_input_timed_out = $&zero_input_timed_out"
echo "zero_input_bs = $&zero_input_bs"
echo "clocking_faults = $&clocking_faults"
echo "vin_1mv_mv = $&vin_1mv"
echo "vin_half_x_mv = $&vin_half_x"
echo "vin_zero_mv = $&vin_zero"
echo "gain_ff = $&gain"
let cm_low_mv = cm[1] * 1e3
let cm_high_mv = cm[6] * 1e3
let cm_low_kicked_mv = cm_kicked[1] * 1e3
let cm_high_kicked_mv = cm_kicked[6] * 1e3
echo "cm_low_mv = $&cm_low_mv"
echo "cm_high_mv = $&cm_high_mv"
echo "cm_low_kicked_mv = $&cm_low_kicked_mv"
echo "cm_high_kicked_mv = $&cm_high_kicked_mv"
.endc
.end
