from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """One subcircuit instance: its name, nets in order, model and parameters as written."""

    name: str
    nets: tuple
    model: str
    parameters: dict


def _lines(path):
    """Lines with their continuations joined; a continuation after a comment line joins the line before it."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: missing") from None
    lines, last = [], None
    for line in text.splitlines():
        if line.startswith("+") and last is not None:
            lines[last] += " " + line[1:]
            continue
        if not line.lstrip().startswith("*"):
            last = len(lines)
        lines.append(line)
    return lines


def _header(lines, path, name):
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return index, words
    raise NetlistError(f"{path}: no .subckt {name}")


def read_ports(path, name):
    """Port order of the .subckt NAME in a SPICE file, continuation lines joined."""
    _, words = _header(_lines(path), path, name)
    ports = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"{path}: .subckt {name} has no ports")
    return ports


def read_body(path, name):
    """The lines of the .subckt NAME up to its .ends, continuations joined, comments and blank lines dropped."""
    lines = _lines(path)
    start, _ = _header(lines, path, name)
    body = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            return body
        body.append(line)
    raise NetlistError(f"{path}: .subckt {name} has no .ends")


def read_devices(path, name):
    """The X instances of the .subckt NAME, up to its .ends."""
    devices = []
    for line in read_body(path, name):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
        if len(positional) < 2 or any(not key or not value for key, value in pairs):
            raise NetlistError(f"{path}: unreadable instance line: {line.strip()}")
        devices.append(Device(words[0], tuple(positional[:-1]), positional[-1], dict(pairs)))
    return devices
