import argparse
import sys

from terraphase import netlist, params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="terraphase")
    parser.add_argument("design")
    parser.add_argument("--netlist", help="folder for the SPICE netlists")
    parser.add_argument("--gds", help="folder for the layouts")
    args = parser.parse_args(argv)
    try:
        design = params.load(args.design)
    except params.ParameterError as error:
        print(f"terraphase: {error}", file=sys.stderr)
        return 2
    if args.netlist:
        for path in netlist.write(design, args.netlist):
            print(f"wrote {path}")
    if args.gds:
        from terraphase import tiler

        try:
            written = tiler.Tiler(design).write(args.gds)
        except RuntimeError as error:
            print(f"terraphase: {error}", file=sys.stderr)
            return 2
        for path in written:
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
