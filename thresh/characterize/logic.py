# Liberty boolean functions

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!'&*|+^()])|(\S))")


class FunctionError(ValueError):
    pass


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        name, operator, other = match.groups()
        if other is not None:
            raise FunctionError(f"function {text!r}: unknown character {other!r}")
        found.append(name or operator)
    return found


class _Parser:
    """Recursive descent over Liberty's operators: ! and ' (not), ^, & and * (and), | and + (or)."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends too early")
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"function {self.text!r}: unexpected {self.peek()!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.negated()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.negated())
        return tree

    def negated(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.negated())
        tree = self.atom()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def atom(self):
        token = self.take()
        if token == "(":
            tree = self.either()
            if self.take() != ")":
                raise FunctionError(f"function {self.text!r}: unbalanced parentheses")
            return tree
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise FunctionError(f"function {self.text!r}: unexpected {token!r}")


def parse(text):
    return _Parser(text).parse()


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins(branch) for branch in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise FunctionError(f"no level given for {tree[1]}")
        return bool(levels[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], levels)
    first, second = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": first and second, "or": first or second, "xor": first != second}[kind]


def value(text, levels):
    return evaluate(parse(text), levels)


def condition(levels, order):
    """A Liberty when string such as CLK&!D&RESET_B, in the given pin order."""
    return "&".join(pin if levels[pin] else f"!{pin}" for pin in order if pin in levels)
