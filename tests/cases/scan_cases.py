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
