"""Boolean functions and sensitising cubes."""

from __future__ import annotations

import itertools
import re
from collections.abc import Iterator, Mapping, Sequence
from dataclasses import dataclass
from types import MappingProxyType

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"

# Refuse wider functions, because truth tables are enumerated in full
MAX_INPUTS = 12

_TOKEN = re.compile(
    r"(?P<name>[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)"
    r"|(?P<number>[0-9]+)"
    r"|(?P<operator>[!'&*|+^()])"
)
_SYMBOL = {"and": "&", "or": "|", "xor": "^"}
_BINDING = {"or": 1, "and": 2, "xor": 3}


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class Expr:
    op: str
    operands: tuple[Expr, ...] = ()
    name: str = ""
    value: int = 0

    def inputs(self) -> list[str]:
        names: set[str] = set()
        stack: list[Expr] = [self]
        while stack:
            node = stack.pop()
            if node.op == "var":
                names.add(node.name)
            stack.extend(node.operands)
        return sorted(names)

    def evaluate(self, assignment: Mapping[str, int]) -> int:
        for name in self.inputs():
            if name not in assignment:
                raise LogicError(f'function "{self}": no value given for input {name}')
            if assignment[name] not in (0, 1):
                raise LogicError(
                    f'function "{self}": input {name} = {assignment[name]!r} is not 0 or 1'
                )
        return self._value(assignment)

    def _value(self, assignment: Mapping[str, int]) -> int:
        if self.op == "var":
            return int(assignment[self.name])
        if self.op == "const":
            return self.value
        if self.op == "not":
            return 1 - self.operands[0]._value(assignment)
        values = [operand._value(assignment) for operand in self.operands]
        if self.op == "and":
            return int(all(values))
        if self.op == "or":
            return int(any(values))
        return sum(values) % 2

    def __str__(self) -> str:
        if self.op == "var":
            return self.name
        if self.op == "const":
            return str(self.value)
        if self.op == "not":
            operand = self.operands[0]
            inner = str(operand)
            if operand.op in _BINDING:
                inner = f"({inner})"
            return "!" + inner
        parts = []
        for operand in self.operands:
            text = str(operand)
            if operand.op in _BINDING and _BINDING[operand.op] <= _BINDING[self.op]:
                text = f"({text})"
            parts.append(text)
        return _SYMBOL[self.op].join(parts)


class _Parser:
    def __init__(self, text: str, source: str | None):
        self.text = text
        self.source = source
        self.tokens = self._tokenise()
        self.position = 0

    def fail(self, problem: str, column: int) -> LogicError:
        where = f"{self.source}: " if self.source else ""
        return LogicError(f'{where}function "{self.text}": {problem} at column {column}')

    def _tokenise(self) -> list[tuple[str, str, int]]:
        tokens = []
        index = 0
        while index < len(self.text):
            if self.text[index].isspace():
                index += 1
                continue
            match = _TOKEN.match(self.text, index)
            if match is None:
                raise self.fail(f'unexpected character "{self.text[index]}"', index + 1)
            kind = match.lastgroup
            token = match.group(kind)
            if kind == "number" and token not in ("0", "1"):
                raise self.fail(f'constant "{token}" is not 0 or 1', index + 1)
            tokens.append((kind, token, index + 1))
            index = match.end()
        tokens.append(("end", "", len(self.text) + 1))
        return tokens

    def peek(self) -> tuple[str, str, int]:
        return self.tokens[self.position]

    def take(self) -> tuple[str, str, int]:
        token = self.tokens[self.position]
        self.position += 1
        return token

    def parse(self) -> Expr:
        if self.peek()[0] == "end":
            raise self.fail("missing expression", 1)
        expr = self.binary("or")
        kind, token, column = self.peek()
        if kind != "end":
            if token == ")":
                raise self.fail('unmatched ")"', column)
            raise self.fail(f'expected an operator before "{token}"', column)
        return expr

    def binary(self, op: str) -> Expr:
        symbols = {"or": "|+", "and": "&*", "xor": "^"}[op]
        lower = {"or": "and", "and": "xor"}.get(op)
        operands = [self.binary(lower) if lower else self.unary()]
        while self.peek()[0] == "operator" and self.peek()[1] in symbols:
            self.take()
            operands.append(self.binary(lower) if lower else self.unary())
        if len(operands) == 1:
            return operands[0]
        return Expr(op, tuple(operands))

    def unary(self) -> Expr:
        if self.peek()[1] == "!" and self.peek()[0] == "operator":
            self.take()
            return Expr("not", (self.unary(),))
        expr = self.primary()
        while self.peek()[0] == "operator" and self.peek()[1] == "'":
            self.take()
            expr = Expr("not", (expr,))
        return expr

    def primary(self) -> Expr:
        kind, token, column = self.take()
        if kind == "name":
            return Expr("var", name=token)
        if kind == "number":
            return Expr("const", value=int(token))
        if token == "(":
            expr = self.binary("or")
            closing = self.take()
            if closing[1] != ")" or closing[0] != "operator":
                if closing[0] == "end":
                    raise self.fail('unclosed "("', column)
                raise self.fail(f'expected ")" before "{closing[1]}"', closing[2])
            return expr
        if kind == "end":
            raise self.fail("missing operand", column)
        raise self.fail(f'expected an operand before "{token}"', column)


def parse(function: str, source: str | None = None) -> Expr:
    """Parse a Liberty function; source (file and line) prefixes any error."""
    if not isinstance(function, str):
        raise LogicError(f"function must be text, got {function!r}")
    return _Parser(function, source).parse()


class Cube(Mapping[str, int]):
    """Side inputs fixed by a sensitising cube; every other side input is a don't-care."""

    __slots__ = ("_values", "_order")

    def __init__(self, values: Mapping[str, int] = MappingProxyType({}),
                 order: Sequence[str] | None = None):
        fixed = dict(values)
        for name, value in fixed.items():
            if not isinstance(name, str) or not name:
                raise LogicError(f"cube input name {name!r} is not a name")
            if value not in (0, 1):
                raise LogicError(f"cube input {name} = {value!r} is not 0 or 1")

        # Order the names as the cell lists its pins, else alphabetically
        if order is None:
            names = sorted(fixed)
        else:
            order = list(order)
            _check_unique(order, "pin order")
            missing = [name for name in fixed if name not in order]
            if missing:
                raise LogicError(
                    f"pin order {order} lacks cube input(s) {', '.join(sorted(missing))}"
                )
            names = [name for name in order if name in fixed]
        self._values = MappingProxyType({name: int(fixed[name]) for name in names})
        self._order = None if order is None else tuple(order)

    def __getitem__(self, name: str) -> int:
        return self._values[name]

    def __iter__(self) -> Iterator[str]:
        return iter(self._values)

    def __len__(self) -> int:
        return len(self._values)

    def __hash__(self) -> int:
        return hash(frozenset(self._values.items()))

    def __repr__(self) -> str:
        return f"Cube({self.when() or 'empty'})"

    def when(self) -> str | None:
        """Liberty when string, or None for the empty cube."""
        if not self._values:
            return None
        return "&".join(name if value else "!" + name for name, value in self._values.items())

    def sdf_cond(self) -> str | None:
        """SDF COND expression, or None for the empty cube."""
        if not self._values:
            return None
        return " && ".join(f"{name} == 1'b{value}" for name, value in self._values.items())

    def dont_cares(self, all_side_inputs: Sequence[str]) -> list[str]:
        side = self._check_side(all_side_inputs)
        return [name for name in side if name not in self._values]

    def assignments(self, all_side_inputs: Sequence[str]) -> list[dict[str, int]]:
        side = self._check_side(all_side_inputs)
        free = [name for name in side if name not in self._values]
        result = []
        for values in itertools.product((0, 1), repeat=len(free)):
            chosen = dict(zip(free, values))
            result.append({name: self._values.get(name, chosen.get(name)) for name in side})
        return result

    def _check_side(self, all_side_inputs: Sequence[str]) -> list[str]:
        side = list(all_side_inputs)
        _check_unique(side, "side inputs")
        missing = [name for name in self._values if name not in side]
        if missing:
            raise LogicError(
                f"side inputs {side} lack cube input(s) {', '.join(sorted(missing))}"
            )
        return side


@dataclass(frozen=True)
class Arc:
    pin: str
    cube: Cube
    sense: str


def _check_unique(names: list[str], label: str) -> None:
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LogicError(f"{label} {names} name {', '.join(repeated)} more than once")


def _side_inputs(expr: Expr, pin: str) -> list[str]:
    inputs = expr.inputs()
    if pin not in inputs:
        raise LogicError(
            f'pin "{pin}" is not an input of function "{expr}" (inputs: {", ".join(inputs) or "none"})'
        )
    if len(inputs) > MAX_INPUTS:
        raise LogicError(
            f'function "{expr}" has {len(inputs)} inputs, more than the {MAX_INPUTS} that are enumerated'
        )
    return [name for name in inputs if name != pin]


def _conditions(expr: Expr, pin: str, side: list[str]) -> tuple[set[int], set[int]]:
    positive: set[int] = set()
    negative: set[int] = set()
    for index in range(1 << len(side)):
        assignment = {name: (index >> bit) & 1 for bit, name in enumerate(side)}
        high = expr._value({**assignment, pin: 1})
        low = expr._value({**assignment, pin: 0})
        if high > low:
            positive.add(index)
        elif low > high:
            negative.add(index)
    return positive, negative


def _prime_implicants(minterms: set[int]) -> list[tuple[int, int]]:
    # Merge (value, don't-care mask) pairs that differ in one fixed bit
    current = {(minterm, 0) for minterm in minterms}
    primes: set[tuple[int, int]] = set()
    while current:
        merged = set()
        used = set()
        for first, second in itertools.combinations(sorted(current), 2):
            if first[1] != second[1]:
                continue
            difference = first[0] ^ second[0]
            if difference and difference & (difference - 1) == 0:
                merged.add((first[0] & ~difference, first[1] | difference))
                used.update((first, second))
        primes.update(current - used)
        current = merged
    return sorted(primes)


def _covered(cube: tuple[int, int], minterms: set[int]) -> set[int]:
    value, mask = cube
    return {minterm for minterm in minterms if (minterm & ~mask) == value}


def _canonical(cube: tuple[int, int], side: list[str]) -> tuple[tuple[str, int], ...]:
    value, mask = cube
    return tuple((name, (value >> bit) & 1) for bit, name in enumerate(side) if not (mask >> bit) & 1)


def _minimum_cover(minterms: set[int], side: list[str]) -> list[tuple[int, int]]:
    if not minterms:
        return []
    primes = _prime_implicants(minterms)
    coverage = {prime: _covered(prime, minterms) for prime in primes}

    # Keep every essential prime
    essential = []
    for minterm in sorted(minterms):
        holders = [prime for prime in primes if minterm in coverage[prime]]
        if len(holders) == 1 and holders[0] not in essential:
            essential.append(holders[0])
    remaining = set(minterms)
    for prime in essential:
        remaining -= coverage[prime]

    # Cover the rest with the fewest primes
    # Break ties between equal-sized covers on literal count and then on the
    # sorted names, to keep the choice independent of how the function is written.
    candidates = [prime for prime in primes if prime not in essential and coverage[prime] & remaining]
    for size in itertools.count():
        covers = [
            combination
            for combination in itertools.combinations(candidates, size)
            if remaining <= set().union(*(coverage[prime] for prime in combination))
        ]
        if covers:
            best = min(
                covers,
                key=lambda combination: (
                    sum(len(_canonical(prime, side)) for prime in combination),
                    sorted(_canonical(prime, side) for prime in combination),
                ),
            )
            return essential + list(best)


def _arc_key(arc: Arc) -> tuple:
    return (
        0 if arc.sense == POSITIVE else 1,
        arc.cube.when() or "",
        tuple(sorted(arc.cube.items())),
    )


def sensitising_cubes(expr: Expr, pin: str,
                      side_inputs_order: Sequence[str] | None = None) -> list[Arc]:
    """Smallest sensitising cubes of pin, positive arcs first, then by when string."""
    side = _side_inputs(expr, pin)
    order = None
    if side_inputs_order is not None:
        order = list(side_inputs_order)
        _check_unique(order, "pin order")
        missing = [name for name in side if name not in order]
        if missing:
            raise LogicError(f"pin order {order} lacks input(s) {', '.join(missing)} of \"{expr}\"")

    # Find the states where the pin drives the output each way
    positive, negative = _conditions(expr, pin, side)

    # Cover each condition with prime cubes
    # Take a minimum cover rather than every prime, because a consensus prime
    # (mux4 S0 with !A0&A1&!A2&A3) only repeats states that are already covered.
    arcs = []
    for sense, minterms in ((POSITIVE, positive), (NEGATIVE, negative)):
        for cube in _minimum_cover(minterms, side):
            arcs.append(Arc(pin, Cube(dict(_canonical(cube, side)), order), sense))
    return sorted(arcs, key=_arc_key)


def pin_sense(expr: Expr, pin: str) -> str:
    """Unateness of pin over every side-input state."""
    side = _side_inputs(expr, pin)
    positive, negative = _conditions(expr, pin, side)
    if positive and negative:
        return NON_UNATE
    if positive:
        return POSITIVE
    if negative:
        return NEGATIVE
    raise LogicError(f'pin "{pin}" never changes the output of function "{expr}"')
