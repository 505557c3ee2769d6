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
* Alternating signs make bs flip at every decision: 1 mV at the sums, then 0.5 X units,
* at the low and then the high common mode.
bdvbe dvbe 0 v = 8.617333e-5 * (temper + 273.15) * ln(5)
vsmall small 0 pwl(0 0 25u 0 25.01u 1 45u 1 45.01u -1 65u -1 65.01u 0 105u 0 105.01u 1
+ 125u 1 125.01u -1 145u -1 145.01u 0)
vlarge large 0 pwl(0 -1 25u -1 25.01u 0 65u 0 65.01u 1 85u 1 85.01u -1 105u -1 105.01u 0
+ 145u 0 145.01u 1 165u 1 165.01u -1)
bx1 x1 0 v = v(small) * 1m / {gain_ff} + v(large) * 0.5 * v(dvbe)
vo1cm o1cm 0 pwl(0 {o1_cm_low_sum} 111u {o1_cm_low_sum} 112u {o1_cm_high_sum})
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

tran 1n 211u 0 200n
let vdiff = v(sump) - v(sumn)
let vsum = (v(sump) + v(sumn)) / 2
meas tran supply find v(vdda) at=1u
let half = supply / 2
let worst = 0
let window = 1
let to_phi2d = 1

* eight decisions, the first at the strobe of 50 us, with the bs expected at the
* strobe's end and still at the end of the period
let expect = vector(8)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let expect[4] = 1
let expect[5] = 0
let expect[6] = 1
let expect[7] = 0
let delay = vector(8)
let vin = vector(8)
let cm = vector(8)
let cm_kicked = vector(8)

let k = 0
while k < 8
  let start = 49u + 20u * k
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
  let t_bs = 1
  meas tran t_bs when v(bs)=$&half cross=1 td=$&t_strobe
  let delay[k] = t_bs - t_strobe
  if (bs_after > half) ne expect[k]
    let delay[k] = 1
  end
  if (bs_held > half) ne expect[k]
    let delay[k] = 1
  end
  let vin[k] = v_held
  if t_strobe_end - t_strobe < window
    let window = t_strobe_end - t_strobe
  end
  if t_phi2d - t_strobe < to_phi2d
    let to_phi2d = t_phi2d - t_strobe
  end
  if delay[k] > worst
    let worst = delay[k]
  end
  let k = k + 1
end

let gain = vin[2] / (0.5 * v(dvbe)[0])
let margin = (window - worst) * 1e9
let strobe_ns = window * 1e9
let strobe_to_phi2d = to_phi2d * 1e9
let low_1mv_pos = delay[0] * 1e9
let low_1mv_neg = delay[1] * 1e9
let low_half_x_pos = delay[2] * 1e9
let low_half_x_neg = delay[3] * 1e9
let high_1mv_pos = delay[4] * 1e9
let high_1mv_neg = delay[5] * 1e9
let high_half_x_pos = delay[6] * 1e9
let high_half_x_neg = delay[7] * 1e9
let vin_1mv = vin[0] * 1e3
let vin_half_x = vin[2] * 1e3
echo "decision_margin_ns = $&margin"
echo "strobe_ns = $&strobe_ns"
echo "strobe_to_phi2d_ns = $&strobe_to_phi2d"
echo "low_1mv_pos_ns = $&low_1mv_pos"
echo "low_1mv_neg_ns = $&low_1mv_neg"
echo "low_half_x_pos_ns = $&low_half_x_pos"
echo "low_half_x_neg_ns = $&low_half_x_neg"
echo "high_1mv_pos_ns = $&high_1mv_pos"
echo "high_1mv_neg_ns = $&high_1mv_neg"
echo "high_half_x_pos_ns = $&high_half_x_pos"
echo "high_half_x_neg_ns = $&high_half_x_neg"
echo "vin_1mv_mv = $&vin_1mv"
echo "vin_half_x_mv = $&vin_half_x"
echo "gain_ff = $&gain"
let cm_low_mv = cm[0] * 1e3
let cm_high_mv = cm[4] * 1e3
let cm_low_kicked_mv = cm_kicked[0] * 1e3
let cm_high_kicked_mv = cm_kicked[4] * 1e3
echo "cm_low_mv = $&cm_low_mv"
echo "cm_high_mv = $&cm_high_mv"
echo "cm_low_kicked_mv = $&cm_low_kicked_mv"
echo "cm_high_kicked_mv = $&cm_high_kicked_mv"
.endc
.end
