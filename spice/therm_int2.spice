* therm_int2 second integrator and summing network
* Sign: o2p - o2n rises by the o1p - o1n sampled in phi2, once per phi1, and
* sump - sumn = (o2p - o2n) + (o1p - o1n) at the end of phi1, held until phi2d.

.subckt therm_int2 vdda vss pd vbn vbnc vbp vbpc vcm o1p o1n sump sumn phi1 phi2 phi1d phi2d
+ rst bypass init

* stability probes, 0 V and 0 A in operation
vprobe_p vgp gp dc 0
vprobe_n vgn gn dc 0
vprobe_cm vcmfb tailg dc 0
iprobe_p vss gp dc 0
iprobe_n vss gn dc 0
iprobe_cm vss tailg dc 0

* operating point pins, open in operation
* o2, the virtual grounds and vcmfb have no DC path through the caps. For AC the
* bench raises lpin_* to 1e12 H, drops rpin_* to 1 ohm and sets vpin_* to values
* from a clocked transient. The inductors stay at 1 nH in transients, because
* 1e12 H there stalls the time step.
lpin_op o2p pin_op 1n
rpin_op pin_op qpin_op 1e15
vpin_op qpin_op vss dc 0
lpin_on o2n pin_on 1n
rpin_on pin_on qpin_on 1e15
vpin_on qpin_on vss dc 0
lpin_gp vgp pin_gp 1n
rpin_gp pin_gp qpin_gp 1e15
vpin_gp qpin_gp vss dc 0
lpin_gn vgn pin_gn 1n
rpin_gn pin_gn qpin_gn 1e15
vpin_gn qpin_gn vss dc 0
lpin_cm vcmfb pin_cm 1n
rpin_cm pin_cm qpin_cm 1e15
vpin_cm qpin_cm vss dc 0

* telescopic core, one unit a side
XM1 dp gp tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID about 25 at 0.5 uA, noise is shaped by int1
XM2 dn gn tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched pair
XM3 o2p gc dp vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, same density as the gate diode
XM4 o2n gc dn vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5P o2p vbpc sp vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XM5N o2n vbpc sn vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7P sp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, tracks vbp
XM7N sn vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9a tail tailg vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three vbn units (1.5 uA) under CMFB control
XM9b tail tailg vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9c tail tailg vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate, tracks the tail node
* The branch current returns through the tail, so the pair gets 1 uA.
XM10 bq vbp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source
XM11 gc vbpc bq vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XM12 gc gc gt vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, equal to one cascode
XM13 gt gc tail vss sky130_fd_pr__nfet_01v8 W=1 L=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, long for 0.2 V drop

* local complements and feed-forward gate
XM14 phi2b phi2 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM16 phi2db phi2d vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 phi2db phi2d vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM20 bypassb bypass vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 bypassb bypass vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM22 ffonb phi1d vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of phi1d and bypassb
XM23 ffonb bypassb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 ffonb phi1d nand vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 nand bypassb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 ffon ffonb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM27 ffon ffonb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integrating capacitors, one unit (Cs2/Ci2 = 1), top plate on the input
XCIP vgp o2p sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCIN vgn o2n sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75

* sampling capacitors, one unit
XCSP csbp csap sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCSN csbn csan sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75

* feed-forward capacitors, top plate is the summing node
XCFP sump ffap sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCFN sumn ffan sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75

* phi2 sampling of x1, bottom plates released last at phi2d
XS1P csap phi2d o1p vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1PP csap phi2db o1p vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1N csan phi2d o1n vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1NP csan phi2db o1n vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3P csbp phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3N csbn phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The feed-forward caps take the opposite side of x1, so the stacked sum adds x1 and x2.
XS5P ffap phi2d o1n vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5PP ffap phi2db o1n vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5N ffan phi2d o1p vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5NP ffan phi2db o1p vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The sums are reset at phi2d, after the strobe has fallen, so the comparator is
* back in reset while they move.
XS6P sump phi2d vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6N sumn phi2d vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phi1 integration
XS2P csap phi1d vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2N csan phi1d vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4P csbp phi1 vgp vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4N csbn phi1 vgn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phi1 summing, stacked on o2
* In bypass the caps stack on vcm instead, which keeps OTA2's offset out of the coarse steps.
XS7P ffap ffon o2p vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS7PP ffap ffonb o2p vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS7N ffan ffon o2n vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS7NP ffan ffonb o2n vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS8P ffap phi1d bp vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS9P bp bypass vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS8N ffan phi1d bn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS9N bn bypass vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Ci2 shorted in reset (rst and phi1), bypass and init
XS10P o2p rst rp vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS11P rp phi1 vgp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS12P o2p bypass vgp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS13P o2p init vgp vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS10N o2n rst rn vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS11N rn phi1 vgn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS12N o2n bypass vgn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS13N o2n init vgn vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs to vcm in init, so the CMFB caps start at their target
XS23P o2p init vcm vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS23N o2n init vcm vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs and sums to vss in pd
XS14P o2p pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS14N o2n pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS15P sump pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS15N sumn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switched-capacitor CMFB: sample vcm and vbn in phi1, share in phi2
XCCP vcmfb o2p sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCN vcmfb o2n sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCMP mbp map sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCMN mbn man sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XS16P map phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS17P mbp phi1 vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS18P map phi2 o2p vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS18PP map phi2b o2p vdda sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS19P mbp phi2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS16N man phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS17N mbn phi1 vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS18N man phi2 o2n vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS18NP man phi2b o2n vdda sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS19N mbn phi2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CMFB preset in init, tail and cascode gates off in pd
XS20 vcmfb init vbn vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS21 vcmfb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS22 gc pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
CWGP vgp vss 5f
CWGN vgn vss 5f
CWOP o2p vss 15f
CWON o2n vss 15f
CWSP sump vss 15f
CWSN sumn vss 15f

.ends therm_int2
