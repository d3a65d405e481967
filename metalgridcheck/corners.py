import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "dividers.limits.toml"


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        """The section of the kit's cornerMOSlv.lib for this process."""
        return f"mos_{self.process}"


def corners(path=LIMITS):
    """The corners of the specification, in its order."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corners of {path}: {error}") from error
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from error
    if not found:
        raise CornerError(f"{path} names no corner")
    return tuple(found)
