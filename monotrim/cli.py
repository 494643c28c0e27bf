"""The monotrim command."""

import argparse
import resource
import sys

from monotrim import build, check, fit, sizing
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
    sizing.write(design, arguments.output)
    chosen = design["search"]["chosen"]
    print(f"overdrives: unit {chosen['unit_v']} V, cascode {chosen['cascode_v']} V, switch {chosen['switch_v']} V, "
          f"diode {chosen['diode_w_um']}/{design['search']['diode_l_um']} um, worst margin {chosen['worst']}")
    for step in design["search"]["one_step_higher"]:
        print(f"  {step['overdrive']} at {step['tried_v']} V: {step['found']}")
    window, counts = design["trim"]["window"], design["device_budget"]
    print(f"trim: step {window['step_ua']} uA ({window['step_lsb']} LSB), half range {window['half_range_lsb']} LSB "
          f"for {window['required_lsb']} LSB asked, {counts['total']} merged devices of {counts['budget']}")
    print(f"wrote {arguments.output}: unit {design['devices']['unit']['w_um']}/{design['devices']['unit']['l_um']} um, "
          f"sigma {design['unit']['sigma_pct']} percent, cell gate area {chosen['cell_area_um2']} um2")
    return 0


def fitted(arguments: argparse.Namespace) -> int:
    inputs = fit.read_inputs(arguments.inputs)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = fit.run_fit(inputs, arguments.work, short=arguments.short, workers=arguments.workers)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    fit.write(result, arguments.output)
    if arguments.plot:
        fit.plot(result, arguments.plot)

    for name, entry in result["coefficients"].items():
        print(f"{name} = {entry['value']} +- {entry['standard_error']} ({entry['kind']})")
    for row in result["kit_comparison"]:
        state = "" if row["within"] is None else ("  within" if row["within"] else "  MISSED")
        print(f"{row['coefficient']}: fitted {row['fitted']}, kit {row['kit']} ({row['kit_parameter']}), "
              f"ratio {row['ratio']}{state}")
    for row in result["current_sources"]["rows"]:
        print(f"{row['case']}: overdrive {row['overdrive_v']} V, gm Rs {row['gm_rs']}, "
              f"relation {row['predicted_pct']} %, Monte Carlo {row['simulated_pct']} %, error {row['error_pct']} %"
              + ("" if row["within"] else "  MISSED"))
    devices = len(result["geometries"]) * result["samples_per_geometry"]
    sources = sum(row["samples"] for row in result["current_sources"]["rows"])
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"{devices} devices and {sources} sources in {2 * len(result['seeds']) + 1} ngspice runs, "
          f"{cpu:.0f} s of ngspice CPU")
    print(f"wrote {arguments.output}")
    return 0


def checked(arguments: argparse.Namespace) -> int:
    inputs = check.read_inputs(arguments.inputs)
    pending = check.pending_rows(arguments.pending)
    result, (predicted_s, brute_s) = check.run_check(inputs, arguments.work, pending)
    check.write(result, arguments.output)
    result = check.read_result(arguments.output)

    for entry in result["lines"]:
        print(check.describe(entry))
    print(f"speed: {predicted_s * 1e6:.1f} us for the prediction of every code, {brute_s:.2f} s for the brute force, "
          f"ratio {brute_s / predicted_s:.3g} (this run, not in {arguments.output})")
    print(f"wrote {arguments.output}")
    if arguments.plots:
        for path in check.plot(result, arguments.plots):
            print(f"wrote {path}")

    missed = check.misses(result)
    if missed:
        print(f"monotrim check: {len(missed)} relations miss their tolerance with no row in pending: "
              f"{', '.join(entry['name'] for entry in missed)}", file=sys.stderr)
        return 1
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

    fitting = commands.add_parser("fit", help="fit the matching of sg13_hv_nmos from single-device Monte Carlo")
    fitting.add_argument("inputs", help="fit inputs, e.g. design/sg13_hv_nmos_fit.in.toml")
    fitting.add_argument("-o", "--output", default="design/sg13_hv_nmos_fit.json")
    fitting.add_argument("--work", default="build/fit", help="run folder")
    fitting.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default %(default)s)")
    fitting.add_argument("--short", action="store_true", help="the first seeds only, as CI runs it")
    fitting.add_argument("--plot", help="write the fit plot to this PNG")
    fitting.set_defaults(handler=fitted)

    checking = commands.add_parser("check", help="hold the lecture's relations against brute force, with the proof")
    checking.add_argument("inputs", nargs="?", default="design/relations.in.toml")
    checking.add_argument("-o", "--output", default="design/relations.json")
    checking.add_argument("--work", default="build/check", help="run folder")
    checking.add_argument("--pending", default="signoff/pending", help="pending list whose rows hold a miss open")
    checking.add_argument("--plots", help="write the plots of doc/relations.rst into this folder")
    checking.set_defaults(handler=checked)

    built = commands.add_parser("build", help="write the schematic netlists from a design file")
    built.add_argument("design", help="design file, e.g. design/dac8.json")
    built.add_argument("-o", "--output", default="netlist")
    built.set_defaults(handler=netlists)

    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kits.KitError, SpiceError, sizing.SizingError, build.BuildError, fit.FitError,
            check.CheckError) as error:
        print(f"monotrim: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
