seaglass-therm model: unit charges of therm_dac

* The dac bench's deck with a looser time step: reltol 1e-4 for 1e-5 and a step
* limit of 0.5 us for 1 us, which saves about a third of its time. Against a run
* at reltol 1e-6 no unit charge moved by more than 5 ppm at any corner, while
* reltol 1e-4 with the 1 us limit left 39 ppm on one unit at ss_cold. The array
* is the extracted one, so each sample draws the same mismatch as the dac bench.

* Every unit moves its plates once, 4 us apart, into top plates that float on
* 0 V through 1e15 ohm. Each move shifts topp and topn by its charge over the
* side's whole capacitance, and we read the shifts 3.82 us later. That is less
* than the 9.8 us that int1 integrates in the converter, so a plate that settles
* here has settled there. The integral of a held top plate's current drifted by
* 1.5 % across the units of a schematic run, so it is not used.
* q_i = C_Pi + C_Ni plus the parasitics that move with the unit, in units of the
* top plates' capacitance, which the normalisation to the dVBE mean removes.

Vdd vdda 0 {vdd}
Vss vss 0 0

* emitters through 1 kohm, on a straight line near the typical core's VBE and
* dVBE from -40 to 85 C
Bve1 ve1s 0 V = 0.70954 - 1.88574e-3 * temper
Bve5 ve5s 0 V = 0.74789 - 1.74434e-3 * temper
Rve1 ve1s ve1 1k
Rve5 ve5s ve5 1k

* top plates near 0 V, where the stored waveforms keep their precision
Vtop tops 0 0
Rtopp tops topp 1e15
Rtopn tops topn 1e15

* select drive: a falls and b rises at t, 5 ns edges through 1 kohm
.subckt dac_drive a b t=0
Va as 0 PWL(0 {vdd} {t} {vdd} {t + 5n} 0)
Vb bs 0 PWL(0 0 {t} 0 {t + 5n} {vdd})
Ra as a 1k
Rb bs b 1k
.ends

Xd0 a0 b0 dac_drive t=0.2u
Xd1 a1 b1 dac_drive t=4.2u
Xd2 a2 b2 dac_drive t=8.2u
Xd3 a3 b3 dac_drive t=12.2u
Xd4 a4 b4 dac_drive t=16.2u
Xd5 a5 b5 dac_drive t=20.2u
Xd6 a6 b6 dac_drive t=24.2u
Xd7 a7 b7 dac_drive t=28.2u
Xd8 a8 b8 dac_drive t=32.2u
Xd9 a9 b9 dac_drive t=36.2u
Xd10 a10 b10 dac_drive t=40.2u
Xd11 a11 b11 dac_drive t=44.2u
Xd12 a12 b12 dac_drive t=48.2u
Xd13 a13 b13 dac_drive t=52.2u
Xd14 a14 b14 dac_drive t=56.2u
Xd15 a15 b15 dac_drive t=60.2u
Xd16 a16 b16 dac_drive t=64.2u
Xd17 a17 b17 dac_drive t=68.2u
Xd18 a18 b18 dac_drive t=72.2u
Xd19 a19 b19 dac_drive t=76.2u
Xd20 a20 b20 dac_drive t=80.2u
Xd21 a21 b21 dac_drive t=84.2u
Xd22 a22 b22 dac_drive t=88.2u
Xd23 a23 b23 dac_drive t=92.2u
Xd24 a24 b24 dac_drive t=96.2u
Xd25 a25 b25 dac_drive t=100.2u
Xd26 a26 b26 dac_drive t=104.2u
Xd27 a27 b27 dac_drive t=108.2u
Xd28 a28 b28 dac_drive t=112.2u
Xd29 a29 b29 dac_drive t=116.2u
Xd30 a30 b30 dac_drive t=120.2u

xdac vdda vss ve1 ve5 topp topn a0 b0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17
+ a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13
+ b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 therm_dac

.options method=gear reltol=1e-4 vntol=1e-9

.control
set num_threads=1
tran 10n 124.2u 0 0.5u
* values on the 10 ns grid: unit k moves at 0.2 us + k * 4 us
linearize v(topp) v(topn) v(ve1) v(ve5)
let vbe = v(ve1)[0]
let dvbe = v(ve5)[0] - v(ve1)[0]
let unit = 0
while unit < 31
  let before = 18 + 400 * unit
  let after = before + 382
  let shift = (v(topn)[after] - v(topn)[before]) - (v(topp)[after] - v(topp)[before])
  * unit 0 moves its P plate from ve1 to vss and its N plate back
  if unit = 0
    let q = 1e9 * shift / vbe
  else
    let q = -1e9 * shift / dvbe
  end
  * in ppb, because echo keeps six digits
  set name = $&unit
  echo q{$name}_ppb = $&q
  let unit = unit + 1
end
.endc

.end
