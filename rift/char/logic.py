import itertools
import re
from dataclasses import dataclass

from ..tools import ToolError

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class FunctionError(ToolError):
    pass


def parse(text):
    """A Liberty function (names, 0, 1, !, &, ^, |, parentheses) as a nested tuple."""
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!&^|()":
            raise FunctionError(f"function {text!r}: cannot read {symbol!r}")
        if name or constant or symbol:
            tokens.append(("name", name) if name else ("const", int(constant)) if constant else ("op", symbol))
    if not tokens:
        raise FunctionError(f"function {text!r} is empty")
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else (None, None)

    def take(kind=None, value=None):
        nonlocal at
        token = peek()
        if token[0] is None or kind and token[0] != kind or value and token[1] != value:
            raise FunctionError(f"function {text!r}: unexpected {token[1] if token[1] is not None else 'end'}")
        at += 1
        return token

    def binary(operator, lower):
        def rule():
            left = lower()
            while peek() == ("op", operator):
                take()
                left = (operator, left, lower())
            return left
        return rule

    def unary():
        if peek() == ("op", "!"):
            take()
            return ("!", unary())
        if peek() == ("op", "("):
            take()
            inner = either()
            take("op", ")")
            return inner
        kind, value = take()
        if kind not in ("name", "const"):
            raise FunctionError(f"function {text!r}: unexpected {value}")
        return (kind, value)

    # Liberty binds ^ tighter than &, and & tighter than |
    exclusive = binary("^", unary)
    both = binary("&", exclusive)
    either = binary("|", both)
    tree = either()
    if at != len(tokens):
        raise FunctionError(f"function {text!r}: unexpected {tokens[at][1]}")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def value(tree, levels):
    kind = tree[0]
    if kind == "name":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - value(tree[1], levels)
    left, right = value(tree[1], levels), value(tree[2], levels)
    return {"&": left & right, "^": left ^ right, "|": left | right}[kind]


def when(levels):
    """Liberty's condition for one input state, such as !A&B."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    sides: list
    when: str = None


def arcs(function, inputs, split=False):
    """The combinational arcs, each with the side states of the other inputs under which it switches.

    An arc whose sense depends on the side state is non_unate, or with split one arc for each side state,
    under that state's condition.
    """
    trees = {output: parse(text) for output, text in function.items()}
    for output, tree in trees.items():
        unknown = names(tree) - set(inputs)
        if unknown:
            raise FunctionError(f"function of {output} names {', '.join(sorted(unknown))}, which is no input")
    found = []
    for output, tree in trees.items():
        for related in inputs:
            others = [pin for pin in inputs if pin != related]
            sides, senses = [], []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = value(tree, side | {related: 0}), value(tree, side | {related: 1})
                if low != high:
                    sides.append(side)
                    senses.append("positive_unate" if high else "negative_unate")
            if not sides:
                continue
            if len(set(senses)) == 1:
                found.append(Arc(related, output, senses[0], sides))
            elif split:
                found += [Arc(related, output, sense, [side], when(side)) for side, sense in zip(sides, senses)]
            else:
                found.append(Arc(related, output, "non_unate", sides))
    return found
