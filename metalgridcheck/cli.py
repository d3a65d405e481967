import argparse
import sys

from metalgridcheck.kit import Kit, KitError


def show(value):
    if value is None:
        return "none"
    if isinstance(value, tuple):
        if all(isinstance(item, tuple) for item in value):
            return " ".join("/".join(str(number) for number in item) for item in value)
        return " ".join(show(item) for item in value)
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def facts(arguments):
    kit = Kit(arguments.pdk_root, arguments.kit)
    template = kit.template()
    print(f"kit {kit.name} at {kit.root}: {template.cells} cells measured in {kit.gds_path.name}, "
          f"dbu {template.dbu:g} um, site {template.site_name}")

    for fact in template.facts():
        if fact.spread:
            spread = ", ".join(f"{show(value)} in {count}" for value, count in fact.spread.items())
        else:
            spread = f"from {kit.tech_lef_path.name}"
        print(f"{fact.name:15} {show(fact.value):28} {spread}")
        for cell, value in fact.interior:
            print(f"{'':15} interior {cell} {show(value)}")
    return 0


def main(argv=None):
    kit_options = argparse.ArgumentParser(add_help=False)
    kit_options.add_argument("--pdk-root", help="PDK root (default: $PDK_ROOT)")
    kit_options.add_argument("--kit", default="ihp-sg13g2", help="kit name under the PDK root")

    parser = argparse.ArgumentParser(prog="metalgridcheck")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("facts", parents=[kit_options], help="print the template facts read from the kit")
    command.set_defaults(run=facts)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except KitError as error:
        print(f"metalgridcheck: {error}", file=sys.stderr)
        return 2
