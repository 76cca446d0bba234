# -----------------------------------------------------------------------------
# vodrift/function.py : value of a Liberty function of pins
# -----------------------------------------------------------------------------

_OPERATORS = {"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ", "(": "(", ")": ")"}


class FunctionError(ValueError):
    pass


def names(expression):
    """Pin names that a Liberty function reads, in the order they appear."""
    found, name = [], ""
    for char in expression + " ":
        if char.isalnum() or char == "_":
            name += char
            continue
        if name and name not in found:
            found.append(name)
        name = ""
    return found


def evaluate(expression, levels):
    """Value 0 or 1 of a Liberty function of pins, with ! & * | + and brackets."""
    words = []
    name = ""
    for char in expression + " ":
        if char.isalnum() or char == "_":
            name += char
            continue
        if name:
            if name not in levels:
                raise FunctionError(f"'{expression}' names {name}, which has no level here")
            words.append(f"_{name}")
            name = ""
        if char in _OPERATORS:
            words.append(_OPERATORS[char])
        elif not char.isspace():
            raise FunctionError(f"'{expression}': '{char}' is not a Liberty operator")
    try:
        return int(bool(eval("".join(words), {"__builtins__": {}},
                             {f"_{pin}": bool(level) for pin, level in levels.items()})))
    except SyntaxError:
        raise FunctionError(f"'{expression}' is not a Boolean function") from None
