"""Taper bench of the gate drivers"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from eskerpump import design, devices, drivers, model, ngspice, target

HERE = Path(__file__).parent
VOUT_V = 1.0
VIN_V = {"tt": 2.4, "ss_hot": 2.2, "ss_cold": 2.2, "ff_hot": 2.6, "ff_cold": 2.6}
EDGE_NS = 0.1
DELAY_NS = 1.0
WIDTH_NS = 4.0
PERIOD_NS = 10.0


class BenchError(RuntimeError):
    pass


def bench_volts(domain, vin, supply=None):
    """Supply and low side of one domain, with S1's low side at VIN where its NMOS pulls down slowest.

    supply, where given, replaces the domain's own, with the low side kept."""
    found = {"s1": (vin, vin), "s2": (vin - VOUT_V, VOUT_V), "s3": (vin, VOUT_V), "s4": (model.VDRV_V, 0.0)}[domain]
    return (supply, found[1]) if supply is not None else found


def model_charge(point, corner_tables, name, vin):
    """Gate charge that the model gives the switch segment at its operating point, in coulombs."""
    vout = VOUT_V
    drive = {"s1": (vin, vin, vin - vout, vout), "s2": (vin - vout, vout, vin - vout, vout),
             "s3": (vin, vout, vout, 0.0), "s4": (model.VDRV_V, 0.0, vout, 0.0)}[name[:2]]
    switch = point.switches[name[:2]]
    shape = devices.wide_geometry(switch) if name.endswith("w") else devices.geometry(switch)
    return corner_tables.switches[shape].gate_charge_c_per_um(*drive) * shape[0]


def deck(name, stages, family, width_um, corner, vin, supply=None):
    supply, low = bench_volts(name[:2], vin, supply)
    switch_fingers = max(1, round(width_um / 20.0))
    template = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                  trim_blocks=True, lstrip_blocks=True).get_template("chain.sp.j2")
    libraries = ["cornerMOShv.lib"] + (["cornerMOSlv.lib"] if family == "lv" else [])
    return template.render(title=f"chain {name} at {corner.name}, VIN {vin:g} V", header=devices.header(corner, libraries),
                           low=f"{low:g}", supply=supply, delay=DELAY_NS, edge=EDGE_NS, width=WIDTH_NS,
                           period=PERIOD_NS, stages=stages, family=family, switch_width=f"{width_um:g}",
                           switch_fingers=switch_fingers)


NAMES = ("qsupply", "qgate", "qinput", "on_delay", "off_delay", "rise", "fall", "peak")
# Edges that the gate does not finish inside the pulse are left out by ngspice's measure
OPTIONAL = ("on_delay", "off_delay", "rise", "fall")


def figures(output, folder):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match and match.group(1) in NAMES:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in NAMES if name not in found and name not in OPTIONAL]
    if missing:
        raise BenchError(f"{folder}: no {', '.join(missing)} in the ngspice output")
    return {name: found.get(name, math.nan) for name in NAMES}


def run_one(folder, text):
    run = ngspice.run(folder, text, devices.spiceinit(), 120, BenchError)
    return figures(run.output, folder)


def picoseconds(value):
    return "missed" if math.isnan(value) else f"{value * 1e12:.0f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply charge and edges of each driver chain against taper")
    parser.add_argument("--taper", type=float, action="append", help="taper (default the sizing's)")
    parser.add_argument("--corner", action="append", help="corner (default tt, ss_hot, ss_cold)")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("-j", "--workers", type=int, default=2)
    parser.add_argument("--chain", help="run this chain of the design point alone, e.g. s2")
    parser.add_argument("--supply", type=float, action="append",
                        help="with --chain, run it at this domain supply in V in place of its own")
    arguments = parser.parse_args(argv)
    if arguments.supply and not arguments.chain:
        parser.error("--supply needs --chain")
    tapers = arguments.taper or [drivers.TAPER]
    corner_names = arguments.corner or ["tt", "ss_hot", "ss_cold"]

    # design point and capacitances at tt
    point = design.load(design.DEFAULT, target.load())
    rows = target.load()
    corner_tables, _, _ = devices.load(point, sorted(set(corner_names) | {"tt"}), workers=arguments.workers,
                                       others=False)
    buffers = drivers.tables(workers=arguments.workers)
    domains = drivers.domains(point, corner_tables["tt"], buffers, rows.vin_nominal_v, VOUT_V, model.VDRV_V)

    jobs = []
    if arguments.chain:
        return supplies(arguments, point, corner_tables, corner_names)
    for taper in tapers:
        for name in design.CHAINS:
            switch = point.switches[name[:2]]
            width = switch.wide_width_um if name.endswith("w") else switch.width_um
            domain = domains[name[:2]]
            stages = drivers.chain(width, domain, taper)
            for corner_name in corner_names:
                corner = devices.corner(corner_name)
                vin = VIN_V[corner_name]
                folder = arguments.out / f"taper{taper:g}" / f"{name}-{corner_name}"
                text = deck(name, stages, domain.family, width, corner, vin)
                charge = model_charge(point, corner_tables[corner_name], name, vin)
                jobs.append((taper, name, corner_name, folder, text, charge, stages))
    print(f"taper: {len(jobs)} runs on {arguments.workers} workers", flush=True)

    def work(job):
        taper, name, corner_name, folder, text, charge, stages = job
        found = run_one(folder, text)
        print(f"taper: {taper:g} {name} {corner_name} done", flush=True)
        return job, found

    with ThreadPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(work, jobs))

    print("\n| Taper | Chain | Corner | Stages NMOS um | Q gate pC | Q model pC | Q supply pC | Q input pC | "
          "Overhead pC | Of Q gate | Of Q model | On delay ps | Off delay ps | Rise ps | Fall ps | Peak V |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    worst = {}
    for (taper, name, corner_name, folder, text, charge, stages), found in results:
        supply, gate, drawn = -found["qsupply"], found["qgate"], -found["qinput"]
        extra = supply - gate + drawn
        key = (taper, name[:2] == "s2")
        worst[key] = max(worst.get(key, (0.0, 0.0)), (extra / gate, extra / charge))
        widths = "/".join(f"{stage.nmos_width_um:g}" for stage in stages)
        print(f"| {taper:g} | {name} | {corner_name} | {widths} | {gate * 1e12:.3f} | {charge * 1e12:.3f} | "
              f"{supply * 1e12:.3f} | {drawn * 1e12:.4f} | {extra * 1e12:.4f} | {extra / gate:.3f} | "
              f"{extra / charge:.3f} | {picoseconds(found['on_delay'])} | {picoseconds(found['off_delay'])} | "
              f"{picoseconds(found['rise'])} | {picoseconds(found['fall'])} | {found['peak']:.3f} |")
    print()
    for (taper, s2), (bench, modelled) in sorted(worst.items()):
        which = "S2" if s2 else "S1, S3, S4"
        print(f"taper {taper:g}, {which}: largest overhead {bench:.3f} of the bench's gate charge, "
              f"{modelled:.3f} of the model's")
    return 0


def supplies(arguments, point, corner_tables, corner_names):
    """Edges and overhead of one chain of the design point as drawn, at each supply asked for."""
    name = arguments.chain
    if name not in point.drivers:
        raise BenchError(f"the design point has no chain {name}")
    chain = point.drivers[name]
    switch = point.switches[name[:2]]
    width = switch.wide_width_um if name.endswith("w") else switch.width_um
    family = "hv" if chain.hv else "lv"
    jobs = []
    for corner_name in corner_names:
        for supply in arguments.supply or [None]:
            folder = arguments.out / f"{name}-{corner_name}-{supply}"
            text = deck(name, chain.stages, family, width, devices.corner(corner_name), VIN_V[corner_name], supply)
            jobs.append((corner_name, supply, folder, text))
    print(f"taper: chain {name}, {len(jobs)} runs on {arguments.workers} workers", flush=True)

    def work(job):
        return job, run_one(job[2], job[3])

    print("\n| Corner | Supply V | Overhead / Q gate | On delay ps | Off delay ps | Rise ps | Fall ps |")
    print("|---|---|---|---|---|---|---|")
    with ThreadPoolExecutor(arguments.workers) as pool:
        for (corner_name, supply, _, _), found in pool.map(work, jobs):
            gate = found["qgate"]
            extra = -found["qsupply"] - gate - found["qinput"]
            shown_supply = "own" if supply is None else f"{supply:g}"
            print(f"| {corner_name} | {shown_supply} | {extra / gate:.3f} | {picoseconds(found['on_delay'])} | "
                  f"{picoseconds(found['off_delay'])} | {picoseconds(found['rise'])} | {picoseconds(found['fall'])} |",
                  flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
