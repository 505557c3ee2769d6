* therm_comp
* Sign: bs goes high when sump > sumn at the strobe rising edge, and holds until the next decision.

.subckt therm_comp vdda vss pd sump sumn strobe bs bsb

* strobe gated by pd and by armed
XMgn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgp pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMga stb strobe ga vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgb ga pdb gb vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMge gb armed vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgc stb strobe vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgd stb pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgf stb armed vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhn clock stb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhp clock stb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* armed: precharged while the strobe is low, discharged once the SR latch holds the decision
* The StrongARM is reset as soon as the SR latch agrees with it (ip with q, or in with qb),
* because a latched StrongARM left waiting for the strobe's end is where the solver jumped
* to the other state. The strobe's end stays as the time-out.
* armed has no keeper, so it can only fall while the strobe is high. A static latch here was
* flipped back by the solver just before the strobe's end, which clocked the StrongARM twice.
XMc6 armed strobe vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMc2 armed ip nc1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3 nc1 q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc4 armed in nc2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc5 nc2 qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* StrongARM latch
* sump side pulls outp low first
XMt tail clock vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip xp sump tail vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=17.16
XMin xn sumn tail vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=17.16
* 16 um2 a side for about 1 mV sigma offset, two fingers to halve the drain load
XMlp outp outn xp vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMln outn outp xn vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp outp outn vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkn outn outp vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum latch devices keep the output nodes light
XMr1 outp clock vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2 outn clock vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr3 xp clock vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr4 xn clock vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output gates, equal on both sides for equal latch loads
* stb forces ip and in low before the clock falls, so the dip that the reset puts on
* the high output (charge shared with its discharged x node) cannot set the SR latch.
XMop ip outp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMor ip stb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMos op stb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoq ip outp op vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon in outn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMot in stb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMou on stb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoo in outn on vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR latch, cleared by pd
XMs1 q in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3 q pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4 s1 pd vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs5 s2 in s1 vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs6 q qb s2 vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs7 qb ip vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs8 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs9 s3 ip vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs10 qb q s3 vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffers, 150 fF on bs
XMbn bs qb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp bs qb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcn bsb q vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp bsb q vdda vdda sky130_fd_pr__pfet_01v8_hvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
