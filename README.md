# seaglass-therm

seaglass-therm is a temperature-to-digital converter macro for a passive RFID tag on SKY130, running from 1.62 to 1.98 V over −40 to 85 °C. It converts the ratio X = VBE/ΔVBE of two substrate PNPs biased at 1:5 with a zoom ADC. A five-step SAR coarse conversion finds n = floor(X), and a second-order incremental delta-sigma loop then resolves X between n − 1 and n + 2. The host turns X into temperature with T = A·α/(X + α) + B, trimming A once per part at 27 °C. The macro has a power-down pin and wakes to a running conversion within 100 µs.

Every analog block is hand-written SPICE at transistor level on the kit's devices, and the control logic is SystemVerilog, cosimulated in ngspice through d_cosim and Verilator.

## Block diagram

```
 clk ──► therm_phases ──► phi1 phi1d phi2 phi2d strobe ─────────────────────────┐
 pd ───► every analog block, and therm_ctrl's asynchronous clear                 │
 therm_bias ── vbp vbpc vbn vbnc vcm ──► core, int1, int2                        │
 therm_core ── ve1 ve5 ──► therm_dac ── topp topn ──► therm_int1 ── o1p o1n ──► therm_int2 ── sump sumn ──► therm_comp ── bs
                               ▲ lo[30:1] hi[30:1]        ▲ rst1 init              ▲ rst2 bypass init                  │
                               └──────────── therm_ctrl (SystemVerilog, on vddd) ◄─────────────────────────────────────┘
                                              coarse[4:0] bit_out bit_valid busy done range_err ──► host
```

| Cell | File | What it is |
|---|---|---|
| therm_bias | spice/therm_bias.spice | ΔVBE/R PTAT source (PNPs 1:8, res_high_po) with an NMOS-input opamp, start-up and power-down; 0.5 µA unit at tt |
| therm_core | spice/therm_core.spice | two pnp_05v5 W3p40L3p40 fed by six matched cascoded 0.5 µA sources (1 to ve1, 5 to ve5), with decoupling |
| therm_dac | spice/therm_dac.spice | 62 cap_mim_m3_1 units of 120 fF with transmission-gate bottom-plate switches |
| therm_dac_sel | spice/therm_dac_sel.spice | per-unit select gates of the DAC, a_i = !(phi2d & (lo_i \| (hi_i & bs))) and its complement b_i |
| therm_int1 | spice/therm_int1.spice | telescopic OTA with SC CMFB as a correlated-double-sampling integrator, Cint of four units a side |
| therm_int2 | spice/therm_int2.spice | half-current OTA integrator and the feed-forward network that puts x1 + x2 on the comparator |
| therm_comp | spice/therm_comp.spice | StrongARM latch and SR latch that holds bs for a period, reset low in power-down |
| therm_phases | spice/therm_phases.spice | non-overlapping four-phase generator and comparator strobe |
| therm_analog | spice/therm_analog.spice | ties the cells together with the controller's output stage on vddd (used by the benches, not a sign-off cell) |
| therm_ctrl | rtl/therm_ctrl.sv | wake synchroniser, SAR, fine sequencing |
| decoder | seaglass_therm/decoder.py | X and temperature from the coarse code and the bitstream (product code) |

## Operation

One 20 µs period of the 50 kHz clock is one cycle. The clock is high in phi1, when int1 auto-zeroes, and low in phi2, when the DAC's selected bottom plates move and int1 integrates 0.5·(VBE − k·ΔVBE). At the end of phi2, int2 samples x1 and its feed-forward capacitors hold it, so the comparator, strobed at the falling clock edge, sees x1 + x2. bs is held for a whole period and selects the DAC's hi units directly, so unit i is moved when lo_i or (hi_i and bs).

After pd falls, init leaves a four-flop synchroniser, so the first SAR step starts 60 to 80 µs after the release, whatever its phase. Each of the five SAR steps takes three cycles: int1 is reset and integrates trial k in the first, integrates it again in the second, and the comparator decides on the held x1 in the third. Two integrations double the signal against OTA1's offset at o1 and the comparator's offset, which are what limit the coarse decision. The fine conversion then runs for fine_cycles cycles with lo = n − 1 and hi = n + 2, and hands out one bit a cycle. The host decodes

X = n − 1 + 3·Σ w_j·bit_j, with w_j = (N − j + 1) / (N(N + 1)/2)

for N fine bits, the first bit weighing most, and converts X with α = 15.20, A = 642.13 K and B = −289.00 °C (seaglass_therm/constants.py, fitted from the typical VBE(T) sweep of therm_bias and therm_core with a residual of 0.03 °C). An error δX is worth δT = δX·A·α/(X + α)², about 10 °C per unit of X at 27 °C.

| Controller port | Direction | Meaning |
|---|---|---|
| clk, pd | in | 50 kHz clock; power-down, which clears the controller asynchronously |
| bs | in | comparator decision |
| fine_cycles[10:0] | in | number of fine cycles N |
| lo[30:1], hi[30:1] | out | thermometer codes of the DAC units, clamped to 0..30 |
| rst1, rst2 | out | integrator resets, acting in phi1 of the cycle |
| bypass | out | coarse steps: int2 held at zero, comparator sees x1 alone |
| init | out | wake sequence: both integrators held in reset |
| coarse[4:0] | out | n from the SAR |
| bit_out, bit_valid | out | one fine bit a cycle |
| busy, done | out | conversion running, conversion finished |
| range_err | out | n outside 8..28 |

## Results

All figures below come from the schematic (no block is drawn yet), each from `signoff sim signoff/seaglass_therm.toml BENCH --corner CORNER` with the bench and corner named in the table. Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C) and ff_hot (ff, 1.98 V, 85 °C). Rows of the specification that need the model, the logic's bench, the reset test, the flow or the DAC layout are not built yet and stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| conversion_typical: X error from code and bitstream, °C | ≤ 0.3 | 0.0055 | n/a | n/a | conversion |
| conversion: X error, °C | ≤ 0.3 | 0.0055 | 0.0098 | 0.0048 | conversion |
| wake_up, µs | ≤ 100 | 79.9 | 79.9 | 79.9 | conversion |
| powerdown_current on vdda, nA | ≤ 100 at ff_hot | 1.68 | 1.35 | 2.98 | conversion |
| active_current on vdda, µA | ≤ 25 at tt | 10.77 | 7.06 | 15.03 | conversion |
| ota1_phase_margin, ° | ≥ 60 | 89.6 | 102.2 | 89.6 | ota1 |
| ota1_cm_phase_margin, ° | ≥ 45 | 92.0 | 110.1 | 91.3 | ota1 |
| ota2_phase_margin, ° | ≥ 45 | 79.6 | 80.7 | 78.8 | ota2 |
| ota2_cm_phase_margin, ° | ≥ 45 | 77.1 | 75.0 | 78.7 | ota2 |
| bias_phase_margin, ° | ≥ 45 | 63.6 | 69.0 | 60.3 | bias |
| bias_startup, µs | ≤ 50 | 11.7 | 14.6 | 10.2 | bias |
| early_release_first_step (project row), µs | 60 to 80 | 60.1 | 60.1 | 60.1 | early_release |
| early_release_coarse (project row), n − floor(X) | −1 to +1 | 0 | **+2, missed** | 0 | early_release |
| emitters_settled (project row): ve1 and ve5 within 0.1 % after pd release, µs | ≤ 60 | 4.4 | 10.2 | 3.6 | bias |

The miss at ss_cold is a comparator that has not resolved an 8 mV input when the summing nodes are reset at phi2d, about 400 ns after the strobe; it is described in doc/notes.md and stands in signoff/pending.

Figures printed for information by the same runs:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| X from code and bitstream (x_code) | 15.690 | 23.989 | 10.887 | conversion |
| coarse_error, n − floor(X) (X = 23.99 at ss_cold, so n = 24 is within the guard range) | 0 | +1 | 0 | conversion |
| int1 peak swing, mV differential | 74.5 | 66.1 | 86.4 | conversion |
| int2 peak swing, mV differential | 138.8 | 201.8 | 157.5 | conversion |
| bs in power-down, V | 0.000 | 0.000 | 0.000 | conversion |
| OTA1 DC gain, dB | 77.1 | 75.7 | 71.3 | ota1 |
| OTA2 DC gain, dB | 76.4 | 74.6 | 73.3 | ota2 |
| output common mode at the AC operating point, mV (ota1 / ota2) | 769 / 783 | 770 / 779 | 771 / 792 | ota1, ota2 |
| least VDS − VDSAT in the PTAT loop, mV | 131.7 | 119.9 | 50.9 | bias |
| PTAT unit current, µA | 0.502 | 0.327 | 0.699 | bias |

The macro holds 832 MOSFETs (limit 1200), counted through the hierarchy of therm_analog by tests/test_netlist.py: therm_dac 548, therm_int2 78, therm_int1 62, therm_phases 48, therm_comp 37, therm_bias 29, therm_core 14 and the controller's four vddd output buffers 16.

The conversion transient (2.33 ms, 100 fine cycles) took 12 min 45 s at tt, 13 min 20 s at ss_cold and 13 min 10 s at ff_hot, timed by `time signoff sim signoff/seaglass_therm.toml conversion --corner CORNER` with the three corners and three early_release runs sharing the 8 cores. A 2.44 ms version of the same deck took 11 min 9 s at tt with two other runs beside it. Both are over the budget of 10 min a corner. The settings that were tried are in doc/notes.md, and the item stands in signoff/pending. A whole CI run (`.ci/run`) took about 20 min, with signoff running the corners side by side.

## Benches

| Bench | Deck | What it runs and prints |
|---|---|---|
| bias | benches/bias.sp | therm_bias with therm_core and stand-in loads: start-up from a 10 µs supply ramp and from a pd release (start_us), loop gain of the PTAT opamp by double injection at an in-cell probe (pm_deg), least VDS − VDSAT in the loop (headroom_mv), emitter settling after release (ve_settle_us) |
| ota1, ota2 | benches/ota1.sp, benches/ota2.sp | the integrator with the real bias, DAC and next stage, clocked; the state at the end of phi1 and of phi2 is pinned and carried into AC, where the differential and common-mode loops are broken at in-cell probes (pm_diff_deg, pm_cm_deg, gain_db, vocm_mv) |
| conversion | benches/conversion.sp | the whole macro (benches/macro_harness.spice) with the cosimulated controller: power-down with the clock running, pd released 0.1 µs after a rising edge, five SAR steps and 100 fine cycles; benches/conversion_post.py decodes X with the product decoder against VBE/ΔVBE at the sampling instants |
| early_release | benches/early_release.sp | the same macro with pd released 0.1 µs before a rising edge, through the SAR only (first_step_us, coarse_error) |

## Commands

```
make conversion   # one transient conversion at 27 °C typical; prints X from code and bitstream and its error
make test         # the Python tests, then signoff run on each configuration in signoff/
```

`make tables` builds the gm/ID and inverter-delay tables in build/tables from kit sweeps, and `make constants` refits α, A and B from the typical VBE(T) sweep of therm_bias and therm_core into seaglass_therm/constants.py.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification on the benches at the typical, slow-cold and fast-hot corners. Its last line must read SIGNOFF PASS for the design to be signed off. Rows that are not met yet, and parts of the specification not built yet, are listed in signoff/pending with their best figure and what was tried. CI (`.ci/run`) installs what it uses, builds the cosimulation library from source and runs `make test`.
