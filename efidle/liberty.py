import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


TOKEN = re.compile(r'"(?:[^"\\]|\\[\s\S])*"|\\\n|[(){}:;,]|[^\s(){}:;,"\\]+|\S')


@dataclass
class Group:
    kind: str
    args: list
    source: str = "liberty"
    line: int = 0
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def where(self):
        return f"{self.source}:{self.line}: {self.kind} ({', '.join(self.args)})"

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.args[:1] == [name]]
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.where}: {len(found)} groups {what}, one expected")
        return found[0]

    def value(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.where}: no attribute {name}")
        return self.attributes[name]

    def number(self, name):
        text = self.value(name)
        try:
            return float(text)
        except ValueError:
            raise LibertyError(f"{self.where}: {name} is not a number: {text}") from None


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", lambda match: " " + "\n" * match.group().count("\n"), text, flags=re.S)
    line, counted = 1, 0
    for match in TOKEN.finditer(text):
        token = match.group()
        line += text.count("\n", counted, match.start())
        counted = match.start()
        if token == "\\\n":
            continue
        yield token, line


def parse(text, source="liberty", stop=None):
    """The top group of a Liberty text; stop names a group kind at which reading ends, for headers."""
    tokens = list(_tokens(text)) if stop is None else _header_tokens(text, stop)
    position = 0

    def fail(message):
        line = tokens[min(position, len(tokens) - 1)][1] if tokens else 1
        raise LibertyError(f"{source}:{line}: {message}")

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            fail(f"ends where {expected or 'more'} was expected")
        token = tokens[position][0]
        if expected and token != expected:
            fail(f"'{token}' where '{expected}' was expected")
        position += 1
        return token

    def arguments():
        values = []
        take("(")
        while True:
            token = take(None)
            if token == ")":
                return values
            if token in ("(", "{", "}", ";", ":", ","):
                fail(f"'{token}' inside an argument list")
            values.append(_unquote(token))
            if peek() == ",":
                take(",")

    def group(kind, args, line):
        node = Group(kind, args, source, line)
        while True:
            if peek() is None:
                fail(f"group {kind} is not closed")
            if peek() == "}":
                take("}")
                return node
            line = tokens[position][1]
            name = take()
            if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
                fail(f"'{name}' is not an attribute or group name")
            if peek() == ":":
                take(":")
                node.attributes[name] = _unquote(take())
                take(";")
            elif peek() == "(":
                values = arguments()
                if peek() == "{":
                    take("{")
                    node.groups.append(group(name, values, line))
                else:
                    node.complex.setdefault(name, []).append(values)
                    take(";")
            else:
                fail(f"'{peek() or 'the end'}' after {name}")

    line = tokens[0][1] if tokens else 1
    kind = take()
    args = arguments()
    take("{")
    top = group(kind, args, line)
    if position != len(tokens):
        fail("text after the library group")
    return top


def _header_tokens(text, stop):
    tokens = []
    depth = 0
    for token, line in _tokens(text):
        if depth == 1 and token == stop:
            tokens.append(("}", line))
            return tokens
        depth += {"{": 1, "}": -1}.get(token, 0)
        tokens.append((token, line))
    return tokens


def read(path, header_only=False):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: missing") from None
    return parse(text, str(path), stop="cell" if header_only else None)


POWER_UNITS = {"W": 1e12, "mW": 1e9, "uW": 1e6, "nW": 1e3, "pW": 1.0, "fW": 1e-3}


def leakage_scale(top):
    """pW in one unit of the library's leakage_power_unit."""
    text = top.value("leakage_power_unit")
    found = re.fullmatch(r"\s*([0-9]+(?:\.[0-9]+)?)\s*([munpf]?W)\s*", text)
    if not found:
        raise LibertyError(f"{top.where}: leakage_power_unit {text!r} is not a unit of power")
    return float(found.group(1)) * POWER_UNITS[found.group(2)]


def state_leakage(cell, scale, inputs, outputs=()):
    """{state label: pW} from a cell's leakage_power groups and their when conditions, the label giving the
    level of each input in the order given. Terms on an output are dropped; every state must be present."""
    found = {}
    for group in cell.all("leakage_power"):
        # a group without when is the cell's default and belongs to no state
        if "when" not in group.attributes:
            continue
        label = when_state(group.value("when"), group, inputs, outputs)
        if label in found:
            raise LibertyError(f"{group.where}: a second leakage_power for state {label}")
        found[label] = group.number("value") * scale
    labels = ["".join(bits) for bits in itertools.product("01", repeat=len(inputs))]
    missing = [label for label in labels if label not in found]
    if missing:
        raise LibertyError(f"{cell.where}: no leakage_power for state {', '.join(missing)}")
    return found


def when_state(when, group, inputs, outputs=()):
    """The state label of a when that sets every input, such as !A&B, A*!B or A !B."""
    tokens = re.findall(r"[A-Za-z_]\w*|\S", when)
    levels = {}
    position = 0
    while position < len(tokens):
        if position and tokens[position] in ("&", "*"):
            position += 1
        low = position < len(tokens) and tokens[position] == "!"
        if low:
            position += 1
        name = tokens[position] if position < len(tokens) else ""
        position += 1
        if name in outputs:
            continue
        if name not in inputs or name in levels:
            raise LibertyError(f"{group.where}: cannot read when {when!r} as a level of each of "
                               f"{' and '.join(inputs)}")
        levels[name] = "0" if low else "1"
    if len(levels) != len(inputs):
        raise LibertyError(f"{group.where}: when {when!r} does not set each of {' and '.join(inputs)}")
    return "".join(levels[net] for net in inputs)


def numbers(values, source):
    """The numbers of an index or values attribute, rows joined."""
    try:
        return [float(item) for row in values for item in row.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{source}: a table entry is not a number") from None


def table(group):
    """(index_1, index_2, rows) of a 2-D table group."""
    source = group.where
    for name in ("index_1", "index_2", "values"):
        if name not in group.complex:
            raise LibertyError(f"{source}: no {name}")
    index_1 = numbers(group.complex["index_1"][0], source)
    index_2 = numbers(group.complex["index_2"][0], source)
    rows = [numbers([row], source) for row in group.complex["values"][0]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{source}: values are not {len(index_1)} by {len(index_2)}")
    return index_1, index_2, rows


def _number(value):
    # a current of exactly zero may come back signed from ngspice
    return f"{value + 0.0:.6g}"


def _table(kind, template, grid, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{", ".join(_number(value) for value in grid.slews)}");',
             f'{pad}  index_2 ("{", ".join(_number(value) for value in grid.loads)}");',
             f"{pad}  values ( \\"]
    for number, row in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(_number(value) for value in row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


# fill and decap cells carry the attributes that the kit gives its own
ROW_FLAGS = {"fill": "is_filler_cell", "decap": "is_decap_cell"}


def _leakage_groups(cell):
    lines = []
    for when, value in cell["leakage"]:
        lines += ["    leakage_power () {", f"      value : {_number(value)};"]
        if when:
            lines.append(f'      when : "{when}";')
        lines.append("    }")
    return lines


def _antenna_cell(cell, leakage, max_transition):
    lines = [f"  cell ({cell['name']}) {{",
             f"    area : {_number(cell['area'])};",
             '    cell_footprint : "antenna";',
             f"    cell_leakage_power : {_number(leakage)};",
             "    dont_touch : true;",
             "    dont_use : true;"]
    lines += _leakage_groups(cell)
    for pin, capacitance in cell["pins"].items():
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";',
                  f"      max_transition : {_number(max_transition)};",
                  f"      capacitance : {_number(capacitance)};",
                  "    }"]
    return lines + ["  }"]


def _row_cell(cell, leakage):
    kind = cell["row"]
    if kind not in ROW_FLAGS:
        raise LibertyError(f"{cell['name']}: {kind!r} is not a kind of row cell")
    return [f"  cell ({cell['name']}) {{",
            f"    area : {_number(cell['area'])};",
            f'    cell_footprint : "{kind}";',
            f"    cell_leakage_power : {_number(leakage)};",
            "    dont_touch : true;",
            "    dont_use : true;",
            f"    {ROW_FLAGS[kind]} : true;",
            "  }"]


def write(corner, grid, cells, delay_template, energy_template):
    """Liberty text of one corner; cells are the descriptions that efidle.characterise builds."""
    name = corner.liberty.removesuffix(".lib")
    lines = [
        f"library ({name}) {{",
        '  comment : "Generated by efidle.characterise from ngspice runs on the extracted netlists.";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {_number(grid.loads[-1])};",
        f"  default_max_transition : {_number(grid.slews[-1])};",
    ]
    lines += [f"  {key} : {_number(value)};" for key, value in sorted(grid.thresholds.items())]
    lines += [
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {_number(corner.temp)};",
        f"  nom_voltage : {_number(corner.vdd)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {_number(corner.temp)};",
        f"    voltage : {_number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({delay_template}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(_number(value) for value in grid.slews)}");',
        f'    index_2 ("{", ".join(_number(value) for value in grid.loads)}");',
        "  }",
        f"  power_lut_template ({energy_template}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(_number(value) for value in grid.slews)}");',
        f'    index_2 ("{", ".join(_number(value) for value in grid.loads)}");',
        "  }",
    ]
    for cell in cells:
        leakage = [value for _, value in cell["leakage"]]
        if cell.get("row") == "antenna":
            lines += _antenna_cell(cell, sum(leakage) / len(leakage), grid.slews[-1])
            continue
        if cell.get("row"):
            lines += _row_cell(cell, sum(leakage) / len(leakage))
            continue
        lines += [f"  cell ({cell['name']}) {{",
                  f"    area : {_number(cell['area'])};",
                  f"    cell_leakage_power : {_number(sum(leakage) / len(leakage))};"]
        lines += _leakage_groups(cell)
        for pin, edges in cell["pins"].items():
            rise, fall = edges["rise"], edges["fall"]
            mean_rise, mean_fall = sum(rise) / len(rise), sum(fall) / len(fall)
            lines += [f"    pin ({pin}) {{",
                      '      direction : "input";',
                      f"      max_transition : {_number(grid.slews[-1])};",
                      f"      capacitance : {_number((mean_rise + mean_fall) / 2)};",
                      f"      rise_capacitance : {_number(mean_rise)};",
                      f"      rise_capacitance_range ({_number(min(rise))}, {_number(max(rise))});",
                      f"      fall_capacitance : {_number(mean_fall)};",
                      f"      fall_capacitance_range ({_number(min(fall))}, {_number(max(fall))});",
                      "    }"]
        for output, described in cell["outputs"].items():
            lines += [f"    pin ({output}) {{",
                      '      direction : "output";',
                      f'      function : "{described["function"]}";',
                      f"      max_capacitance : {_number(grid.loads[-1])};"]
            for arc in described["arcs"]:
                tables = arc["tables"]
                lines += ["      timing () {",
                          f'        related_pin : "{arc["pin"]}";',
                          f"        timing_sense : {arc['sense']};",
                          "        timing_type : combinational;"]
                for kind, edge, figure in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                                           ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
                    lines += _table(kind, delay_template, grid, tables[edge][figure], 8)
                lines.append("      }")
            for arc in described["arcs"]:
                tables = arc["tables"]
                lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
                lines += _table("rise_power", energy_template, grid, tables["rise"]["energy"], 8)
                lines += _table("fall_power", energy_template, grid, tables["fall"]["energy"], 8)
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"
