from dataclasses import dataclass
from itertools import combinations, product

MAX_INPUTS = 8                    # side states grow as 2**(inputs - 1)
SENSES = ("positive_unate", "negative_unate")
EDGES = ("rise", "fall")


class FunctionError(ValueError):
    pass


# EXPRESSION TREE

class Expr:
    def evaluate(self, assignment: dict[str, int]) -> int:
        raise NotImplementedError

    def pins(self) -> frozenset[str]:
        raise NotImplementedError


@dataclass(frozen=True)
class Const(Expr):
    value: int

    def evaluate(self, assignment):
        return self.value

    def pins(self):
        return frozenset()


@dataclass(frozen=True)
class Pin(Expr):
    name: str

    def evaluate(self, assignment):
        if self.name not in assignment:
            raise FunctionError(f"no value given for pin {self.name}")
        return 1 if assignment[self.name] else 0

    def pins(self):
        return frozenset([self.name])


@dataclass(frozen=True)
class Not(Expr):
    operand: Expr

    def evaluate(self, assignment):
        return 1 - self.operand.evaluate(assignment)

    def pins(self):
        return self.operand.pins()


@dataclass(frozen=True)
class Binary(Expr):
    operator: str                 # "&", "|" or "^"
    left: Expr
    right: Expr

    def evaluate(self, assignment):
        left = self.left.evaluate(assignment)
        right = self.right.evaluate(assignment)
        if self.operator == "&":
            return left & right
        if self.operator == "|":
            return left | right
        return left ^ right

    def pins(self):
        return self.left.pins() | self.right.pins()


# PARSER

_OPERATORS = {"!": "!", "'": "'", "&": "&", "*": "&", "|": "|", "+": "|", "^": "^", "(": "(", ")": ")"}


def _tokenize(text):
    tokens = []                   # (kind, value, column, space before)
    position = 0
    space = False
    while position < len(text):
        character = text[position]
        if character.isspace():
            space = True
            position += 1
            continue
        if character.isalnum() or character == "_":
            end = position
            while end < len(text) and (text[end].isalnum() or text[end] == "_"):
                end += 1
            word = text[position:end]
            if word in ("0", "1"):
                tokens.append(("const", int(word), position + 1, space))
            elif word[0].isdigit():
                raise FunctionError(f"function {text!r}: {word!r} at column {position + 1} is neither 0, 1 nor a pin name")
            else:
                tokens.append(("name", word, position + 1, space))
            position = end
        elif character in _OPERATORS:
            tokens.append((_OPERATORS[character], character, position + 1, space))
            position += 1
        else:
            raise FunctionError(f"function {text!r}: unknown character {character!r} at column {position + 1}")
        space = False
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokenize(text)
        self.index = 0

    def fail(self, message):
        raise FunctionError(f"function {self.text!r}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, kind):
        token = self.peek()
        if token is not None and token[0] == kind:
            self.index += 1
            return token
        return None

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        expr = self.parse_or()
        token = self.peek()
        if token is not None:
            if token[0] == ")":
                self.fail(f"unbalanced parenthesis, ')' at column {token[2]} has no '('")
            self.fail(f"unexpected {token[1]!r} at column {token[2]}")
        return expr

    def parse_or(self):
        expr = self.parse_and()
        while self.take("|"):
            expr = Binary("|", expr, self.parse_and())
        return expr

    def parse_and(self):
        expr = self.parse_xor()
        while True:
            if self.take("&"):
                expr = Binary("&", expr, self.parse_xor())
                continue
            # Liberty also reads a space between two operands as AND
            token = self.peek()
            if token is not None and token[3] and token[0] in ("name", "const", "(", "!"):
                expr = Binary("&", expr, self.parse_xor())
                continue
            return expr

    def parse_xor(self):
        expr = self.parse_unary()
        while self.take("^"):
            expr = Binary("^", expr, self.parse_unary())
        return expr

    def parse_unary(self):
        if self.take("!"):
            return Not(self.parse_unary())
        expr = self.parse_primary()
        while self.take("'"):
            expr = Not(expr)
        return expr

    def parse_primary(self):
        token = self.peek()
        if token is None:
            self.fail("expression ends where an operand is expected")
        self.index += 1
        kind, value, column, _ = token
        if kind == "name":
            return Pin(value)
        if kind == "const":
            return Const(value)
        if kind == "(":
            expr = self.parse_or()
            if not self.take(")"):
                self.fail(f"unbalanced parenthesis, '(' at column {column} has no ')'")
            return expr
        self.fail(f"operand expected at column {column}, found {value!r}")


def parse_function(text: str) -> Expr:
    if not isinstance(text, str):
        raise FunctionError(f"function {text!r} is not a string")
    return _Parser(text).parse()


# SENSITISATION

@dataclass
class ArcGroup:
    output_pin: str
    related_pin: str
    timing_sense: str
    when: str | None
    side_states: list[dict[str, int]]


def _checked(function, input_pins):
    expr = function if isinstance(function, Expr) else parse_function(function)
    if len(set(input_pins)) != len(input_pins):
        raise FunctionError(f"function {function!r}: input pins {input_pins} repeat a name")
    if len(input_pins) > MAX_INPUTS:
        raise FunctionError(f"function {function!r}: {len(input_pins)} inputs, at most {MAX_INPUTS} are handled")
    unknown = sorted(expr.pins() - set(input_pins))
    if unknown:
        raise FunctionError(f"function {function!r} reads {', '.join(unknown)}, not among inputs {input_pins}")
    return expr


def _sensitisations(expr, function, input_pins, pin):
    if pin not in input_pins:
        raise FunctionError(f"function {function!r}: {pin} is not among inputs {input_pins}")
    side_pins = [name for name in input_pins if name != pin]
    found = []                    # (side state, sense), lowest binary number first
    for bits in product((0, 1), repeat=len(side_pins)):
        state = dict(zip(side_pins, bits))
        low = expr.evaluate({**state, pin: 0})
        high = expr.evaluate({**state, pin: 1})
        if low != high:
            found.append((state, "positive_unate" if high else "negative_unate"))
    if not found:
        raise FunctionError(f"function {function!r}: input {pin} never controls the output")
    return side_pins, found


def arc_groups(output_pin: str, function: str, input_pins: list[str]) -> list[ArcGroup]:
    expr = _checked(function, input_pins)
    groups = []
    for pin in input_pins:
        side_pins, found = _sensitisations(expr, function, input_pins, pin)
        senses = [sense for sense in SENSES if any(s == sense for _, s in found)]
        for sense in senses:
            states = [state for state, s in found if s == sense]
            when = _condition(side_pins, states) if len(senses) > 1 else None
            groups.append(ArcGroup(output_pin, pin, sense, when, states))
    return groups


def sensitising_state(function, input_pins, pin, sense=None) -> dict[str, int]:
    if sense is not None and sense not in SENSES:
        raise ValueError(f"timing sense {sense!r} is not one of {SENSES}")
    expr = _checked(function, input_pins)
    _, found = _sensitisations(expr, function, input_pins, pin)
    for state, s in found:
        if sense is None or s == sense:
            return state
    raise FunctionError(f"function {function!r}: input {pin} is never {sense}")


def output_edge(timing_sense: str, input_edge: str) -> str:
    if timing_sense not in SENSES:
        raise ValueError(f"timing sense {timing_sense!r} is not one of {SENSES}")
    if input_edge not in EDGES:
        raise ValueError(f"edge {input_edge!r} is not one of {EDGES}")
    if timing_sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


# WHEN CONDITIONS

def _prime_implicants(minterms):
    current = set(minterms)
    primes = set()
    while current:
        merged = set()
        used = set()
        for first, second in combinations(sorted(current, key=_term_key), 2):
            differ = [i for i, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(differ) == 1 and first[differ[0]] is not None and second[differ[0]] is not None:
                term = first[:differ[0]] + (None,) + first[differ[0] + 1:]
                merged.add(term)
                used.update((first, second))
        primes |= current - used
        current = merged
    return primes


def _covers(term, minterm):
    return all(t is None or t == m for t, m in zip(term, minterm))


def _term_key(term):
    return tuple(2 if value is None else value for value in term)


def _minimal_cover(minterms):
    primes = sorted(_prime_implicants(minterms), key=_term_key)
    chosen = []
    for minterm in minterms:
        covering = [term for term in primes if _covers(term, minterm)]
        if len(covering) == 1 and covering[0] not in chosen:
            chosen.append(covering[0])
    rest = [m for m in minterms if not any(_covers(term, m) for term in chosen)]
    if not rest:
        return chosen
    candidates = [term for term in primes if term not in chosen]
    for count in range(1, len(candidates)):
        covers = [list(extra) for extra in combinations(candidates, count)
                  if all(any(_covers(term, m) for term in extra) for m in rest)]
        if covers:
            return chosen + min(covers, key=_literal_count)
    return chosen + candidates


def _literal_count(terms):
    return sum(value is not None for term in terms for value in term)


def _condition(side_pins, states):
    minterms = [tuple(state[name] for name in side_pins) for state in states]
    terms = sorted(_minimal_cover(minterms), key=_term_key)
    spelled = []
    for term in terms:
        literals = [name if value else "!" + name for name, value in zip(side_pins, term) if value is not None]
        spelled.append("&".join(literals) if literals else "1")
    return "|".join(spelled)
