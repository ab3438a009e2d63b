"""eskerpump command line"""

import argparse
import sys
from pathlib import Path

from eskerpump import design, netlist, openloop, target
from eskerpump.design import DesignError
from eskerpump.target import TargetError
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
    return main_parser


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


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments)
        elif arguments.command == "record":
            record(arguments)
    except (TargetError, DesignError, UnitError, openloop.RecordError) as exception:
        print(f"eskerpump: error: {exception}", file=sys.stderr)
        return 2
    return 0
