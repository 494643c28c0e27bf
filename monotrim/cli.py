"""The monotrim command."""

import argparse
import sys

from monotrim import build, sizing
from monotrim import kit as kits
from monotrim.spice import SpiceError


def show_kit(arguments: argparse.Namespace) -> int:
    kit = kits.get_kit(arguments.kit)
    print(f"# {kit.corner_lib}")
    for section in kits.corner_sections(kit):
        print(section)
    return 0


def size(arguments: argparse.Namespace) -> int:
    inputs = sizing.read_inputs(arguments.inputs)
    corners = sizing.corners_of(inputs)
    design = sizing.size(inputs, corners, arguments.work)
    design["operating_points"] = sizing.headroom(design, corners, f"{arguments.work}/headroom")
    sizing.write(design, arguments.output)
    print(f"wrote {arguments.output}: unit {design['devices']['unit']['w_um']}/{design['devices']['unit']['l_um']} um, "
          f"sigma {design['unit']['sigma_pct']} percent")
    return 0


def netlists(arguments: argparse.Namespace) -> int:
    for path in build.netlists(arguments.design, arguments.output):
        print(f"wrote {path}")
    return 0


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="monotrim", description="Sizing of current-steering DACs on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    kit = commands.add_parser("kit", help="list the corner sections of cornerMOShv.lib")
    kit.add_argument("--kit", default=kits.KIT_NAME, help="kit name under PDK_ROOT (default %(default)s)")
    kit.set_defaults(handler=show_kit)

    sized = commands.add_parser("size", help="size a DAC from its inputs and write the design file")
    sized.add_argument("inputs", help="sizing inputs, e.g. design/dac8.in.toml")
    sized.add_argument("-o", "--output", default="design/dac8.json")
    sized.add_argument("--work", default="build/size", help="run folder")
    sized.set_defaults(handler=size)

    built = commands.add_parser("build", help="write the schematic netlists from a design file")
    built.add_argument("design", help="design file, e.g. design/dac8.json")
    built.add_argument("-o", "--output", default="netlist")
    built.set_defaults(handler=netlists)

    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kits.KitError, SpiceError, sizing.SizingError, build.BuildError) as error:
        print(f"monotrim: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
