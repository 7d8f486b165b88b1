"""The figures that a post script printed, for the tests."""


def printed(capsys):
    """Every 'name = value' line of the captured output, as floats."""
    lines = capsys.readouterr().out.strip().split("\n")
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}
