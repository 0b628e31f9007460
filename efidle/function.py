import itertools
import re
from dataclasses import dataclass
from pathlib import Path


class FunctionError(Exception):
    pass


PRIMITIVES = {
    "not": (lambda values: not values[0], "!{0}"),
    "buf": (lambda values: values[0], "{0}"),
    "and": (all, "({})", "&"),
    "nand": (lambda values: not all(values), "!({})", "&"),
    "or": (any, "({})", "|"),
    "nor": (lambda values: not any(values), "!({})", "|"),
}

# Verilog's one-bit constants, as a tie cell's buf reads them, with their Liberty function
CONSTANTS = {"1'b1": (True, "1"), "1'b0": (False, "0")}


@dataclass(frozen=True)
class Logic:
    """A combinational cell read from its Verilog template: ports in order and each output's function."""

    name: str
    inputs: tuple
    outputs: tuple
    gates: tuple

    def evaluate(self, state):
        values = {net: value for net, (value, _) in CONSTANTS.items()}
        values.update(state)
        for kind, output, inputs in self.gates:
            values[output] = bool(PRIMITIVES[kind][0]([values[net] for net in inputs]))
        return {output: values[output] for output in self.outputs}

    def expression(self, output):
        """The Liberty function string of an output."""
        text = {net: function for net, (_, function) in CONSTANTS.items()}
        text.update({net: net for net in self.inputs})
        for kind, net, inputs in self.gates:
            template = PRIMITIVES[kind]
            if len(template) == 2:
                text[net] = template[1].format(text[inputs[0]])
            else:
                text[net] = template[1].format(template[2].join(text[name] for name in inputs))
        return text[output]

    def states(self):
        return states(self.inputs)

    def support(self, output):
        """The inputs that the output depends on, in port order."""
        return tuple(pin for pin in self.inputs
                     if any(self.evaluate(state)[output] != self.evaluate({**state, pin: True})[output]
                            for state in self.states() if not state[pin]))

    def arcs(self, output):
        """(pin, sense, side states) for each input that the output depends on. Inputs that the output does
        not depend on are held low in every side state, so that a gate beside another in one cell is not
        characterised once for each state of its neighbour."""
        found = []
        support = self.support(output)
        for pin in self.inputs:
            sides, senses = [], set()
            for state in self.states():
                if state[pin] or any(state[net] for net in self.inputs if net not in support):
                    continue
                low = self.evaluate(state)[output]
                high = self.evaluate({**state, pin: True})[output]
                if low != high:
                    side = {net: value for net, value in state.items() if net != pin}
                    sides.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if not sides:
                continue
            if len(senses) != 1:
                raise FunctionError(f"{self.name}: {pin} to {output} is not unate; such arcs are not characterised")
            found.append((pin, senses.pop(), sides))
        return found


def states(inputs):
    """Every input state, as a dict, in counting order with the first input most significant."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((False, True), repeat=len(inputs))]


def when(state):
    """A Liberty condition for an input state."""
    return "&".join(net if value else f"!{net}" for net, value in state.items())


def read(path, name):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FunctionError(f"{path}: missing") from None
    text = re.sub(r"//.*", "", text)
    module = re.search(rf"\bmodule\s+{re.escape(name)}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise FunctionError(f"{path}: no module {name}")
    ports = [port.strip() for port in module.group(1).split(",") if port.strip()]
    body = re.sub(r"\bspecify\b.*?\bendspecify\b", "", module.group(2), flags=re.S)
    directions = {}
    wires = set()
    gates = []
    for statement in body.split(";"):
        words = statement.split(None, 1)
        if not words:
            continue
        keyword, rest = words[0], words[1] if len(words) > 1 else ""
        nets = [net.strip() for net in rest.strip().strip("()").split(",")]
        if keyword in ("input", "output"):
            for net in nets:
                directions[net] = keyword
        elif keyword == "wire":
            wires.update(nets)
        elif keyword in PRIMITIVES:
            if len(nets) < 2 or (len(PRIMITIVES[keyword]) == 2 and len(nets) != 2):
                raise FunctionError(f"{path}: {keyword} ({rest.strip()}) has the wrong number of nets")
            gates.append((keyword, nets[0], tuple(nets[1:])))
        else:
            raise FunctionError(f"{path}: {name}: cannot read '{statement.strip()}'")
    if set(directions) != set(ports):
        raise FunctionError(f"{path}: {name}: ports {ports} and declarations {sorted(directions)} differ")
    inputs = tuple(port for port in ports if directions[port] == "input")
    outputs = tuple(port for port in ports if directions[port] == "output")
    known = set(inputs) | set(CONSTANTS)
    for kind, output, nets in gates:
        unknown = [net for net in nets if net not in known]
        if unknown:
            raise FunctionError(f"{path}: {name}: {kind} reads {', '.join(unknown)} before it is driven")
        if output not in wires and output not in outputs:
            raise FunctionError(f"{path}: {name}: {kind} drives {output}, which is no output or wire")
        if output in known:
            raise FunctionError(f"{path}: {name}: {output} is driven twice")
        known.add(output)
    undriven = [output for output in outputs if output not in known]
    if undriven:
        raise FunctionError(f"{path}: {name}: {', '.join(undriven)} is not driven")
    return Logic(name, inputs, outputs, tuple(gates))
