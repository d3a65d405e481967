import argparse
import sys
from pathlib import Path

from metalgridcheck import area, block, check, kit_scan
from metalgridcheck.connectivity import ConnectivityDeck
from metalgridcheck.kit import Kit, KitError
from metalgridcheck.report import MISSING, DeckInputError
from metalgridcheck.template import TemplateDeck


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


def show_report(deck, report, out):
    """Print one line per finding and a summary line, write the markers, and return the exit code."""
    for line in report.lines():
        print(line)
    markers, _ = report.write(out)
    failed = sorted({finding.rule for finding in report.failed})
    count = len(report.failed)
    verdict = f"{count} finding{'' if count == 1 else 's'} ({', '.join(failed)})" if failed else "clean"
    if report.stopped:
        print(f"metalgridcheck: {report.stopped}", file=sys.stderr)
        verdict += ", then stopped"
    print(f"{deck} {report.cell}: {verdict}; markers in {markers}")
    return report.exit_code


def template(arguments):
    deck = TemplateDeck(Kit(arguments.pdk_root, arguments.kit))
    return show_report("template", deck.check_file(arguments.gds, arguments.cell), arguments.out)


def connectivity(arguments):
    deck = ConnectivityDeck(Kit(arguments.pdk_root, arguments.kit), capacitance=not arguments.no_capacitance,
                            work=Path(arguments.out) / "pex")
    report = deck.check_file(arguments.gds, arguments.cell, arguments.schematic, arguments.intent)
    return show_report("connectivity", report, arguments.out)


def main(argv=None):
    kit_options = argparse.ArgumentParser(add_help=False)
    kit_options.add_argument("--pdk-root", help="PDK root (default: $PDK_ROOT)")
    kit_options.add_argument("--kit", default="ihp-sg13g2", help="kit name under the PDK root")

    # the options of the connectivity deck, which check passes on to it
    netlist_options = argparse.ArgumentParser(add_help=False)
    netlist_options.add_argument("gds", help="layout to check")
    netlist_options.add_argument("--cell", help="cell to check (default: the only top cell)")
    netlist_options.add_argument("--schematic", help="CDL or SPICE schematic that names the internal nets")
    netlist_options.add_argument("--intent", help="TOML file of the cells' stated dynamic nets, clocks and pairs "
                                                  "(needs --schematic)")
    netlist_options.add_argument("--no-capacitance", action="store_true",
                                 help="report dynamic nodes without running klayout-pex for their capacitance")

    parser = argparse.ArgumentParser(prog="metalgridcheck")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("facts", parents=[kit_options], help="print the template facts read from the kit")
    command.set_defaults(run=facts)

    command = commands.add_parser("template", parents=[kit_options],
                                  help="check a cell against the row template of the kit")
    command.add_argument("gds", help="layout to check")
    command.add_argument("--cell", help="cell to check (default: the only top cell)")
    command.add_argument("--out", default="build/template", help="folder for CELL.lyrdb and CELL.json")
    command.set_defaults(run=template)

    command = commands.add_parser("connectivity", parents=[kit_options, netlist_options],
                                  help="check the extracted netlist of a cell for undriven gates, single-terminal "
                                       "nets, tap reach and dynamic nodes")
    command.add_argument("--out", default="build/connectivity", help="folder for CELL.lyrdb and CELL.json")
    command.set_defaults(run=connectivity)

    command = commands.add_parser("kit-scan", parents=[kit_options],
                                  help="run the decks over sg13g2_stdcell and time the kit's DRC and LVS beside "
                                       "them")
    command.add_argument("--out", default="doc/kit_scan.md", help="page to write")
    command.add_argument("--work", default="build/kit_scan",
                         help="folder for the scan GDS, the DRC and LVS runs and the klayout-pex runs")
    command.add_argument("--findings-only", action="store_true",
                         help="print the findings part of the page and run no DRC, LVS or klayout-pex")
    command.set_defaults(run=kit_scan.main)

    command = commands.add_parser("block-report", parents=[kit_options],
                                  help="write the routed block's figures, and compare them with a committed page")
    command.add_argument("--work", default="build/block", help="run folder of the block")
    command.add_argument("--signoff", default="build/signoff/dividers/report.json", help="signoff's report.json")
    command.add_argument("--out", default="doc/block.md", help="page to write")
    command.add_argument("--compare", help="committed page whose figures must equal the run's")
    command.set_defaults(run=block.main)

    command = commands.add_parser("area", parents=[kit_options],
                                  help="write the cells' area and devices beside the reference's, and compare them "
                                       "with a committed page")
    command.add_argument("lef", nargs="+", help="LEF abstract of each cell, named CELL.lef")
    command.add_argument("--reference", default=area.REFERENCE, help="kit cell to compare with")
    command.add_argument("--schematics", default=area.SCHEMATICS, help="folder of the cells' schematics (CELL.cdl)")
    command.add_argument("--out", default="doc/area.md", help="page to write")
    command.add_argument("--compare", help="committed page whose figures must equal the run's")
    command.set_defaults(run=area.main)

    command = commands.add_parser("check", parents=[kit_options, netlist_options],
                                  help="run the template deck and the connectivity deck on a cell")
    command.add_argument("--out", default="build/check", help="folder for template/ and connectivity/, each with "
                                                              "CELL.lyrdb and CELL.json")
    command.set_defaults(run=check.main)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (KitError, DeckInputError, kit_scan.ScanError, block.BlockError, area.AreaError) as error:
        print(f"metalgridcheck: {error}", file=sys.stderr)
        return MISSING
