import argparse
import sys
import time
from pathlib import Path

from . import (accuracy, active, arcs as arcs_module, campaign, chain, coupled, driver_model, flow, kit as kit_module, liberty,
               lvf, moments, montecarlo, nominal, pathcheck, pocv, rerun, study, tables)
from .arcs import FunctionError


def cell_names(kit, names):
    return [kit.cell_name(name) for name in names]


def characterize(arguments):
    kit = kit_module.find(arguments.kit)
    cells = cell_names(kit, arguments.cells or flow.DEFAULT_CELLS)
    corners = [kit_module.corner(name) for name in (arguments.corners or flow.DEFAULT_CORNERS)]
    build = Path(arguments.build)
    listed = flow.left_out_arcs(arguments.pending)
    absent_listed = flow.absent_cells(arguments.pending)
    grids = flow.read_grids(arguments.grids) if arguments.grids else None
    if arguments.sample and grids is None:
        raise nominal.CharacterisationError("a sample is simulated on the committed grids, so --sample needs --grids")
    sample = flow.read_sample(arguments.sample, cells, [corner.name for corner in corners]) if arguments.sample else None
    options = dict(models=arguments.models, run_root=build / "run", cache_root=build / "cache", model_folder=build / "models",
                   transistor_cap=arguments.transistor_cap, workers=arguments.workers)
    results, absent = [], {}
    for corner in corners:
        for cell in cells:
            start = time.perf_counter()
            short = arcs_module.short_name(cell)
            try:
                if grids is None:
                    result = nominal.characterise(kit, corner, cell, **options)
                    note = f"{len(result.between)} centres past the refinement target"
                else:
                    if (corner.name, short) not in grids:
                        raise nominal.CharacterisationError(f"{arguments.grids} has no grid for {short} at {corner.name}")
                    grid = grids[corner.name, short]
                    committed = flow.committed_result(Path(arguments.committed) / f"heskew__{corner.name}.lib", cell, corner.name, grid)
                    keys = sample[corner.name, short] if sample else None
                    result, (allowance, share, seconds) = flow.rerun(kit, corner, cell, grid, keys, committed, **options)
                    note = (f"{'sample ' + ', '.join(keys) if keys else 'every state'} on the committed grid, largest departure "
                            f"from {arguments.committed} {allowance:.2f} of the 1% or 0.5 ps allowance ({share * 100:.2f}%, {seconds * 1e12:.2f} ps)")
            except nominal.CharacterisationError as error:
                absent[cell, corner.name] = str(error)
                print(f"{cell} {corner.name}: left out, {error}", flush=True)
                continue
            path = flow.save(result, build)
            results.append(result)
            left = f", left out {', '.join(result.left_out)}" if result.left_out else ""
            print(f"{cell} {corner.name}: {len(result.slews)} slews by {len(result.loads)} loads, {result.decks} decks, "
                  f"{note}{left}, {time.perf_counter() - start:.0f} s; {path}", flush=True)
    if grids is None and results:
        print(f"wrote {flow.write_grids(results, build / 'grids.toml')}")
    if not arguments.no_liberty:
        written = [(cell, corner.name) for corner in corners for cell in cells if (cell, corner.name) not in absent]
        write_libraries(kit, written, build, arguments.pending, arguments.moments)
    missing = flow.unlisted(results, listed) + [f"heskew:liberty:{cell}/{corner}/present  {reason}"
                                                for (cell, corner), reason in absent.items() if (cell, corner) not in absent_listed]
    if missing:
        print("heskew: left out but not on the pending list:\n" + "\n".join(missing), file=sys.stderr)
        return 1
    return 0


def write_libraries(kit, written, build, pending, moments_folder, committed=None, grids=None):
    """Liberty files of (cell, corner) pairs, a file a corner, from the nominal results in the build folder or, given a
    committed folder, from its Liberty files, with the LVF groups of the fitted moments."""
    skipped = flow.left_out_arcs(pending)
    for corner in dict.fromkeys(corner for _, corner in written):
        if committed is None:
            results = [flow.load(build, cell, corner) for cell, at in written if at == corner]
        else:
            results = [flow.committed_result(Path(committed) / f"heskew__{corner}.lib", cell, corner,
                                             grids[corner, arcs_module.short_name(cell)])
                       for cell, at in written if at == corner]
        fitted = lvf.without_sigma(lvf.fitted_states(moments_folder, corner), corner,
                                   driver_model.sigma_left_out(driver_model.listed_stages(pending)))
        path = flow.write_library(kit, corner, results, Path(build) / "lib", skipped, fitted)
        with_groups = sum(bool(timing.ocv) for cell in liberty.read(path).cells for pin in cell.pins for timing in pin.timing)
        print(f"wrote {path}, {with_groups} timing groups with LVF groups")


def liberty_command(arguments):
    kit = kit_module.find(arguments.kit)
    cells = cell_names(kit, arguments.cells or flow.DEFAULT_CELLS)
    absent = flow.absent_cells(arguments.pending)
    written = [(cell, corner) for corner in (arguments.corners or flow.DEFAULT_CORNERS) for cell in cells if (cell, corner) not in absent]
    grids = flow.read_grids(arguments.grids) if arguments.committed else None
    write_libraries(kit, written, Path(arguments.build), arguments.pending, arguments.moments, arguments.committed, grids)
    return 0


def montecarlo_command(arguments):
    kit = kit_module.find(arguments.kit)
    cells = cell_names(kit, arguments.cells or flow.DEFAULT_CELLS)
    corners = arguments.corners or list(flow.DEFAULT_CORNERS)
    failures = campaign.campaign(kit, corners, cells, flow.read_grids(arguments.grids), arguments.committed, arguments.build,
                                 arguments.moments, arguments.run, arguments.workers, not arguments.no_held_out,
                                 left_out=tables.left_out_models(arguments.pending),
                                 tables_too=not arguments.held_out_only,
                                 slew_left_out=set(tables.listed_slew(arguments.pending)))
    listed = accuracy.listed_fits(arguments.pending)
    unlisted = [f"heskew-fit:{cell}/{corner}/{state}  no moments, {'; '.join(reasons)}"
                for (corner, cell, state), reasons in failures.items() if (cell, corner, state) not in listed]
    if unlisted:
        print("heskew: Monte Carlo states left out but not on the pending list:\n" + "\n".join(unlisted), file=sys.stderr)
        return 1
    return 0


def rederive_command(arguments):
    kit = kit_module.find(arguments.kit)
    campaign.rederive(kit, arguments.corners or list(flow.DEFAULT_CORNERS), flow.read_grids(arguments.grids),
                      arguments.committed, arguments.build, arguments.moments, arguments.workers,
                      left_out=tables.left_out_models(arguments.pending),
                      slew_left_out=set(tables.listed_slew(arguments.pending)))
    return 0


def refit_command(arguments):
    campaign.refit(arguments.corners or list(flow.DEFAULT_CORNERS), flow.read_grids(arguments.grids), arguments.committed,
                   arguments.moments, left_out=tables.left_out_models(arguments.pending),
                   slew_left_out=set(tables.listed_slew(arguments.pending)))
    return 0


def montecarlo_check(arguments):
    """The residual and held-out gates on the committed moments, then the committed decks run again."""
    kit = kit_module.find(arguments.kit)
    corners = arguments.corners or list(flow.DEFAULT_CORNERS)
    cells = cell_names(kit, arguments.cells or flow.DEFAULT_CELLS)
    grids = flow.read_grids(arguments.grids)
    lines, failed = accuracy.tables_gate(arguments.moments, corners, grids, arguments.pending, cells)
    print("\n".join(lines))
    lines, missed = accuracy.covariance_gate(arguments.moments, corners)
    failed += missed
    print("\n".join(lines))
    lines, missed = accuracy.form_gate(arguments.moments, corners)
    failed += missed
    print("\n".join(lines))
    lines, missed, fits_by_corner = accuracy.residual_gate(arguments.moments, corners, arguments.pending)
    print("\n".join(lines))
    failed += missed
    left_out = tables.left_out_models(arguments.pending)
    slew_left_out = set(tables.listed_slew(arguments.pending))
    results, missed = accuracy.held_out_gate(arguments.moments, corners, fits_by_corner, cells, left_out, slew_left_out)
    if left_out:
        print("left out as a whole: " + ", ".join(f"{cell} at {corner}" for cell, corner in sorted(left_out)))
    if slew_left_out:
        print("output-slew figures left out: " + ", ".join(f"{cell} at {corner}" for cell, corner in sorted(slew_left_out)))
    print("\n".join(result.line() for result in results))
    print(accuracy.false_failure_note(results))
    failed += missed
    if not arguments.no_rerun:
        failed += rerun_misses(*rerun.rerun_check(kit, arguments.moments, grids, arguments.committed, arguments.build,
                                                  arguments.workers))
    return verdict(failed, "Monte Carlo gates")


def rerun_misses(share, where):
    return [f"rerun departs {share:.2f} of the 1% or 0.5 ps allowance: {where}"] if share > 1 else []


def verdict(failed, what):
    if failed:
        print(f"heskew: {what} missed:\n" + "\n".join(failed), file=sys.stderr)
        return 1
    return 0


def samples_command(arguments):
    kit = kit_module.find(arguments.kit)
    cell = kit.cell_name(arguments.cell)
    grid = flow.read_grids(arguments.grids)[arguments.corner, arcs_module.short_name(cell)]
    path = campaign.export_samples(arguments.build, arguments.corner, cell, arguments.state, arguments.slew_index,
                                   arguments.load_index, grid, arguments.run, arguments.output)
    print(f"wrote {path}")
    return 0


def pairs_check(arguments):
    """The stage sigma study against the coupled pair: the driver model of the tables within 10% at every point, or its
    receiver state listed by edge and slew interval, and one committed pair point run again."""
    corners = arguments.corners or list(flow.DEFAULT_CORNERS)
    grids = flow.read_grids(arguments.grids)
    rows = coupled.read_rows(Path(arguments.moments) / "coupled.csv")
    listed = driver_model.listed_stages(arguments.pending)
    partial = driver_model.listed_partial(arguments.pending)
    unknown = sorted(set(partial) - set(flow.DEFAULT_CORNERS))
    lines, failed = accuracy.stage_gate(rows, corners, listed, grids, coupled.table_model, partial=set(partial))
    failed += [f"{corner}: listed as partial but not a corner of the study" for corner in unknown]
    join_rows = active.read_joins(arguments.moments)
    if coupled.TABLE_MODELS and not active.joins_path(arguments.moments).is_file():
        raise active.ActiveError(f"{active.joins_path(arguments.moments)} is missing")
    join_lines, missed = accuracy.join_gate(join_rows, coupled.TABLE_MODELS)
    lines += join_lines
    failed += missed
    print("\n".join(lines))
    if not arguments.no_rerun:
        kit = kit_module.find(arguments.kit)
        share, where = coupled.rerun_check(kit, arguments.moments, grids, arguments.committed, arguments.build, coupled.MODEL,
                                           arguments.workers)
        print(f"{coupled.RERUN_PAIR} at {coupled.RERUN_CORNER}: first blocks again, largest departure {share:.3f} "
              f"of the 1% or 0.5 ps allowance ({where})")
        failed += rerun_misses(share, where)
    return verdict(failed, "stage sigma study")


def pocv_command(arguments):
    """OpenSTA in skew_normal mode on the two-stage path of sta/ against the hand calculation from the moments file."""
    failed = []
    for corner in arguments.corners or flow.DEFAULT_CORNERS:
        lines, misses = pocv.check(corner, Path(arguments.build) / "lib" / f"heskew__{corner}.lib", arguments.moments,
                                   arguments.build, write_expected=arguments.expected)
        print("\n".join(lines))
        failed += misses
    return verdict(failed, "skew_normal path against the hand calculation")


def committed_gate_arguments(step):
    """Options of a gate on committed figures that also runs some committed decks again."""
    step.add_argument("--corners", nargs="*")
    step.add_argument("--workers", type=int, default=None)
    step.add_argument("--grids", default="lib/grids.toml")
    step.add_argument("--committed", default="lib")
    step.add_argument("--moments", default="moments")
    step.add_argument("--no-rerun", action="store_true")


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
    run.add_argument("--grids", help="simulate exactly these committed grids, with no sizing or refinement pass")
    run.add_argument("--sample", help="only these arc states afresh, with --grids; the others come from --committed")
    run.add_argument("--committed", default="lib", help="folder of the committed Liberty files (default: lib)")
    run.add_argument("--moments", default="moments", help="folder of the moments files whose fitted figures give the LVF groups")
    run.set_defaults(handler=characterize)

    write = steps.add_parser("liberty", help="Liberty files from the nominal tables in the build folder")
    write.add_argument("--cells", nargs="*")
    write.add_argument("--corners", nargs="*")
    write.add_argument("--moments", default="moments")
    write.add_argument("--committed", help="nominal tables from the Liberty files of this folder instead of the build folder")
    write.add_argument("--grids", default="lib/grids.toml")
    write.set_defaults(handler=liberty_command)

    sample = steps.add_parser("montecarlo", help="mismatch samples, moments and fits state by state, and the held-out runs")
    sample.add_argument("--cells", nargs="*")
    sample.add_argument("--corners", nargs="*")
    sample.add_argument("--run", required=True, help="name of the run, written into every row it makes")
    sample.add_argument("--workers", type=int, default=None)
    sample.add_argument("--grids", default="lib/grids.toml")
    sample.add_argument("--committed", default="lib")
    sample.add_argument("--moments", default="moments")
    sample.add_argument("--no-held-out", action="store_true")
    sample.add_argument("--held-out-only", action="store_true", help="the held-out runs of finished states, no new tables")
    sample.set_defaults(handler=montecarlo_command)

    again = steps.add_parser("montecarlo-rederive", help="raw rows of every committed state again from its samples, and the "
                                                         "corner's files anew")
    again.add_argument("--corners", nargs="*")
    again.add_argument("--workers", type=int, default=None)
    again.add_argument("--grids", default="lib/grids.toml")
    again.add_argument("--committed", default="lib")
    again.add_argument("--moments", default="moments")
    again.set_defaults(handler=rederive_command)

    refit = steps.add_parser("montecarlo-refit", help="every corner's moments and fits files again from the committed raw rows")
    refit.add_argument("--corners", nargs="*")
    refit.add_argument("--grids", default="lib/grids.toml")
    refit.add_argument("--committed", default="lib")
    refit.add_argument("--moments", default="moments")
    refit.set_defaults(handler=refit_command)

    gates = steps.add_parser("montecarlo-check", help="residual and held-out gates, and the committed decks again")
    gates.add_argument("--cells", nargs="*")
    committed_gate_arguments(gates)
    gates.set_defaults(handler=montecarlo_check)

    export = steps.add_parser("montecarlo-samples", help="raw samples of one Monte Carlo point from the build folder")
    export.add_argument("--corner", required=True)
    export.add_argument("--cell", required=True)
    export.add_argument("--state", required=True)
    export.add_argument("--slew-index", type=int, required=True)
    export.add_argument("--load-index", type=int, required=True)
    export.add_argument("--run", required=True)
    export.add_argument("--grids", default="lib/grids.toml")
    export.add_argument("--output", required=True)
    export.set_defaults(handler=samples_command)

    pairs = steps.add_parser("pairs-check", help="the stage sigma study's committed pairs within 10%% or listed")
    committed_gate_arguments(pairs)
    pairs.set_defaults(handler=pairs_check)

    skew = steps.add_parser("pocv", help="OpenSTA's skew_normal arrival and sigma on a two-stage path against a hand calculation")
    skew.add_argument("--corners", nargs="*")
    skew.add_argument("--moments", default="moments")
    skew.add_argument("--expected", action="store_true", help="write the expected reports in sta/ instead of comparing them")
    skew.set_defaults(handler=pocv_command)

    compare = steps.add_parser("paths", help="OpenSTA on the written Liberty against the transistor-level probe paths")
    pathcheck.add_arguments(compare)
    compare.set_defaults(handler=pathcheck.run)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kit_module.KitError, nominal.CharacterisationError, montecarlo.MonteCarloError, FunctionError, ValueError,
            study.StudyError, chain.ChainError, pocv.PocvError) as error:
        print(f"heskew: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
