* therm_bias PTAT current source
* Sign: the opamp output amp rises when emit1 rises above emit8r, which pulls vbp down and raises the current.
.subckt therm_bias vdda vss pd vbp vbpc vbn vbnc vcm sense

* PTAT loop
* Every PMOS on vbp is the W=2 L=4 unit, because narrow and long sky130 pfets do not ratio by W/L.
XMP1 emit1 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 emit8r vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1 vss vss emit1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5 vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ6 vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ7 vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8 vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ9 vss vss emit8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* 107 kohm, VT ln 8 / 0.5 uA
XR1 emit8r ptat1 vss sky130_fd_pr__res_high_po w=0.69 l=55.9
XR2 ptat1 ptat2 vss sky130_fd_pr__res_high_po w=0.69 l=55.9
XR3 ptat2 ptat3 vss sky130_fd_pr__res_high_po w=0.69 l=55.9
XR4 ptat3 emit8 vss sky130_fd_pr__res_high_po w=0.69 l=55.9

* Emitter opamp
* lvt input pair in weak inversion (gm/ID 24 to 34) keeps the tail out of triode at ff 85 C
XMN1 fold emit1 tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2 amp emit8r tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3 fold fold vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=4 mirror load for gain
XMP4 amp fold vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.3 uA tail from the loop's own vbn

* Dominant pole, 1.3 pF
XCA amp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* Gate driver and PMOS cascode gate
* amp drives an NMOS unit, so the opamp output sits near vbn and never has to reach vbp.
XMX vbpc amp vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 vbpc pres1 vss sky130_fd_pr__res_high_po w=0.35 l=84.3
XRP2 pres1 pres2 vss sky130_fd_pr__res_high_po w=0.35 l=84.3
XRP3 pres2 pres3 vss sky130_fd_pr__res_high_po w=0.35 l=84.3
XRP4 pres3 vbpd vss sky130_fd_pr__res_high_po w=0.35 l=84.3
XMPD vbpd vbpd vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stability probe
* Every loop passes through it. The bench drives its acmag and injects current at vbp.
Vstb vbpd vbp 0

* NMOS unit and cascode gates
XMP5 vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN1 vbnc nres1 vss sky130_fd_pr__res_high_po w=0.35 l=114.4
XRN2 nres1 nres2 vss sky130_fd_pr__res_high_po w=0.35 l=114.4
XRN3 nres2 nres3 vss sky130_fd_pr__res_high_po w=0.35 l=114.4
XRN4 nres3 vbn vss sky130_fd_pr__res_high_po w=0.35 l=114.4
XMN4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Common-mode level
XMP8 cmstack vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP9 vcm vbp cmstack vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units in series, about 0.25 uA
XMN7 vcm vcm vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=20 sets VGS near 0.75 V

* Start-up
* sense stays high while vbn is dead and lifts amp through XMS3. The pull-up is two long hvt
* devices gated by pd and vbnc, so it draws a few nA once the loop runs. therm_core holds
* its mirror off while sense is high.
XMS1 kick pd vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS5 sense vbnc kick vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 sense vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS unit, overpowers the pull-up
XMS3 vdda sense amp vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 sense pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Power-down, L=1 switches for low leakage
XMI1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2 pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1 vbpd pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 vbpc pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3 vbn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4 vbnc pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD5 vcm pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD6 amp pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Emitters are clamped in pd because the lvt pair would otherwise conduct tens of nA
* from the slowly discharging emitters into the clamped amp.
XMD7 emit1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD8 emit8r pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire load estimates
Cwire_vbp vbp vss 30f
Cwire_vbpc vbpc vss 30f
Cwire_vbn vbn vss 30f
Cwire_vbnc vbnc vss 30f
Cwire_vcm vcm vss 30f

.ends
