import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import spice

TEMPERATURES = (-40, 27, 125)
VGS_MAX = 1.8
VGS_STEP = 0.02

# reference sizes (W, L in um) of the sweeps
SIZES = {
    "nfet_g5v0d10v5": (0.42, 4.0),
    "pfet_g5v0d10v5": (2.0, 0.5),
    "nfet_01v8": (0.42, 0.15),
    "pfet_01v8": (0.42, 0.15),
    "nfet_01v8_lvt": (0.42, 0.15),
    "pfet_01v8_lvt": (0.42, 0.35),
}


def sweep_deck(corner, devices, vds_list, reverse_list, temperatures):
    """One deck per corner: every device on its own ammeter, gates on one sweep source.

    Voltages are magnitudes. A PMOS has its source at 0 V, so its gate and drain go
    negative and its body is raised by the reverse bias.
    """
    lines = [spice.header("device sweep", corner)]
    lines.append("VG g 0 0")
    lines.append("EGP gp 0 g 0 -1")
    lines.append("VDN dn 0 0")
    lines.append("VDP dp 0 0")
    lines.append("VBN bn 0 0")
    lines.append("VBP bp 0 0")
    names = []
    for index, (device, width, length) in enumerate(devices):
        polarity = spice.check_device(device)[0]
        tag = f"d{index}"
        if polarity == "n":
            lines.append(f"VM{tag} dn {tag} 0")
            lines.append(spice.mos(tag, device, tag, "g", "0", "bn", width, length))
        else:
            lines.append(f"VM{tag} dp {tag} 0")
            lines.append(spice.mos(tag, device, tag, "gp", "0", "bp", width, length))
        names.append(f"i(vm{tag})")
    body = []
    files = []
    for temperature in temperatures:
        body.append(f"option temp={temperature}")
        for vds in vds_list:
            for reverse in reverse_list:
                body.append(f"alter VDN dc={vds}")
                body.append(f"alter VDP dc={-vds}")
                body.append(f"alter VBN dc={-reverse}")
                body.append(f"alter VBP dc={reverse}")
                body.append(f"dc VG 0 {VGS_MAX} {VGS_STEP}")
                name = f"t{temperature}_vds{vds:g}_vrb{reverse:g}.txt"
                body.append(f"wrdata {name} {' '.join(names)}")
                files.append((temperature, vds, reverse, name))
    return "\n".join(lines) + "\n" + spice.control(body), files


def read_sweep(folder, corner, devices, files):
    """Drain current magnitude (A) against |Vgs| for every device, temperature and bias."""
    results = []
    for temperature, vds, reverse, name in files:
        table = spice.read_table(Path(folder) / name)
        vgs = table.get("v-sweep")
        if vgs is None:
            raise spice.SpiceError(f"{name}: sweep column missing")
        expected = int(round(VGS_MAX / VGS_STEP)) + 1
        if len(vgs) != expected:
            raise spice.SpiceError(f"{name}: {len(vgs)} sweep points, expected {expected}")
        for index, (device, width, length) in enumerate(devices):
            column = f"i(vmd{index})"
            if column not in table:
                raise spice.SpiceError(f"{name}: column {column} missing")
            results.append({
                "device": device, "w": width, "l": length, "corner": corner,
                "temp": temperature, "vds": vds, "vrb": reverse,
                "vgs": vgs.copy(), "id": np.abs(table[column]),
            })
    return results


def sweep(run, devices, corners=spice.CORNERS, vds_list=(0.05, 0.8), reverse_list=(0.0, 0.2),
          temperatures=TEMPERATURES):
    """Sweep Id against |Vgs|. devices is a list of (name, W, L)."""
    for device, width, length in devices:
        spice.check_device(device)
    folder = spice.run_folder(run)
    jobs = []
    plans = []
    for corner in corners:
        spice.check_corner(corner)
        deck, files = sweep_deck(corner, devices, vds_list, reverse_list, temperatures)
        jobs.append((folder / corner, deck))
        plans.append((folder / corner, corner, files))
    spice.run_many(jobs)
    results = []
    for path, corner, files in plans:
        results.extend(read_sweep(path, corner, devices, files))
    return results


def current_at(result, vgs):
    return float(np.interp(vgs, result["vgs"], result["id"]))


def parse_size(text):
    """'pfet_01v8_lvt:1/0.35' or a bare device name with its reference size."""
    if ":" in text:
        device, size = text.split(":", 1)
        width, length = (float(value) for value in size.split("/"))
    else:
        device = text
        spice.check_device(device)
        width, length = SIZES[device]
    spice.check_device(device)
    return device, width, length


def main(argv=None):
    parser = argparse.ArgumentParser(description="single-device Id(Vgs) sweeps")
    parser.add_argument("devices", nargs="*", default=list(SIZES),
                        help="device or device:W/L, default every device at its reference size")
    parser.add_argument("--run", default="devices")
    parser.add_argument("--vds", type=float, nargs="+", default=[0.05, 0.8])
    parser.add_argument("--vrb", type=float, nargs="+", default=[0.0, 0.2],
                        help="reverse body bias (V)")
    parser.add_argument("--at", type=float, nargs="+", default=[0.5, 0.8, 1.3],
                        help="|Vgs| values printed in the table")
    args = parser.parse_args(argv)
    devices = [parse_size(text) for text in args.devices]
    results = sweep(args.run, devices, vds_list=args.vds, reverse_list=args.vrb)
    columns = " ".join(f"{'Id@' + format(v, 'g'):>10}" for v in args.at)
    print(f"{'device':16} {'W/L':>9} {'corner':6} {'T':>4} {'Vds':>5} {'Vrb':>4} {columns}")
    for result in results:
        values = " ".join(f"{current_at(result, v):10.3e}" for v in args.at)
        size = f"{result['w']:g}/{result['l']:g}"
        print(f"{result['device']:16} {size:>9} {result['corner']:6} {result['temp']:4d} "
              f"{result['vds']:5.2f} {result['vrb']:4.2f} {values}")
    print(f"run folder: {spice.BUILD / args.run}")


if __name__ == "__main__":
    main()
