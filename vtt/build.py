"""Builds the GDS and LEF of named cells, one run folder each."""

import argparse
import shutil
import sys

from vtt import ROOT, layout, lef, library
from vtt.magic import MagicError
from vtt.template import TemplateError, load as load_template

BUILD = ROOT / "build"


def build_cell(name, template=None):
    template = template or load_template()
    info = library.cell(name)
    folder = BUILD / "cells" / info.name
    # Devices are drawn afresh on each build, so that a change of the generator's options shows.
    shutil.rmtree(folder, ignore_errors=True)
    gds = layout.build(info.name, info.source, BUILD / "gds" / f"{info.name}.gds", folder, template)
    text = lef.abstract(gds, info.name, info.lef_pins(), info.kind, template)
    lef.write(BUILD / "lef" / f"{info.name}.lef", text, "python -m vtt.build",
              f"build/gds/{info.name}.gds")
    return gds


def build_sites(template=None):
    return lef.write(BUILD / "lef" / "vtt_site.lef", lef.sites(template or load_template()),
                     "python -m vtt.build --sites", "tech/template.yaml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vtt.build", description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names, short (inv_1) or full (vtt_inv_1)")
    parser.add_argument("--sites", action="store_true", help="write build/lef/vtt_site.lef")
    parser.add_argument("--list", action="store_true", help="print the full name of every cell that has a layout source")
    parser.add_argument("--check", action="store_true", help="only check that the named cells exist")
    args = parser.parse_args(argv)
    try:
        if args.list:
            print(" ".join(name for name, info in library.load().items() if info.drawn))
            return 0
        if args.check:
            for name in args.cells:
                info = library.cell(name)
                if not info.drawn:
                    raise library.LibraryError(f"{info.short} has a schematic but no layout source "
                                               f"{info.source.relative_to(ROOT)} yet")
            return 0
        template = load_template()
        if args.sites:
            print(build_sites(template).relative_to(ROOT))
        for name in args.cells:
            print(build_cell(name, template).relative_to(ROOT))
    except (library.LibraryError, TemplateError, layout.LayoutError, lef.LefError, MagicError) as error:
        print(f"vtt.build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
