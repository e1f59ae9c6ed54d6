import sys

from heskew import chain, kit as kit_module, pathcheck, paths, sta


def main(path_name="chain8_a", corner_name="tt_025C_0v90", input_edge="fall", liberty_folder="build/lib", build="build"):
    kit = kit_module.find()
    corner = kit_module.corner(corner_name)
    path = paths.read(paths.PATH_FOLDER / f"{path_name}.path")
    reports = sta.run(path, f"{liberty_folder}/heskew__{corner_name}.lib", f"{build}/probes/path_slews").reports
    models = chain.model_lines(kit, corner, folder=f"{build}/models")
    (nets,) = chain.run(kit, corner, [chain.Run(path, path.input_slew)], pathcheck.window(reports), models,
                        f"{build}/run", f"{build}/cache", title="probe")
    print(f"{path_name} at {corner_name}, {input_edge} input: slew on each net, OpenSTA against ngspice")
    for index, (net, report) in enumerate(zip(nets, reports[input_edge].nets)):
        edge = chain.net_edge(path, index, input_edge)
        spice = net.slew[edge] * 1e9
        print(f"{report.net:>4} {edge:<4} {report.slew:9.4f} ns {spice:9.4f} ns {100 * (report.slew / spice - 1):7.2f}%  "
              f"load {report.load * 1e3:7.2f} fF")


if __name__ == "__main__":
    main(*sys.argv[1:])
