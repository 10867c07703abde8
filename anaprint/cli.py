"""The anaprint command"""

import argparse
import sys
from pathlib import Path

from anaprint import benches, design, layout, netlist
from anaprint.kit import KitError
from anaprint.layout import LayoutError


def command_netlist(arguments) -> None:
    sizes = design.load_sizes(arguments.sizes, design.load_design(arguments.design))
    for path in netlist.write(sizes, arguments.output):
        print(f"anaprint netlist: wrote {path}")


def command_layout(arguments) -> None:
    sizes = design.load_sizes(arguments.sizes, design.load_design(arguments.design))
    gds = layout.build(sizes, Path(arguments.build))
    print(f"anaprint layout: wrote {gds}")


def command_bench(arguments) -> None:
    sizes = design.load_sizes(arguments.sizes, design.load_design(arguments.design))
    writers = {"settle": benches.write_settle, "sweep": benches.write_sweep}
    names = writers if arguments.name == "all" else [arguments.name]
    for name in names:
        print(f"anaprint bench: wrote {writers[name](sizes, benches.BENCH_FOLDER / f'{name}.sp')}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="anaprint", description="Sizes, netlists and layouts of the ID tile")
    parser.add_argument("--design", default=design.DESIGN_FILE, type=Path, help="the design file")
    parser.add_argument("--sizes", default=design.SIZES_FILE, type=Path, help="the sizes file")
    verbs = parser.add_subparsers(dest="verb", required=True)

    verb = verbs.add_parser("netlist", help="write the sized cell netlists")
    verb.add_argument("--output", default=netlist.CELLS_FOLDER, type=Path)
    verb.set_defaults(run=command_netlist)

    verb = verbs.add_parser("bench", help="write the bench decks")
    verb.add_argument("name", choices=["all", "settle", "sweep"], nargs="?", default="all")
    verb.set_defaults(run=command_bench)

    verb = verbs.add_parser("layout", help="write the Magic scripts and build the GDS")
    verb.add_argument("--build", default=design.ROOT / "build", type=Path)
    verb.set_defaults(run=command_layout)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (design.DesignError, KitError, LayoutError) as error:
        print(f"anaprint {arguments.verb}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
