* therm_core bipolar core
* Sign: ve5 sits dVBE above ve1, and both fall with temperature.
.subckt therm_core vdda vss pd vbp vbpc ve1 ve5

* Unit sources, the shared W=2 L=4 unit
* Row order 5 5 1 5 5 5 with a dummy at each end. Six units cannot centre the single one
* exactly, so it sits 0.6 pitch off the centroid of the other five.
XMU1 src1 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2 src2 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3 src3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4 src4 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU5 src5 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU6 src6 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascodes, the shared W=2 L=1 unit
XMC1 ve5 vbpc src1 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 ve5 vbpc src2 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 ve1 vbpc src3 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 ve5 vbpc src4 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5 ve5 vbpc src5 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC6 ve5 vbpc src6 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Emitters
XQ1 vss vss ve1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5 vss vss ve5 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Emitter decoupling
* 4 pF on ve1 fits 14 time constants of its 52 kohm emitter resistance into 4 us at ss_cold.
* ve5 has a fifth of that resistance, so 6 pF there holds a full-scale DAC kick near 30 mV.
XC11 ve1 vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC12 ve1 vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC13 ve1 vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC14 ve1 vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC51 ve5 vss sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25
XC52 ve5 vss sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25
XC53 ve5 vss sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25
XC54 ve5 vss sky130_fd_pr__cap_mim_m3_1 W=27.25 L=27.25

* Power-down clamps, L=1 for low leakage
XMK1 ve1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK5 ve5 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire load estimates
Cwire_ve1 ve1 vss 30f
Cwire_ve5 ve5 vss 30f

.ends
