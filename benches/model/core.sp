seaglass-therm model: VBE(T) and dVBE(T) of the core and the emitters' noise

* therm_bias and therm_core alone. Nothing else draws DC current from the bias
* lines, and the DAC is left out, whose capacitance on the emitters would lower
* their noise, so the estimate without it is on the safe side.

vsup vdda 0 {vdd}
vss vss 0 0
vpd pd 0 0

xbias vdda vss pd vbp vbpc vbn vbnc vcm sense therm_bias
xcore vdda vss pd vbn sense ve1 ve5 therm_core

* (1 + X)*ve1 - X*ve5 over dVBE, for the emitters' noise in X units; gains set below
evbe xvbe 0 ve1 0 1
edvbe xnoise xvbe ve5 0 -1

* The sweep steps 19.33 and 22.33 C from 27 C. See the core bench for why the
* iteration limits are raised.
.options itl1=500 itl2=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias and core nodes at the corner's temperature, which the int1 run takes as
* its nodeset, because at -40 C its own operating point can fail every stepping
* method
op
foreach node vbp vbpc vbn vbnc vcm sense ve1 ve5
  let value = v($node)
  echo "nodeset $node = $&value"
end
foreach node xbias.amp xbias.cmstack xbias.emit1 xbias.emit8 xbias.emit8r xbias.fold xbias.nres1 xbias.nres2
  let value = v($node)
  echo "nodeset $node = $&value"
end
foreach node xbias.nres3 xbias.pdb xbias.pres1 xbias.pres2 xbias.pres3 xbias.ptat1 xbias.ptat2 xbias.ptat3
  let value = v($node)
  echo "nodeset $node = $&value"
end
foreach node xbias.tail xbias.vbpd xcore.vbl xcore.vgc xcore.run xcore.nor1 xcore.ref1 xcore.ref2
  let value = v($node)
  echo "nodeset $node = $&value"
end
foreach node xcore.src1 xcore.src2 xcore.src3 xcore.src4 xcore.src5 xcore.src6
  let value = v($node)
  echo "nodeset $node = $&value"
end

* Emitter noise as X sees it at -40, 27 and 85 C, each from its own operating
* point: (1 + X)*ve1 - X*ve5 over dVBE, with vdda as the nominal input. option
* temp moves every device to that temperature, as a dc temp sweep does, and
* keeps the sample's mismatch. VBE and dVBE are printed so that the model can
* check them against the sweep below.
destroy all
alter @vsup[acmag] = 1
foreach celsius -40 27 85
  option temp=$celsius
  op
  let xop = v(ve1) / (v(ve5) - v(ve1))
  let gain1 = (1 + xop) / (v(ve5) - v(ve1))
  let gain5 = -xop / (v(ve5) - v(ve1))
  let vbe = v(ve1)
  let dvbe = v(ve5) - v(ve1)
  echo "at $celsius C: vbe = $&vbe"
  echo "at $celsius C: dvbe = $&dvbe"
  set gain1 = $&gain1
  set gain5 = $&gain5
  alter @evbe[gain] = $gain1
  alter @edvbe[gain] = $gain5
  noise v(xnoise) vsup dec 10 1 100meg
  setplot noise1
  let x_noise = onoise_spectrum^2
  wrdata noise_x_{$celsius}.txt x_noise
  destroy all
end

* VBE(T) and dVBE(T), with the emitter currents for the ratio's share
save v(ve1) v(ve5) @m.xcore.xmc1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmc2.msky130_fd_pr__pfet_01v8[id]
+ @m.xcore.xmc3.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmc4.msky130_fd_pr__pfet_01v8[id]
+ @m.xcore.xmc5.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmc6.msky130_fd_pr__pfet_01v8[id]
dc temp 27 85 19.333333333
let vbe = v(ve1)
let dvbe = v(ve5) - v(ve1)
let i1 = abs(@m.xcore.xmc3.msky130_fd_pr__pfet_01v8[id])
let i5 = abs(@m.xcore.xmc1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xmc2.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xcore.xmc4.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xmc5.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xcore.xmc6.msky130_fd_pr__pfet_01v8[id])
wrdata sweep_hot.txt vbe dvbe i1 i5
dc temp 27 -40 -22.333333333
let vbe = v(ve1)
let dvbe = v(ve5) - v(ve1)
let i1 = abs(@m.xcore.xmc3.msky130_fd_pr__pfet_01v8[id])
let i5 = abs(@m.xcore.xmc1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xmc2.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xcore.xmc4.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xmc5.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xcore.xmc6.msky130_fd_pr__pfet_01v8[id])
wrdata sweep_cold.txt vbe dvbe i1 i5
.endc
.end
