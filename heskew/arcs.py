import itertools
import re
from dataclasses import dataclass, field

# Cell functions, in Liberty syntax
CELLS = {
    "sky130_fd_sc_hd__inv_8": (("A",), {"Y": "!A"}),
    "sky130_fd_sc_hd__nand3_2": (("A", "B", "C"), {"Y": "!(A&B&C)"}),
    "sky130_fd_sc_hd__a21oi_1": (("A1", "A2", "B1"), {"Y": "!((A1&A2)|B1)"}),
    "sky130_fd_sc_hd__xnor2_1": (("A", "B"), {"Y": "!(A^B)"}),
    "sky130_fd_sc_hd__mux2i_1": (("A0", "A1", "S"), {"Y": "!((A0&!S)|(A1&S))"}),
    "sky130_fd_sc_hd__fa_1": (("A", "B", "CIN"), {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}),
    "sky130_fd_sc_hd__nand2_1": (("A", "B"), {"Y": "!(A&B)"}),
    "sky130_fd_sc_hd__buf_1": (("A",), {"X": "A"}),
}


class FunctionError(ValueError):
    pass


# Boolean functions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")


def _tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or (match[2] and match[2] not in "!&|^()*+'"):
            raise FunctionError(f"cannot read {text!r} at {text[position:]!r}")
        found.append(match[1] or match[2])
        position = match.end()
    return found


class Function:
    """A Liberty Boolean expression: ! and ' negate, ^ is xor, & and * are and, | and + are or."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._at = 0
        self.tree = self._or()
        if self._at != len(self._tokens):
            raise FunctionError(f"cannot read {text!r}: {' '.join(self._tokens[self._at:])!r} left over")
        self.pins = sorted(set(self._names(self.tree)))

    def _peek(self):
        return self._tokens[self._at] if self._at < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise FunctionError(f"cannot read {self.text!r}: it ends too soon")
        self._at += 1
        return token

    def _binary(self, kind, operators, operand):
        node = operand()
        while self._peek() in operators:
            self._take()
            node = (kind, node, operand())
        return node

    # Precedence from loosest to tightest: or, and, xor, then negation
    def _or(self):
        return self._binary("or", ("|", "+"), self._and)

    def _and(self):
        return self._binary("and", ("&", "*"), self._xor)

    def _xor(self):
        return self._binary("xor", ("^",), self._unary)

    def _unary(self):
        token = self._take()
        if token == "!":
            node = ("not", self._unary())
        elif token == "(":
            node = self._or()
            if self._take() != ")":
                raise FunctionError(f"cannot read {self.text!r}: unbalanced brackets")
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            node = ("pin", token)
        else:
            raise FunctionError(f"cannot read {self.text!r}: unexpected {token!r}")
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _names(self, node):
        if node[0] == "pin":
            yield node[1]
        else:
            for child in node[1:]:
                yield from self._names(child)

    def __call__(self, levels):
        return self._value(self.tree, levels)

    def _value(self, node, levels):
        kind = node[0]
        if kind == "pin":
            if node[1] not in levels:
                raise FunctionError(f"{self.text!r} needs a level for {node[1]}")
            return int(bool(levels[node[1]]))
        if kind == "not":
            return 1 - self._value(node[1], levels)
        left, right = self._value(node[1], levels), self._value(node[2], levels)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


# Arc states

@dataclass(frozen=True)
class ArcState:
    cell: str
    related_pin: str
    pin: str
    timing_sense: str
    side: tuple = field(default=())
    timing_type: str = "combinational"

    @property
    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side)

    @property
    def key(self):
        side = "".join(f"{name}{level}" for name, level in self.side)
        return f"{self.related_pin}-{self.pin}" + (f"-{side}" if side else "")

    def levels(self, related_level):
        return dict(self.side) | {self.related_pin: related_level}

    def output_edge(self, input_edge):
        """The output edge that an input edge ('rise' or 'fall') makes."""
        if self.timing_sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def arc_states(inputs, outputs):
    states = []
    for pin, text in outputs.items():
        function = Function(text)
        unknown = set(function.pins) - set(inputs)
        if unknown:
            raise FunctionError(f"{pin} = {text} names {', '.join(sorted(unknown))}, which are not inputs")
        for related in inputs:
            others = [name for name in inputs if name != related]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                low, high = (function(dict(side) | {related: level}) for level in (0, 1))
                if low == high:
                    continue
                sense = "positive_unate" if high else "negative_unate"
                states.append(ArcState("", related, pin, sense, side))
    return states


def cell_arcs(cell):
    if cell not in CELLS:
        raise FunctionError(f"{cell} is not one of the cells Heskew characterises")
    inputs, outputs = CELLS[cell]
    return [ArcState(cell, state.related_pin, state.pin, state.timing_sense, state.side) for state in arc_states(inputs, outputs)]


def short_name(cell):
    return cell.split("__", 1)[-1]


def output_edge_of(short, key, input_edge):
    """The output edge that an input edge makes through an arc state, by the cell's short name and the state's key."""
    for cell in CELLS:
        if short_name(cell) == short:
            for state in cell_arcs(cell):
                if state.key == key:
                    return state.output_edge(input_edge)
    raise FunctionError(f"{short} has no arc state {key}")
