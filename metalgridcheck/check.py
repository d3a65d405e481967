import json
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from metalgridcheck.connectivity import ConnectivityDeck
from metalgridcheck.kit import Kit, KitError
from metalgridcheck.report import MISSING, DeckInputError
from metalgridcheck.template import TemplateDeck


@dataclass
class Outcome:
    deck: str
    cell: str
    code: int
    lines: list = field(default_factory=list)
    failed: dict = field(default_factory=dict)
    reason: str = ""
    stopped: str = ""

    def verdict(self):
        if self.reason:
            return f"{self.deck} cannot run"
        if self.stopped:
            return f"{self.deck} stopped after {sum(self.failed.values())} findings"
        if not self.failed:
            return f"{self.deck} clean"
        count = sum(self.failed.values())
        return f"{self.deck} {count} finding{'' if count == 1 else 's'} ({', '.join(sorted(self.failed))})"


def template_report(kit, gds, cell, schematic, intent):
    return TemplateDeck(kit).check_file(gds, cell)


def connectivity_report(kit, gds, cell, schematic, intent, capacitance=True):
    return ConnectivityDeck(kit, capacitance=capacitance).check_file(gds, cell, schematic, intent)


DECKS = (("template", template_report), ("connectivity", connectivity_report))


def run_deck(deck, report_of, kit, gds, cell, schematic, intent, out):
    try:
        if isinstance(kit, Exception):
            raise kit
        report = report_of(kit, gds, cell, schematic, intent)
        report.write(Path(out) / deck)
    except (DeckInputError, KitError, OSError, RuntimeError) as error:
        return Outcome(deck, cell, MISSING, reason=str(error))
    # a crash in a deck is reported as such and never read as clean
    except Exception as error:
        return Outcome(deck, cell, MISSING, reason=f"{type(error).__name__}: {error}")
    failed = {}
    for finding in report.failed:
        failed[finding.rule] = failed.get(finding.rule, 0) + 1
    lines = list(report.lines())
    if report.stopped:
        lines.append(f"{deck} {report.cell}: stopped: {report.stopped}")
    return Outcome(deck, report.cell, report.exit_code, lines, failed, stopped=report.stopped or "")


def record_missing(outcome, cell, gds, out):
    """The reason of a deck that cannot run, in place of its markers and summary of an earlier run."""
    outcome.cell = cell
    folder = Path(out) / outcome.deck
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.lyrdb").unlink(missing_ok=True)
        summary = {"deck": outcome.deck, "cell": cell, "source": str(gds), "exit_code": MISSING,
                   "error": outcome.reason, "findings": []}
        (folder / f"{cell}.json").write_text(json.dumps(summary, indent=2) + "\n")
    except OSError as error:
        outcome.reason += f"; cannot write {folder / (cell + '.json')}: {error}"
    outcome.lines = [f"{outcome.deck} {cell}: cannot run: {outcome.reason}"]


def run(gds, cell=None, schematic=None, intent=None, out="build/check", kit=None, pdk_root=None,
        kit_name="ihp-sg13g2", decks=DECKS):
    """The outcome of each deck on one cell, in the order of decks."""
    if kit is None:
        try:
            kit = Kit(pdk_root, kit_name)
        except KitError as error:
            kit = error
    outcomes = [run_deck(deck, report_of, kit, gds, cell, schematic, intent, out) for deck, report_of in decks]

    # a deck that cannot run takes the cell name that another deck found
    named = cell or next((outcome.cell for outcome in outcomes if not outcome.reason), None) or Path(gds).stem
    for outcome in outcomes:
        if outcome.reason:
            record_missing(outcome, named, gds, out)
    return outcomes


def worst(outcomes):
    return max((outcome.code for outcome in outcomes), default=MISSING)


def main(arguments):
    decks = DECKS
    if getattr(arguments, "no_capacitance", False):
        decks = tuple((deck, partial(report_of, capacitance=False) if report_of is connectivity_report else report_of)
                      for deck, report_of in DECKS)
    outcomes = run(arguments.gds, arguments.cell, arguments.schematic, arguments.intent, arguments.out,
                   pdk_root=arguments.pdk_root, kit_name=arguments.kit, decks=decks)
    for outcome in outcomes:
        for line in outcome.lines:
            print(line)
    code = worst(outcomes)
    cell = outcomes[0].cell
    verdicts = ", ".join(outcome.verdict() for outcome in outcomes)
    print(f"check {cell}: {verdicts}; exit {code}; markers in {arguments.out}")
    return code
