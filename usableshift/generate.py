import argparse
import sys
from pathlib import Path

from usableshift import template as template_module
from usableshift.cells import CELLS, generator


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.generate")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--template", default=str(template_module.DEFAULT_PATH))
    parser.add_argument("--cells", nargs="*", default=[])
    args = parser.parse_args(argv)

    try:
        template = template_module.load(args.template)
        for name in args.cells or CELLS:
            canvas = generator(name).build(template)
            path = canvas.write_gds(Path(args.out) / f"{name}.gds")
            print(f"{name}: {path}")
    except (template_module.TemplateError, KeyError) as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
