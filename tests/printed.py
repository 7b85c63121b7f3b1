# ============================================================================
# printed.py   figures printed as "name = number" by a measurement script
# ============================================================================


def figures(output):
    values = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return values
