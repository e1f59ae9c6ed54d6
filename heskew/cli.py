import argparse
import sys
from pathlib import Path

from . import flow, kit as kit_module, nominal, pathcheck
from .arcs import FunctionError


def cell_names(kit, names):
    return [kit.cell_name(name) for name in names]


def characterize(arguments):
    kit = kit_module.find(arguments.kit)
    cells = cell_names(kit, arguments.cells or flow.DEFAULT_CELLS)
    corners = [kit_module.corner(name) for name in (arguments.corners or flow.DEFAULT_CORNERS)]
    build = Path(arguments.build)
    listed = flow.left_out_arcs(arguments.pending)
    results = []
    for corner in corners:
        for cell in cells:
            result = nominal.characterise(kit, corner, cell, models=arguments.models, run_root=build / "run",
                                          cache_root=build / "cache", model_folder=build / "models",
                                          transistor_cap=arguments.transistor_cap, workers=arguments.workers)
            path = flow.save(result, build)
            results.append(result)
            left = f", left out {', '.join(result.left_out)}" if result.left_out else ""
            print(f"{cell} {corner.name}: {len(result.slews)} slews by {len(result.loads)} loads, {result.decks} decks, "
                  f"{len(result.between)} centres past the refinement target{left}; {path}")
    if not arguments.no_liberty:
        write_libraries(kit, cells, [corner.name for corner in corners], build, arguments.pending)
    missing = flow.unlisted(results, listed)
    if missing:
        print("heskew: arc states left out but not on the pending list:\n" + "\n".join(missing), file=sys.stderr)
        return 1
    return 0


def write_libraries(kit, cells, corners, build, pending):
    skipped = flow.left_out_arcs(pending)
    for corner in corners:
        results = [flow.load(build, cell, corner) for cell in cells]
        path = flow.write_library(kit, corner, results, Path(build) / "lib", skipped)
        print(f"wrote {path}")


def liberty_command(arguments):
    kit = kit_module.find(arguments.kit)
    cells = cell_names(kit, arguments.cells or flow.DEFAULT_CELLS)
    write_libraries(kit, cells, arguments.corners or flow.DEFAULT_CORNERS, Path(arguments.build), arguments.pending)
    return 0


def parser():
    top = argparse.ArgumentParser(prog="heskew")
    top.add_argument("--kit", default=None, help="process kit under $PDK_ROOT (default: $PDK or sky130A)")
    top.add_argument("--build", default="build")
    top.add_argument("--pending", default="signoff/pending", help="pending list whose heskew-arc rows are left out")
    steps = top.add_subparsers(dest="step", required=True)

    run = steps.add_parser("characterize", help="nominal NLDM tables and pin capacitance, then Liberty")
    run.add_argument("--cells", nargs="*")
    run.add_argument("--corners", nargs="*")
    run.add_argument("--models", choices=("subset", "full"), default="subset")
    run.add_argument("--workers", type=int, default=None)
    run.add_argument("--transistor-cap", type=int, default=400)
    run.add_argument("--no-liberty", action="store_true")
    run.set_defaults(handler=characterize)

    write = steps.add_parser("liberty", help="Liberty files from the nominal tables in the build folder")
    write.add_argument("--cells", nargs="*")
    write.add_argument("--corners", nargs="*")
    write.set_defaults(handler=liberty_command)

    compare = steps.add_parser("paths", help="OpenSTA on the written Liberty against the transistor-level probe paths")
    pathcheck.add_arguments(compare)
    compare.set_defaults(handler=pathcheck.run)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kit_module.KitError, nominal.CharacterisationError, FunctionError, ValueError) as error:
        print(f"heskew: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
