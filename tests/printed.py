"""Figures that a script prints as 'name = number' lines."""


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values
