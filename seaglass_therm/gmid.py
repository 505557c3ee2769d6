"""Build gm/ID and gate-delay tables from SKY130 sweeps in ngspice.

Writes build/tables/gmid_<device>_<corner>.csv and build/tables/delay_<corner>.csv.
"""
import argparse
import os
import tempfile

import numpy as np

from .spice import KIT_LIB as LIB
from .spice import run_ngspice

DEVICES = {
    "nfet_01v8": +1,
    "nfet_01v8_lvt": +1,
    "pfet_01v8": -1,
    "pfet_01v8_hvt": -1,
}
LENGTHS_UM = [0.5, 1.0, 2.0, 4.0, 8.0]
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}
VDS = 0.9
VGS_STEP = 0.01


def sweep_device(device, sign, length, process, temp, workdir):
    model = f"m.xm1.msky130_fd_pr__{device}"
    params = ["gm", "gds", "cgg", "vdsat"]
    vectors = " ".join(f"@{model}[{p}]" for p in params)
    deck = f"""* gm/ID sweep
.lib {LIB} {process}
.temp {temp}
XM1 d g 0 0 sky130_fd_pr__{device} W=1 L={length}
vd d 0 {sign * VDS}
vg g 0 0
.control
set num_threads=1
save i(vd) {vectors}
dc vg 0 {sign * 1.8} {sign * VGS_STEP}
set wr_singlescale
wrdata sweep.txt i(vd) {vectors}
.endc
.end
"""
    run_ngspice(deck, workdir)
    data = np.loadtxt(os.path.join(workdir, "sweep.txt"))
    vgs = np.abs(data[:, 0])
    drain = np.abs(data[:, 1])
    gm, gds, cgg, vdsat = (np.abs(data[:, i]) for i in range(2, 6))
    keep = drain > 1e-12
    gm_id = gm[keep] / drain[keep]
    ft = gm[keep] / (2 * np.pi * np.maximum(cgg[keep], 1e-18))
    return np.column_stack([np.full(keep.sum(), length), vgs[keep], drain[keep],
                            gm_id, gm[keep] / np.maximum(gds[keep], 1e-18),
                            vdsat[keep], cgg[keep], ft])


def inverter_delays(process, temp, vdd, workdir):
    rows = []
    for length in [1.0, 2.0, 4.0]:
        for load_ff in [20, 100, 500]:
            deck = f"""* inverter delay
.lib {LIB} {process}
.temp {temp}
XN out in 0 0 sky130_fd_pr__nfet_01v8 W=1 L={length}
XP out in vdd vdd sky130_fd_pr__pfet_01v8_hvt W=2 L={length}
cl out 0 {load_ff}f
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1u 1n 1n 5u 10u)
.control
set num_threads=1
tran 1n 12u
meas tran tphl trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} fall=1
meas tran tplh trig v(in) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} rise=1
echo "$&tphl $&tplh" > delay.txt
.endc
.end
"""
            run_ngspice(deck, workdir)
            with open(os.path.join(workdir, "delay.txt")) as handle:
                tphl, tplh = (float(v) for v in handle.read().split())
            rows.append((length, load_ff, tphl * 1e9, tplh * 1e9))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    header = "l_um,vgs_v,id_a_per_um,gm_id_per_v,gm_gds,vdsat_v,cgg_f_per_um,ft_hz"
    supplies = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
    with tempfile.TemporaryDirectory() as workdir:
        for corner, (process, temp) in CORNERS.items():
            for device, sign in DEVICES.items():
                table = np.vstack([sweep_device(device, sign, length, process, temp, workdir)
                                   for length in LENGTHS_UM])
                path = os.path.join(args.out, f"gmid_{device}_{corner}.csv")
                np.savetxt(path, table, delimiter=",", header=header, comments="",
                           fmt="%.6g")
            rows = inverter_delays(process, temp, supplies[corner], workdir)
            path = os.path.join(args.out, f"delay_{corner}.csv")
            with open(path, "w") as handle:
                handle.write("l_um,load_ff,tphl_ns,tplh_ns\n")
                for row in rows:
                    handle.write("%g,%g,%.4g,%.4g\n" % row)
    print(f"tables written to {args.out}")


if __name__ == "__main__":
    main()
