import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

CLEAN, FAILED, MISSING = 0, 1, 2


class DeckInputError(Exception):
    """A deck input is missing or cannot be read; the deck stops with exit code 2."""


@dataclass(frozen=True)
class Finding:
    rule: str
    message: str
    boxes: tuple
    judged: bool = True


class Report:
    """Findings of one deck on one cell, written as a marker database and a JSON summary."""

    def __init__(self, deck, cell, source, dbu, rules):
        self.deck = deck
        self.cell = cell
        self.source = str(source)
        self.dbu = dbu
        self.rules = dict(rules)
        self.findings = []
        self.measured = {}
        # set when a later part of the deck cannot run; the findings made so far are still reported
        self.stopped = None

    def _add(self, rule, message, boxes, judged):
        if rule not in self.rules:
            raise KeyError(f"deck {self.deck} has no rule {rule}")
        self.findings.append(Finding(rule, message, tuple(boxes), judged))

    def fail(self, rule, message, *boxes):
        self._add(rule, message, boxes, True)

    def note(self, rule, message, *boxes):
        self._add(rule, message, boxes, False)

    @property
    def failed(self):
        return [finding for finding in self.findings if finding.judged]

    @property
    def notes(self):
        return [finding for finding in self.findings if not finding.judged]

    @property
    def exit_code(self):
        if self.stopped:
            return MISSING
        return FAILED if self.failed else CLEAN

    def lines(self):
        for finding in self.failed:
            yield f"{self.cell} {finding.rule}: {finding.message}"
        for finding in self.notes:
            yield f"{self.cell} note {finding.rule}: {finding.message}"

    def summary(self):
        return {
            "deck": self.deck,
            "cell": self.cell,
            "source": self.source,
            "exit_code": self.exit_code,
            "stopped": self.stopped,
            "findings": [
                {
                    "rule": finding.rule,
                    "judged": finding.judged,
                    "message": finding.message,
                    "boxes_um": [box_um(box, self.dbu) for box in finding.boxes],
                }
                for finding in self.findings
            ],
            "measured": self.measured,
        }

    def database(self):
        database = rdb.ReportDatabase(self.deck)
        database.generator = f"metalgridcheck {self.deck}"
        database.original_file = self.source
        database.top_cell_name = self.cell
        database.description = f"{self.deck} deck on {self.cell}"
        cell = database.create_cell(self.cell)
        categories = {}
        for rule, description in self.rules.items():
            category = database.create_category(rule)
            category.description = description
            categories[rule] = category
        for finding in self.findings:
            item = database.create_item(cell.rdb_id(), categories[finding.rule].rdb_id())
            item.add_value(finding.message)
            for box in finding.boxes:
                item.add_value(box.to_dtype(self.dbu))
        return database

    def write(self, directory):
        directory = Path(directory)
        directory.mkdir(parents=True, exist_ok=True)
        markers = directory / f"{self.cell}.lyrdb"
        summary = directory / f"{self.cell}.json"
        self.database().save(str(markers))
        summary.write_text(json.dumps(self.summary(), indent=2) + "\n")
        return markers, summary


def box_um(box, dbu):
    """A box in database units as [left, bottom, right, top] in um."""
    return [round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top)]


def pick_cell(layout, name, source):
    """The named cell, or the only top cell; a missing or ambiguous cell stops the deck."""
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise DeckInputError(f"no cell {name} in {source}")
        return cell
    top = list(layout.top_cells())
    if not top:
        raise DeckInputError(f"{source} holds no cells")
    if len(top) > 1:
        raise DeckInputError(f"{source} holds {len(top)} top cells; name one with --cell")
    return top[0]


def read_gds(gds):
    """The layout of a GDS file; a missing or unreadable file stops the deck."""
    gds = Path(gds)
    if not gds.is_file():
        raise DeckInputError(f"GDS {gds} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DeckInputError(f"cannot read GDS {gds}: {error}") from error
    return layout
