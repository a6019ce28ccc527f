#----------------------------------------------------------------------
# __main__.py: command line
#----------------------------------------------------------------------

import argparse
import sys

from embrik import build
from embrik.views import limiters, merged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embrik", description="Builds cell views from YAML descriptions.")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="netlist and GDS of each description")
    build_command.add_argument("descriptions", nargs="+")
    build_command.add_argument("--out", default="build", help="root of the build folders")
    plot_command = commands.add_parser("plot", help="PNG picture of each built layout")
    plot_command.add_argument("descriptions", nargs="+")
    merge_command = commands.add_parser("merge", help="simulation netlist with parallel fingers merged")
    merge_command.add_argument("--kit", required=True, help="kit whose MOSFET models are merged")
    merge_command.add_argument("source")
    merge_command.add_argument("target")
    limit_command = commands.add_parser("limiters", help="testbench limiters across resistor bodies")
    limit_command.add_argument("source")
    limit_command.add_argument("target")
    folder_command = commands.add_parser("folder", help="build folder of each description")
    folder_command.add_argument("descriptions", nargs="+")
    folder_command.add_argument("--drawn", action="store_true", help="only cells that have a layout")
    arguments = parser.parse_args(argv)
    if arguments.command == "build":
        return build.main(arguments.descriptions, arguments.out)
    if arguments.command == "merge":
        return merged.main([arguments.kit, arguments.source, arguments.target])
    if arguments.command == "limiters":
        return limiters.main([arguments.source, arguments.target])
    if arguments.command == "folder":
        return build.folder_main(arguments.descriptions, arguments.drawn)
    return build.plot_main(arguments.descriptions)


if __name__ == "__main__":
    sys.exit(main())
