import os
import time
from pathlib import Path

import klayout.db as kdb

from metalgridcheck.pex import NetCapacitance, PexError

RUNNER_WITHOUT_REPORT = """\
import sys
sys.exit(0)
"""

RUNNER_WITH_GARBLED_REPORT = """\
import sys
from pathlib import Path

folder = Path(next(word for word in sys.argv if word.startswith("--run_dir=")).split("=", 1)[1])
(folder / "scan_kit_scan_top_full.lyrdb").write_text("<report-database><categories>")
sys.exit(1)
"""

RUNNER_THAT_CRASHES = """\
import sys
from pathlib import Path

folder = Path(next(word for word in sys.argv if word.startswith("--run_dir=")).split("=", 1)[1])
(folder / "scan_kit_scan_top_full.lyrdb").write_text("")
sys.exit(3)
"""

RUNNER_WITH_ONE_RULE = """\
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

folder = Path(next(word for word in sys.argv if word.startswith("--run_dir=")).split("=", 1)[1])
database = rdb.ReportDatabase("drc")
cell = database.create_cell("kit_scan_top")
flagged = database.create_category("M1.b")
database.create_category("M1.a")
item = database.create_item(cell.rdb_id(), flagged.rdb_id())
item.add_value(kdb.DBox(0, 0, 1, 1))
database.save(str(folder / "scan_kit_scan_top_full.lyrdb"))
sys.exit(1)
"""

RUNNER_THAT_HANGS = """\
import time

time.sleep(60)
"""

LVS_HEAD = """\
import sys
from pathlib import Path

options = dict(word[2:].split("=", 1) for word in sys.argv[1:] if "=" in word)
folder = Path(options["run_dir"])
stem = Path(options["layout"]).name.split(".")[0]
"""

LVS_THAT_MATCHES = LVS_HEAD + """\
(folder / f"{stem}.lvsdb").write_text("#%lvsdb-klayout\\n")
(folder / f"{stem}.log").write_text(options["topcell"] + " INFO : Congratulations! Netlists match.\\n")
"""

LVS_THAT_MISMATCHES = LVS_HEAD + """\
(folder / f"{stem}.lvsdb").write_text("#%lvsdb-klayout\\n")
(folder / f"{stem}.log").write_text("ERROR : Netlists don't match\\n")
"""

LVS_WITHOUT_VERDICT = LVS_HEAD + """\
(folder / f"{stem}.lvsdb").write_text("#%lvsdb-klayout\\n")
(folder / f"{stem}.log").write_text("Starting SG13G2 LVS Comparison\\n")
"""

LVS_WITHOUT_REPORT = LVS_HEAD + """\
(folder / f"{stem}.log").write_text("INFO : Congratulations! Netlists match.\\n")
"""

LVS_THAT_CRASHES = LVS_HEAD + """\
(folder / f"{stem}.lvsdb").write_text("#%lvsdb-klayout\\n")
(folder / f"{stem}.log").write_text("INFO : Congratulations! Netlists match.\\n")
sys.exit(1)
"""


def small_library(kit, out, cells, floating=None, unlabelled=()):
    """A copy of the kit GDS with only the named cells, floating NMOS added below some and the labels of others removed.

    Each floating NMOS is an Activ strip crossed by GatPoly with no contact, so the deck finds an
    undriven gate and three single-terminal nets (gate, source and drain) for each.
    """
    layout = kdb.Layout()
    layout.read(str(kit.gds_path))
    for cell in list(layout.top_cells()):
        if cell.name not in cells:
            layout.prune_cell(cell.cell_index(), -1)

    activ = layout.layer(*kit.layer("Activ"))
    poly = layout.layer(*kit.layer("GatPoly"))
    for name, count in (floating or {}).items():
        cell = layout.cell(name)
        for index in range(count):
            x = cell.dbbox().left + 0.2 + 1.5 * index
            cell.shapes(activ).insert(kdb.DBox(x, -1.2, x + 1.0, -0.8))
            cell.shapes(poly).insert(kdb.DBox(x + 0.43, -1.4, x + 0.57, -0.6))

    for name in unlabelled:
        cell = layout.cell(name)
        for label in ("Metal1.text", "Metal2.text"):
            index = layout.find_layer(*kit.layer(label))
            if index is not None:
                cell.shapes(index).clear()
    layout.write(str(out))
    return Path(out).read_bytes()


class StubPex:
    """A stand-in for pex.net_capacitance that waits the seconds given for a cell and then gives its farads by net.

    A cell in errors raises PexError with that text, and a net whose farads are None gets no entry. Each call
    records its arguments and the number of CPUs the process was held to.
    """

    def __init__(self, farads, seconds=None, errors=None):
        self.farads = farads
        self.seconds = seconds or {}
        self.errors = errors or {}
        self.calls = []

    def __call__(self, gds, cell, schematic, nets, work, **options):
        self.calls.append({"gds": Path(gds), "cell": cell, "schematic": Path(schematic), "nets": list(nets),
                           "work": Path(work), "options": options, "cpus": len(os.sched_getaffinity(0))})
        time.sleep(self.seconds.get(cell, 0.0))
        if cell in self.errors:
            raise PexError(self.errors[cell])
        return {net: NetCapacitance(net, value, f"${index}", "Metal1", 0.5, 0.5)
                for index, (net, value) in enumerate(self.farads[cell].items()) if value is not None}
