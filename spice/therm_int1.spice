* therm_int1 first integrator
* Sign: topp up -> o1p down. A DAC charge of -C*(VBE - k*dVBE) into topp
* (and the opposite into topn) raises o1p - o1n by 0.5*(VBE - k*dVBE).

.subckt therm_int1 vdda vss pd vbn vbnc vbp vbpc vcm topp topn o1p o1n phi1 phi2 rst init

* stability probes, 0 V and 0 A in operation
* The benches drive their AC magnitudes (voltage and current injection at
* the input gates and at the tail gate) and shift vprobe_cm to pin the gate.
vprobe_p topp gp dc 0
vprobe_n topn gn dc 0
vprobe_cm vcmfb tailg dc 0
iprobe_p vss gp dc 0
iprobe_n vss gn dc 0
iprobe_cm vss tailg dc 0

* telescopic core
XM1 dp gp tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for tail headroom, weak inversion at 1.5 uA, L=1 for offset and ro
XM2 dn gn tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched pair
XM3 o1p gc dp vss sky130_fd_pr__nfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, L=2 for gain, about the density of the bias diode
XM4 o1n gc dn vss sky130_fd_pr__nfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5Pa o1p vbpc sp vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode, puts the load drain 0.25 V below vdda
XM5Pb o1p vbpc sp vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5Pc o1p vbpc sp vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5Na o1n vbpc sn vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5Nb o1n vbpc sn vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5Nc o1n vbpc sn vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7Pa sp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three 0.5 uA units a side, unit geometry so they track vbp
XM7Pb sp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7Pc sp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7Na sn vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7Nb sn vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7Nc sn vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9a tail tailg vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ seven vbn units (3.5 uA) under CMFB control
XM9b tail tailg vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9c tail tailg vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9d tail tailg vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9e tail tailg vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9f tail tailg vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9g tail tailg vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate, tracks the tail node
* The branch current returns through the tail, so the pair still gets 3 uA.
* The triode device sets the input pair's VDS to about 0.2 V.
XM10 bq vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
XM11 gc vbpc bq vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XM12 gc gc gt vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, one third of the cascode
XM13 gt gc tail vss sky130_fd_pr__nfet_01v8 W=1 L=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, long for 0.2 V drop

* local complements
XM14 phi2b phi2 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM16 pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integrating capacitors, top plate on the input
XCP1 topp cip sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCP2 topp cip sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCP3 topp cip sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCP4 topp cip sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCN1 topn cin sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCN2 topn cin sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCN3 topn cin sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCN4 topn cin sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75

* phi1 unity gain
* lvt devices because a plain nfet at vcm has almost no overdrive at 1.62 V, -40 C.
XS1P o1p phi1 topp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1N o1n phi1 topn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phi2 integrate, full swing at o1
XS2P cip phi2 o1p vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, its charge injection shows up as integrator leak
XS2PP cip phi2b o1p vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2N cin phi2 o1n vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2NP cin phi2b o1n vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset in phi1 (rst and phi1 in series), hold in init
XS3P cip rst rp vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4P rp phi1 topp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5P cip init topp vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3N cin rst rn vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4N rn phi1 topn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5N cin init topn vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs to vcm in init, to vss in pd
XS6P o1p init ip vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7P ip pdb vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6N o1n init in vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7N in pdb vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8P o1p pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS8N o1n pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switched-capacitor CMFB: sample vcm and vbn in phi1, share in phi2
XCCP vcmfb o1p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCN vcmfb o1n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCSP sbp sap sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCSN sbn san sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XS9P sap phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS10P sbp phi1 vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS11P sap phi2 o1p vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS11PP sap phi2b o1p vdda sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS12P sbp phi2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS9N san phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS10N sbn phi1 vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS11N san phi2 o1n vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS11NP san phi2b o1n vdda sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS12N sbn phi2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CMFB preset in init, tail and cascode gates off in pd
XS13 vcmfb init vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS14 vcmfb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS15 gc pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
CWTP topp vss 15f
CWTN topn vss 15f
CWOP o1p vss 15f
CWON o1n vss 15f

.ends therm_int1
