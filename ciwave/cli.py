import argparse
import sys
from pathlib import Path

from . import build, csm, extract, kits, liberty, logic, nldm, spice

ERRORS = (build.BuildError, kits.KitError, extract.ExtractError, spice.SpiceError, csm.TableError,
          logic.LogicError, liberty.LibertyError, nldm.ArcError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ciwave", description="Current-source characterisation of standard cells")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("build", help="extract, tabulate and write Liberty")
    run.add_argument("--library", nargs="+", default=list(build.DEFAULT_LIBRARIES),
                     help="specifications under signoff/, by name (default: %(default)s)")
    run.add_argument("--corner", nargs="+", default=list(build.DEFAULT_CORNERS))
    run.add_argument("--cell", nargs="+", default=list(build.DEFAULT_CELLS),
                     help="cell names, short or full (default: %(default)s)")
    run.add_argument("--build", default="build", help="build folder under the project root")
    run.add_argument("--root", default=".", help="project root holding signoff/")

    arguments = parser.parse_args(argv)
    try:
        rows, _ = build.run(Path(arguments.root), arguments.library, arguments.corner,
                            arguments.cell, arguments.build)
    except ERRORS as error:
        print(f"ciwave: {error}", file=sys.stderr)
        return 1
    print((Path(arguments.root) / arguments.build / "summary.md").read_text())
    return 0
