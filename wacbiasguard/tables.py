"""sg13_hv gm/ID, intrinsic gain and transit frequency tables at the three corners."""

import argparse
import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .spice import CORNERS, SpiceError, kit_root, model_lines, spiceinit

LENGTHS_UM = (0.45, 1.0, 2.0, 4.0)
WIDTH_UM = 10.0
STEPS = 120

DECK = """* sg13_hv {device} table, {corner}
{models}
.temp {temp}
Vd d 0 {vds}
Vg g 0 0
Xm d g 0 0 sg13_hv_{device} w={w}u l={l}u as={area}p ad={area}p ps={perimeter}u pd={perimeter}u
.save @n.xm.nsg13_hv_{device}[ids] @n.xm.nsg13_hv_{device}[gm] @n.xm.nsg13_hv_{device}[gds] @n.xm.nsg13_hv_{device}[cgg]
.control
dc Vg 0 {vgs_end} {step}
wrdata {data} @n.xm.nsg13_hv_{device}[ids] @n.xm.nsg13_hv_{device}[gm] @n.xm.nsg13_hv_{device}[gds] @n.xm.nsg13_hv_{device}[cgg]
.endc
.end
"""


def rows_from_data(text, corner, device, length, source="data"):
    """Table rows from wrdata columns: vgs, then (sweep, value) pairs of ids, gm, gds and cgg."""
    rows = []
    for line in text.split("\n"):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise SpiceError(f"unreadable line in {source}: {line!r}") from None
        if len(values) != 8:
            raise SpiceError(f"unexpected line in {source}: {line!r}")
        vgs, ids, _, gm, _, gds, _, cgg = values
        ids, gm, gds = abs(ids), abs(gm), abs(gds)
        if ids < 1e-12 or gds <= 0 or cgg <= 0:
            continue
        rows.append(
            {
                "corner": corner,
                "device": device,
                "l_um": length,
                "vgs_v": abs(vgs),
                "id_per_w_ua_um": ids / WIDTH_UM * 1e6,
                "gm_id_per_v": gm / ids,
                "gain_gm_gds": gm / gds,
                "ft_mhz": gm / (2 * math.pi * cgg) / 1e6,
            }
        )
    return rows


def run_table(folder, corner, device, length):
    settings = CORNERS[corner]
    sign = 1.0 if device == "nmos" else -1.0
    vdd = settings["vdd"]
    name = f"{corner}_{device}_{length:g}"
    data = folder / f"{name}.data"
    deck = DECK.format(
        device=device,
        corner=corner,
        models=model_lines(corner),
        temp=settings["temp"],
        vds=sign * vdd / 2,
        w=WIDTH_UM,
        l=length,
        area=WIDTH_UM * 0.34,
        perimeter=2 * (WIDTH_UM + 0.34),
        vgs_end=sign * vdd,
        step=sign * vdd / STEPS,
        data=data.name,
    )
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past 300 s") from None
    if result.returncode != 0 or not data.exists():
        raise SpiceError(f"ngspice failed on {name}: {result.stdout[-400:]}{result.stderr[-400:]}")
    rows = rows_from_data(data.read_text(), corner, device, length, str(data))
    if len(rows) < STEPS // 2:
        raise SpiceError(f"{name} gave only {len(rows)} usable points")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wacbiasguard.tables", description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error(f"--jobs must be 1 or more, not {arguments.jobs}")

    folder = Path(arguments.out).resolve()
    jobs = [(corner, device, length) for corner in CORNERS for device in ("nmos", "pmos") for length in LENGTHS_UM]
    try:
        kit_root()
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda job: run_table(folder, *job), jobs))
    except (SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        path = folder / f"sg13_hv_{corner}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(results[0][0]))
            writer.writeheader()
            for (job_corner, _, _), rows in zip(jobs, results):
                if job_corner == corner:
                    writer.writerows(rows)
        print(f"{path.relative_to(Path.cwd()) if path.is_relative_to(Path.cwd()) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
