* therm_core bipolar core
* Sign: ve5 sits dVBE above ve1, and both fall with temperature.
.subckt therm_core vdda vss pd vbn sense ve1 ve5

* Unit sources
* Each unit is three W=10 L=20 devices in series (L=60 in all, the kit's bins stop at L=20).
* The vth0 mismatch slope of pfet_01v8 is 5.86 mV um in every bin, so a unit draws
* 0.24 mV of sigma(Vt), and at gm/ID of 6.3 (tt) to 8.8 (ss, -40 C) the 1:5 ratio
* keeps about 0.2 % of current error (1 sigma), against 1.9 % with the W=2 L=4 unit.
* The gates sit on the local node vbl and not on the bias's vbp, because 24 pF of gate
* on vbp would put a slow pole in the PTAT loop.
* Placement: a 3 x 3 array of stacks with the ve1 unit in the middle, the two reference
* stacks above and below it, and the five ve5 units and a dummy in the corners and sides.
XMU1A mu1a vbl vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU1B mu1b vbl mu1a vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU1C src1 vbl mu1b vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU2A mu2a vbl vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU2B mu2b vbl mu2a vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU2C src2 vbl mu2b vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU3A mu3a vbl vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU3B mu3b vbl mu3a vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU3C src3 vbl mu3b vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU4A mu4a vbl vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU4B mu4b vbl mu4a vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU4C src4 vbl mu4b vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU5A mu5a vbl vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU5B mu5b vbl mu5a vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU5C src5 vbl mu5b vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU6A mu6a vbl vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU6B mu6b vbl mu6a vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU6C src6 vbl mu6b vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cascodes
* The gates sit on vgc, which is vss while the core runs, so each source node rests one VSG
* (1.06 to 1.27 V) above vss. That leaves the stacks 0.19 V above VDSAT at ss_cold,
* more than a gate on the bias's vbpc would. vgc goes to vdda in pd and while the bias
* starts, and the cascodes then cut the units off.
XMC1 ve5 vgc src1 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 ve5 vgc src2 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 ve1 vgc src3 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 ve5 vgc src4 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5 ve5 vgc src5 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC6 ve5 vgc src6 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Local mirror reference
* Two reference stacks and their cascodes feed vbl against two NMOS units on vbn, so the
* reference copies the bias current at the same VDS as the units. Two of them halve the
* settling time constant of vbl (about 3.5 us) for 1 uA more.
XMR1A mr1a vbl vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR1B mr1b vbl mr1a vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR1C ref1 vbl mr1b vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2A mr2a vbl vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2B mr2b vbl mr2a vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2C ref2 vbl mr2b vdda sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRC1 vbl vgc ref1 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRC2 vbl vgc ref2 vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 vbl vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the bias's NMOS unit
XMN2 vbl vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down and start-up
* vgc is high in pd and while the bias's sense is high, and it then parks vbl at vss. Once
* the bias runs, vbl rises on the full current of the reference stacks. Parked at vdda, or
* left to follow vdda up a supply ramp, vbl would have to fall 1.3 V on the 1 uA of the
* sinks, which takes over 30 us.
XMG1 nor1 pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMG2 run sense nor1 vdda sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMG3 run pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG4 run sense vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG5 vgc run vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMG6 vgc run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK0 vbl vgc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK1 ve1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK5 ve5 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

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

* Wire load estimates
Cwire_ve1 ve1 vss 30f
Cwire_ve5 ve5 vss 30f
Cwire_vbl vbl vss 30f
Cwire_vgc vgc vss 30f
Cwire_sense sense vss 30f

.ends
