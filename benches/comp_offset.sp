comp_offset: therm_comp input offset on the summing nodes' impedance, in X units at x1

* Supplies
vsupa vdda 0 {vdd}

* Summing nodes
* Each input is the top plate of a feed-forward cap of therm_int2 with its wire load. The cap's
* bottom plate sits on a quiet node, as on vcm in a coarse step, and 1 Mohm sets the DC level,
* so the strobe's kick stays on the node for the whole decision.
.param cm = 0.84
vcm cm_src 0 {cm}
rcm cm_src ffa 1k
xcfp sump ffa sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
xcfn sumn ffa sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
cwp sump 0 15f
cwn sumn 0 15f
vin in 0 dc 0
bsp sump_src 0 v = {cm} + v(in) / 2
bsn sumn_src 0 v = {cm} - v(in) / 2
rsp sump_src sump 1meg
rsn sumn_src sumn 1meg

* Strobe and power-down, 1 kohm source and 5 ns edges
vstrobe strobe_src 0 pwl(0 0 50n 0 55n {vdd})
rstrobe strobe_src strobe 1k
rpd 0 pd 1k

* Comparator, loaded by the DAC's select gates as in the comp bench
xcomp vdda 0 pd sump sumn strobe bs bsb therm_comp
xbsn 0 bs 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 m=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbsp vdda bs vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 m=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

bdvbe dvbe 0 v = 8.617333e-5 * (temper + 273.15) * ln(5)

.options method=gear

.control
set num_threads=1
save v(vdda) v(bs) v(dvbe)

* Bisection on the input between -15 and +15 mV
let low = -15e-3
let high = 15e-3
let step = 0
while step < 18
  let mid = (low + high) / 2
  alter vin dc = $&mid
  tran 0.1n 300n 0 2n
  meas tran supply find v(vdda) at=10n
  meas tran bs_level find v(bs) at=290n
  if bs_level > supply / 2
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end

* Offset at x1 in X units
* The feed-forward gain a = (sump - sumn) / x1 of therm_int2 at the strobe is 0.707 at tt,
* 0.723 at ss_cold and 0.681 at ff_hot (comp bench), and the lowest is taken at every corner.
let gain_ff = 0.681
let trip = (low + high) / 2
meas tran dvbe_v find v(dvbe) at=10n
let offset_x = trip / gain_ff / dvbe_v
if abs(trip) > 14.9e-3
  let offset_x = 1e3
end
let offset_mv = trip * 1e3
echo "offset_x = $&offset_x"
echo "offset_mv = $&offset_mv"
.endc
.end
