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
| therm_dac | spice/therm_dac.spice | 62 cap_mim_m3_1 units of 120 fF with transmission-gate bottom-plate switches and per-unit select gates |
| therm_int1 | spice/therm_int1.spice | telescopic OTA with SC CMFB as a correlated-double-sampling integrator, Cint of four units a side |
| therm_int2 | spice/therm_int2.spice | half-current OTA integrator and the feed-forward network that puts x1 + x2 on the comparator |
| therm_comp | spice/therm_comp.spice | StrongARM latch and SR latch that holds bs for a period, reset low in power-down |
| therm_phases | spice/therm_phases.spice | non-overlapping four-phase generator and comparator strobe |
| therm_analog | spice/therm_analog.spice | ties the cells together with the controller's output stage on vddd (used by the benches, not a sign-off cell) |
| therm_ctrl | rtl/therm_ctrl.sv | wake synchroniser, SAR, fine sequencing |
| decoder | seaglass_therm/decoder.py | X and temperature from the coarse code and the bitstream (product code) |

## Results

RESULTS_TABLE

## Commands

```
make conversion   # one transient conversion at 27 °C typical; prints X from code and bitstream and its error
make test         # the Python tests, then signoff run on each configuration in signoff/
```

`make tables` builds the gm/ID and inverter-delay tables in build/tables from kit sweeps, and `make constants` refits α, A and B from the typical VBE(T) sweep of therm_bias and therm_core into seaglass_therm/constants.py.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification on the benches at the typical, slow-cold and fast-hot corners. Its last line must read SIGNOFF PASS for the design to be signed off. Rows that are not met yet, and parts of the specification not built yet, are listed in signoff/pending with their best figure and what was tried. CI (`.ci/run`) installs what it uses, builds the cosimulation library from source and runs `make test`.
