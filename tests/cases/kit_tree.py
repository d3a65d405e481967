from pathlib import Path

import klayout.db as kdb

GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"


def _mirror(source, target, changes):
    target.mkdir(parents=True)
    for entry in sorted(source.iterdir()):
        below = {path.relative_to(entry.name): content for path, content in changes.items()
                 if path.parts[0] == entry.name and len(path.parts) > 1}
        if Path(entry.name) in changes:
            if changes[Path(entry.name)] is not None:
                (target / entry.name).write_bytes(changes[Path(entry.name)])
        elif below:
            _mirror(entry, target / entry.name, below)
        else:
            (target / entry.name).symlink_to(entry)


def mirror_kit(pdk_root, target_root, changes, name="ihp-sg13g2"):
    """Mirror a kit as symlinks; changes maps kit-relative paths to new bytes, or to None to drop the file."""
    changes = {Path(path): content for path, content in changes.items()}
    _mirror(Path(pdk_root) / name, Path(target_root) / name, changes)
    return Path(target_root)


def strip_layer(gds_in, gds_out, layer, cells=None):
    """Copy a GDS with one layer's shapes removed from the named cells, or from all cells."""
    layout = kdb.Layout()
    layout.read(str(gds_in))
    index = layout.find_layer(*layer)
    for cell in layout.each_cell():
        if index is not None and (cells is None or cell.name in cells):
            cell.shapes(index).clear()
    layout.write(str(gds_out))
    return Path(gds_out).read_bytes()
