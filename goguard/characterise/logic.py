import itertools
import re
from dataclasses import dataclass


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    sides: tuple
    kind: str = "combinational"

    @property
    def name(self):
        return f"{self.pin}_{self.output}"


def parse(text):
    """A tree of pin names, 0, 1, ("!", a) and (operator, a, b) for & | ^, from a Liberty function."""
    tokens = re.findall(r"\w+|\S", text)[::-1]
    if not tokens:
        raise LogicError(f"empty function {text!r}")

    def peek():
        return tokens[-1] if tokens else ""

    def atom():
        token = tokens.pop() if tokens else ""
        if token == "!":
            value = ("!", atom())
        elif token == "(":
            value = either()
            if peek() != ")":
                raise LogicError(f"unbalanced parentheses in {text!r}")
            tokens.pop()
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            value = token
        else:
            raise LogicError(f"cannot read {token or 'the end'!r} in {text!r}")
        while peek() == "'":
            tokens.pop()
            value = ("!", value)
        return value

    def unequal():
        value = atom()
        while peek() == "^":
            tokens.pop()
            value = ("^", value, atom())
        return value

    def both():
        value = unequal()
        while peek() not in ("", ")", "|", "+"):
            if peek() in ("&", "*"):
                tokens.pop()
            value = ("&", value, unequal())
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            tokens.pop()
            value = ("|", value, both())
        return value

    tree = either()
    if tokens:
        raise LogicError(f"cannot read {tokens[-1]!r} in {text!r}")
    return tree


def evaluate(tree, levels):
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        return levels[tree]
    parts = [evaluate(part, levels) for part in tree[1:]]
    if tree[0] == "!":
        return 1 - parts[0]
    if tree[0] == "&":
        return min(parts)
    if tree[0] == "|":
        return max(parts)
    return sum(parts) % 2


def names(tree):
    if isinstance(tree, str):
        return {tree}
    if isinstance(tree, tuple):
        return set().union(*map(names, tree[1:]))
    return set()


def constant(text):
    """0 or 1 for a function that no input moves, else None."""
    tree = parse(text)
    return None if names(tree) else evaluate(tree, {})


def arcs(cell):
    """Each input to output path of a combinational cell, with its sense and the side states that open it."""
    found = []
    for output, text in cell.functions.items():
        tree = parse(text)
        if strangers := sorted(names(tree) - set(cell.inputs)):
            raise LogicError(f"{cell.name}: the function of {output} names {', '.join(strangers)}, which are no inputs")
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            sides, senses = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = (evaluate(tree, side | {pin: level}) for level in (0, 1))
                if low != high:
                    sides.append(tuple(side.items()))
                    senses.add("positive_unate" if high else "negative_unate")
            if len(senses) > 1:
                raise LogicError(f"{cell.name}: {pin} to {output} is non-unate, which needs arcs split by when")
            if sides:
                found.append(Arc(pin, output, senses.pop(), tuple(sides)))
    if idle := [pin for pin in cell.inputs if not any(arc.pin == pin for arc in found)]:
        raise LogicError(f"{cell.name}: no output follows {', '.join(idle)}")
    return found


def states(cell):
    """Every input vector, as a tuple of (pin, level) pairs."""
    return [tuple(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state)
