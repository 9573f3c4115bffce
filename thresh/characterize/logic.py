# Liberty boolean functions

from thresh.views.verilog import Expression, VerilogError


class FunctionError(ValueError):
    pass


def parse(text):
    """Tree of a Liberty function, with Liberty's precedence (the Verilog writer's parser)."""
    try:
        return Expression(text, "function").tree
    except VerilogError as error:
        raise FunctionError(str(error)) from None


def pins(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in levels:
            raise FunctionError(f"no level given for {tree[1]}")
        return bool(levels[tree[1]])
    if kind == "constant":
        return tree[1] == "1"
    if kind == "not":
        return not evaluate(tree[1], levels)
    first, second = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": first and second, "or": first or second, "xor": first != second}[kind]


def value(text, levels):
    return evaluate(parse(text), levels)


def condition(levels, order):
    """A Liberty when string such as CLK&!D&RESET_B, in the given pin order."""
    return "&".join(pin if levels[pin] else f"!{pin}" for pin in order if pin in levels)
