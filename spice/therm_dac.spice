* therm_dac capacitor array and bottom-plate switches (drawn by layout/therm_dac.py)
* Sign: each phi2d rise puts 2C(k*dVBE - VBE) on topp minus topn, k selected units.
* a_i is low and b_i high while unit i moves its plates; the select gates are in therm_dac_sel.

* one unit, P and N halves
.subckt therm_dac_unit vdda vss ve1 ve5 topp topn a b

* P half: idle on ve1, selected on ve5
XMs1n platep a ve1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1p platep b ve1 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2n platep b ve5 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2p platep a ve5 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCp topp platep sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75

* N half: idle on ve5, selected on ve1
XMs3n platen a ve5 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3p platen b ve5 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4n platen b ve1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4p platen a ve1 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCn topn platen sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
* minimum switches: the plates have the whole phase to settle
* The NMOS are lvt because at ss_cold the emitters sit near 0.8 V, where a
* standard NMOS is barely on (6 Mohm) and the PMOS is off. The lvt device gives
* 160 kohm there, so every plate settles within the phase across mismatch.

.ends

.subckt therm_dac vdda vss ve1 ve5 topp topn a0 b0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13
+ a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 b1 b2 b3 b4 b5 b6 b7 b8 b9
+ b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30

* VBE unit, always selected: P plate ve1 to vss, N plate vss to ve1
XMs1n plate0p a0 ve1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1p plate0p b0 ve1 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2n plate0p b0 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCp0 topp plate0p sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XMs3n plate0n a0 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4n plate0n b0 ve1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4p plate0n a0 ve1 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCn0 topn plate0n sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75

* dVBE units 1 to 28, guard units 29 and 30
Xu1 vdda vss ve1 ve5 topp topn a1 b1 therm_dac_unit
Xu2 vdda vss ve1 ve5 topp topn a2 b2 therm_dac_unit
Xu3 vdda vss ve1 ve5 topp topn a3 b3 therm_dac_unit
Xu4 vdda vss ve1 ve5 topp topn a4 b4 therm_dac_unit
Xu5 vdda vss ve1 ve5 topp topn a5 b5 therm_dac_unit
Xu6 vdda vss ve1 ve5 topp topn a6 b6 therm_dac_unit
Xu7 vdda vss ve1 ve5 topp topn a7 b7 therm_dac_unit
Xu8 vdda vss ve1 ve5 topp topn a8 b8 therm_dac_unit
Xu9 vdda vss ve1 ve5 topp topn a9 b9 therm_dac_unit
Xu10 vdda vss ve1 ve5 topp topn a10 b10 therm_dac_unit
Xu11 vdda vss ve1 ve5 topp topn a11 b11 therm_dac_unit
Xu12 vdda vss ve1 ve5 topp topn a12 b12 therm_dac_unit
Xu13 vdda vss ve1 ve5 topp topn a13 b13 therm_dac_unit
Xu14 vdda vss ve1 ve5 topp topn a14 b14 therm_dac_unit
Xu15 vdda vss ve1 ve5 topp topn a15 b15 therm_dac_unit
Xu16 vdda vss ve1 ve5 topp topn a16 b16 therm_dac_unit
Xu17 vdda vss ve1 ve5 topp topn a17 b17 therm_dac_unit
Xu18 vdda vss ve1 ve5 topp topn a18 b18 therm_dac_unit
Xu19 vdda vss ve1 ve5 topp topn a19 b19 therm_dac_unit
Xu20 vdda vss ve1 ve5 topp topn a20 b20 therm_dac_unit
Xu21 vdda vss ve1 ve5 topp topn a21 b21 therm_dac_unit
Xu22 vdda vss ve1 ve5 topp topn a22 b22 therm_dac_unit
Xu23 vdda vss ve1 ve5 topp topn a23 b23 therm_dac_unit
Xu24 vdda vss ve1 ve5 topp topn a24 b24 therm_dac_unit
Xu25 vdda vss ve1 ve5 topp topn a25 b25 therm_dac_unit
Xu26 vdda vss ve1 ve5 topp topn a26 b26 therm_dac_unit
Xu27 vdda vss ve1 ve5 topp topn a27 b27 therm_dac_unit
Xu28 vdda vss ve1 ve5 topp topn a28 b28 therm_dac_unit
Xu29 vdda vss ve1 ve5 topp topn a29 b29 therm_dac_unit
Xu30 vdda vss ve1 ve5 topp topn a30 b30 therm_dac_unit
.ends
