"""Sign-off configuration: levels and TOML files."""

import ast
import operator
import tomllib

from cmlcells.spice import SpiceError

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul}


def level_value(expression, names, hint=""):
    """Evaluate a level such as "vdd - vbe - 0.32" over the given names.

    A name whose value is None is known but not given, and hint says how to give it.
    """
    if isinstance(expression, (int, float)):
        return float(expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise SpiceError(f"cannot read the level {expression!r}: {node.id} is not given")
            if names[node.id] is None:
                raise SpiceError(f"level {expression!r} needs {node.id}{hint}")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise SpiceError(f"cannot read the level {expression!r}")

    try:
        tree = ast.parse(str(expression), mode="eval")
    except SyntaxError:
        raise SpiceError(f"cannot read the level {expression!r}") from None
    return walk(tree)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None
