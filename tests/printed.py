def figures(stdout):
    """The 'name = value' lines that a measurement script prints, as numbers."""
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values
