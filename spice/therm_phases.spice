* therm_phases
* Sign: phi1 follows clk high, phi2 clk low, strobe high for the first 56 to 120 ns of clk low.

.subckt therm_phases vdda vss pd clk phi1 phi1d phi2 phi2d strobe

* input inverters
XMci clkb clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcp clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phi1 gate and driver
XM1a phi1b clk n1a vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1b n1a feed2b n1b vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1c n1b pdb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1d phi1b clk vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1e phi1b feed2b vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1f phi1b pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1n phi1 phi1b vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1p phi1 phi1b vdda vdda sky130_fd_pr__pfet_01v8_hvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* only the clk input is sized up, because the falling phase edge must follow clk within 20 ns at ss
* drivers sized for 0.3 pF of switch gates

* phi2 gate and driver
XM2a phi2b clkb n2a vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2b n2a feed1b n2b vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2c n2b pdb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2d phi2b clkb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2e phi2b feed1b vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2f phi2b pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2n phi2 phi2b vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2p phi2 phi2b vdda vdda sky130_fd_pr__pfet_01v8_hvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* strobe window
* The strobe ends 56 ns (ff_hot) to 120 ns (ss_cold) after it rises, well after the
* slowest decision and long before phi2d resets the sums. The StrongARM is then back in
* reset, which has a single state, and the SR latch holds bs for the rest of the period.
* The ramp is held low in pd, because its gate cap toggling with the clock would
* draw about 20 nA there.
XMwn wramp clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwd wramp pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwg nw pd vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwp wramp clk nw vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-up sets the window
XMwc vss wramp vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMxn wmid wramp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxp wmid wramp vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMyn wend wmid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMyp wend wmid vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strobe
XMsa strobe clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb strobe pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMse strobe wend vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsc ns pd vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsf nt wend ns vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsd strobe clk nt vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phi1 delay line
* Starved L=16 and L=6 stages into a 210 fF gate cap give at least 80 ns a stage at ff.
* The hvt pfet at W=0.42 L=8 fails the ss model check (Pclm < 0), so the pull-up stays at L=6.
XM3n d1 phi1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3p d1 phi1 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3c vss d1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* drivers for 0.5 pF of DAC select gates
XM4n phi1d d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4p phi1d d1 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5n e1 phi1d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5p e1 phi1d vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5c vss e1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6n f1 e1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6p f1 e1 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7n feed1b f1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7p feed1b f1 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phi2 delay line
XM8n d2 phi2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8p d2 phi2 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8c vss d2 vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM9n phi2d d2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9p phi2d d2 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10n e2 phi2d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10p e2 phi2d vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10c vss e2 vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM11n f2 e2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11p f2 e2 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12n feed2b f2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12p feed2b f2 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
