from pathlib import Path

CELLS = Path(__file__).resolve().parents[2] / "cells"


def edited(folder, cell, sizes=None, dropped=()):
    """A copy of cells/CELL.cdl with the widths of some devices changed and others left out."""
    sizes = sizes or {}
    lines = []
    for line in (CELLS / f"{cell}.cdl").read_text().splitlines():
        name = line.split(" ", 1)[0]
        if name in dropped:
            continue
        if name in sizes:
            line = " ".join(f"w={sizes[name]}" if word.startswith("w=") else word for word in line.split())
        lines.append(line)
    path = Path(folder) / f"{cell}.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path
