"""eskerpump command line"""

import argparse
import os
import sys
import time
from pathlib import Path

from eskerpump import design, devices, netlist, openloop, target
from eskerpump.agreement import CompareError
from eskerpump.design import DesignError
from eskerpump.model import ModelError
from eskerpump.overhead import OverheadError
from eskerpump.sizing import SizingError
from eskerpump.stress import StressError
from eskerpump.target import TargetError, shown
from eskerpump.units import UnitError


def parser():
    main_parser = argparse.ArgumentParser(prog="eskerpump")
    commands = main_parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="write the converter's netlists and layout")
    build_parser.add_argument("--target", type=Path, default=target.DEFAULT, help="target file")
    build_parser.add_argument("--design", type=Path, default=design.DEFAULT, help="design point file")
    build_parser.add_argument("--out", type=Path, default=Path("build"), help="output folder (default build)")
    build_parser.add_argument("--netlist-only", action="store_true", help="write the netlists only")
    record_parser = commands.add_parser("record", help="collect the runs of the open-loop bench into a CSV record")
    record_parser.add_argument("folder", type=Path, help="output folder of signoff sim")
    record_parser.add_argument("--command", dest="made_by", required=True, help="the signoff sim command that made the runs")
    record_parser.add_argument("--out", type=Path, required=True, help="CSV file to write")
    model_parser = commands.add_parser("model", help="print the converter model at every corner of the specification")
    model_parser.add_argument("--target", type=Path, default=target.DEFAULT, help="target file")
    model_parser.add_argument("--design", type=Path, default=design.DEFAULT, help="design point file")
    model_parser.add_argument("--tables", type=Path, default=devices.BUILD, help="device table folder (default build/devices)")
    model_parser.add_argument("--corner", action="append", help="a corner of the specification (default all)")
    model_parser.add_argument("-j", "--workers", type=int, default=None, help="ngspice runs at once (default one per core)")
    check_parser = commands.add_parser("check-model", help="compare the model with ngspice on the sizings of the agreement check")
    check_parser.add_argument("--points", type=Path, default=None, help="agreement points (default tests/cases/sizings/agreement.toml)")
    check_parser.add_argument("--compare", type=Path, default=None, help="ngspice run folder and cache (default build/compare)")
    check_parser.add_argument("--tables", type=Path, default=devices.BUILD, help="device table folder (default build/devices)")
    check_parser.add_argument("-j", "--workers", type=int, default=None, help="ngspice runs at once (default one per core)")
    size_parser = commands.add_parser("size", help="search for the design point and write it")
    size_parser.add_argument("--target", type=Path, default=target.DEFAULT, help="target file")
    size_parser.add_argument("--out", type=Path, default=design.DEFAULT, help="design point to write (default designs/esk_conv.toml)")
    size_parser.add_argument("--tables", type=Path, default=devices.BUILD, help="device table folder (default build/devices)")
    size_parser.add_argument("--single", action="store_true", help="one width per switch, no wide segments")
    size_parser.add_argument("--generations", type=int, default=None, help="generations of the search (default the tool's)")
    size_parser.add_argument("-j", "--workers", type=int, default=None, help="processes at once (default one per core, at most 2)")
    study_parser = commands.add_parser("study", help="write the sizing study's tables and plot")
    study_parser.add_argument("--target", type=Path, default=target.DEFAULT, help="target file")
    study_parser.add_argument("--design", type=Path, default=design.DEFAULT, help="design point file")
    study_parser.add_argument("--tables", type=Path, default=devices.BUILD, help="device table folder (default build/devices)")
    study_parser.add_argument("--out", type=Path, default=Path("doc/sizing_tables.rst"), help="tables to write")
    study_parser.add_argument("--plot", type=Path, default=Path("doc/sizing.png"), help="plot to write")
    study_parser.add_argument("-j", "--workers", type=int, default=None, help="processes at once (default one per core, at most 2)")
    bench_parser = commands.add_parser("bench", help="write a bench deck from the design point")
    bench_parser.add_argument("bench", choices=["gdrv"], help="the bench: gdrv, the gate-drive bench")
    bench_parser.add_argument("--target", type=Path, default=target.DEFAULT, help="target file")
    bench_parser.add_argument("--design", type=Path, default=design.DEFAULT, help="design point file")
    bench_parser.add_argument("--tables", type=Path, default=devices.BUILD, help="device table folder (default build/devices)")
    bench_parser.add_argument("--out", type=Path, default=None, help="deck to write (default benches/gdrv.sp)")
    stress_parser = commands.add_parser("stress", help="judge every device's terminal voltages in an ngspice run")
    stress_parser.add_argument("waves", type=Path, help="raw file that the deck wrote with write")
    stress_parser.add_argument("netlist", type=Path, nargs="?", default=None,
                               help="deck that made it (default run.sp beside the raw file)")
    stress_parser.add_argument("--post", action="store_true",
                               help="run as a sign-off post script: paths from $SIGNOFF_DIR, exit 0 once judged")
    return main_parser


def stress(arguments):
    from eskerpump import stress as device_stress

    waves, netlist_path = arguments.waves, arguments.netlist
    if arguments.post:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise device_stress.StressError("--post: SIGNOFF_DIR is not set")
        waves = Path(folder) / waves
        netlist_path = Path(folder) / netlist_path if netlist_path else None
    netlist_path = netlist_path or waves.parent / "run.sp"
    result = device_stress.check(waves, netlist_path)
    print(f"stress of {shown(waves)} on {shown(netlist_path)}")
    print(f"kit SOA values from {', '.join(sorted({shown(path) for path in result.soa_sources.values()}))}")
    print("Peaks are magnitudes. VGB off is the peak over the samples where the channel is off, "
          "the larger of VGS and VGD below the threshold (VSG and VDG for a PMOS).")
    print("thresholds held: " + ", ".join(f"{model} {value:.3f} V" for model, value in device_stress.THRESHOLDS.items()))
    print(device_stress.table(result.findings, result.others, result.plots))
    finding, pair, margin = device_stress.worst(result.findings)
    print(f"least margin: {finding.transistor.name} {pair}, {finding.rating - margin:.3f} V against {finding.rating:.1f} V")
    over = result.over
    if over:
        print(f"over the rating: {', '.join(item.transistor.name for item in over)}")
    print(f"stress_margin_v = {margin:.4f}")
    if over and not arguments.post:
        print(f"stress: FAIL, {len(over)} of {len(result.findings)} devices over their rating")
        return 1
    print(f"stress: {'judged' if arguments.post else 'PASS'}, {len(result.findings)} devices, "
          f"{len(over)} over their rating, {len(result.others)} other elements not judged")
    return 0


def bench(arguments):
    from eskerpump import drive_bench

    converter_target = target.load(arguments.target)
    point = design.load(arguments.design, converter_target)
    print(f"bench gdrv: device tables at {drive_bench.CORNER} -> {arguments.tables}", flush=True)
    tables, ran, count = devices.load(point, [drive_bench.CORNER], arguments.tables, workers=2)
    print(f"bench gdrv: {ran} of {count} sweeps run in ngspice", flush=True)
    found = drive_bench.starts(point, tables, converter_target.vout_v)
    for name, start in found.items():
        print(f"bench gdrv: {name} t_OFF {start.t_off_s * 1e9:.3f} ns, wide segments {'on' if start.wide else 'off'}",
              flush=True)
    out = arguments.out or drive_bench.DECK
    drive_bench.write(point, found, out)
    print(f"bench gdrv -> {shown(out)}", flush=True)


def study(arguments):
    from eskerpump import drivers, model as converter, sizing, study as sizing_study

    converter_target = target.load(arguments.target)
    point = design.load(arguments.design, converter_target)
    workers = arguments.workers or min(2, devices.cores())
    names = list(devices.corners())
    tables, _, _ = devices.load(None, names, arguments.tables, workers=workers, others=False,
                                shapes=sizing_study.shapes_studied())
    parasitics = converter.read_parasitics()
    rows = sizing.rows(converter_target)
    sizing.estimated(tables, drivers.tables(arguments.tables, workers), rows)
    print("study: the search for one width per switch", flush=True)
    found, _ = sizing.search(tables, rows, parasitics, workers, segments=False,
                             report=lambda line: print(line, flush=True))
    single = sizing.finish(found.design, tables, rows, parasitics)
    print("study: tables and plot", flush=True)
    text = sizing_study.run(point, single, tables, rows, parasitics, "eskerpump study", arguments.plot)
    arguments.out.write_text(text)
    print(f"study: {arguments.out} and {arguments.plot} written", flush=True)


def size(arguments):
    from eskerpump import model as converter, sizing

    converter_target = target.load(arguments.target)
    names = list(devices.corners())
    workers = arguments.workers or min(2, devices.cores())
    start = time.monotonic()
    tables, ran, count = devices.load(None, names, arguments.tables, workers=workers, others=False,
                                      shapes=sizing.shapes_searched())
    print(f"device tables: {ran} of {count} sweeps run in ngspice, {count - ran} from the cache, "
          f"{time.monotonic() - start:.1f} s", flush=True)
    from eskerpump import drivers

    buffers = drivers.tables(arguments.tables, workers)
    command = "eskerpump size" + (" --single" if arguments.single else "")
    if arguments.target != target.DEFAULT:
        command += f" --target {shown(arguments.target)}"
    sizing.size(converter_target, arguments.out, tables, converter.read_parasitics(), command, workers,
                not arguments.single, arguments.generations or sizing.GENERATIONS,
                report=lambda line: print(line, flush=True), buffers=buffers)
    print(f"size: {time.monotonic() - start:.1f} s in all", flush=True)


def build(arguments):
    converter_target = target.load(arguments.target)
    design_point = design.load(arguments.design, converter_target)
    for path in netlist.write(design_point, converter_target, arguments.out / "netlist"):
        print(f"netlist {path.stem} -> {path}", flush=True)
    if arguments.netlist_only:
        return
    # Import on demand so that the netlists build without the layout generator's dependencies
    from eskerpump import layout

    print(f"layout -> {arguments.out / 'gds'}", flush=True)
    layout.build(design_point, converter_target, arguments.out / "gds")


def record(arguments):
    text = openloop.collect(arguments.folder, arguments.made_by)
    arguments.out.write_text(text)
    print(f"record {arguments.out}: {len(text.splitlines()) - 2} runs", flush=True)


def model(arguments):
    from eskerpump import model as converter

    converter_target = target.load(arguments.target)
    design_point = design.load(arguments.design, converter_target)
    names = arguments.corner or list(devices.corners())
    for name in names:
        devices.corner(name)
    print(f"device tables -> {arguments.tables}", flush=True)
    start = time.monotonic()
    tables, ran, count = devices.load(design_point, names, arguments.tables, workers=arguments.workers)
    print(f"device tables: {ran} of {count} sweeps run in ngspice, {count - ran} from the cache, "
          f"{time.monotonic() - start:.1f} s", flush=True)
    shapes = converter.outlines(design_point)
    start = time.monotonic()
    results = converter.run(design_point, converter_target, tables, shapes=shapes)
    took = time.monotonic() - start
    print(f"model of {shown(design_point.path)} at {', '.join(names)}: {took * 1e3:.1f} ms")
    for (row, vin, load), by_corner in results.items():
        print(f"\n{row}: VIN {vin:g} V, load {load * 1e3:g} mA")
        print(converter.table(by_corner, names))
    print("\nareas of the design point")
    for name, value in converter.areas(design_point, shapes).items():
        print(f"  {name} = {value:,.0f}")


def check_model(arguments):
    from eskerpump import agreement

    comparisons, stale = agreement.check(arguments.points or agreement.POINTS, arguments.compare or agreement.BUILD,
                                         arguments.workers, tables_build=arguments.tables)
    predictions = agreement.record(workers=arguments.workers, tables_build=arguments.tables)
    listed = [prediction for prediction in predictions if prediction.missed]
    print(f"record: {len(listed)} of {len(predictions)} figures differ from the model by more than "
          f"{agreement.TOLERANCE:.0%}. They do not fail this check and each stands as a tests: row on the pending list.")
    missed = [comparison for comparison in comparisons if comparison.missed and not comparison.listed]
    known = [comparison for comparison in comparisons if comparison.missed and comparison.listed]
    worst = agreement.worst(comparisons)
    print(f"\nworst comparison: {worst.line()}")
    if known:
        print(f"listed misses: {len(known)}, each a {agreement.LISTED} row on the pending list")
    if missed or stale:
        print(f"check-model: FAIL, {len(missed)} of {len(comparisons)} comparisons miss their limit unlisted, "
              f"{len(stale)} pending rows name no miss")
        return 1
    print(f"check-model: PASS, {len(comparisons) - len(known)} of {len(comparisons)} comparisons lie within "
          f"their limits, {len(known)} listed {'miss' if len(known) == 1 else 'misses'}")
    return 0


# Commands that return an exit status give it, the others end with 0
COMMANDS = {"build": build, "record": record, "model": model, "check-model": check_model, "size": size,
            "study": study, "bench": bench, "stress": stress}


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return COMMANDS[arguments.command](arguments) or 0
    except (TargetError, DesignError, UnitError, openloop.RecordError, devices.DeviceError, ModelError,
            CompareError, SizingError, OverheadError, StressError) as exception:
        print(f"eskerpump: error: {exception}", file=sys.stderr)
        return 2
