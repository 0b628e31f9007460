import os
from dataclasses import dataclass
from pathlib import Path

from efidle.tech import ROOT, read_toml


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str


def workers():
    return len(os.sched_getaffinity(0))


def positive(text):
    """A count of at least one, for the command lines."""
    value = int(text)
    if value < 1:
        raise ValueError(text)
    return value


def read_corners(config=ROOT / "signoff" / "efidle.toml"):
    data = read_toml(config, CornerError)
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), Path(entry["lib"][0]).name))
        except (KeyError, IndexError, TypeError, ValueError):
            raise CornerError(f"{config}: a [[corner]] lacks name, process, vdd, temp or lib") from None
    if not corners:
        raise CornerError(f"{config}: no [[corner]]")
    return corners
