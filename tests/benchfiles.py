"""Bench files and printed figures for the tests"""

from pathlib import Path


def write_table(path, table):
    """A file in the form that ngspice's wrdata gives with vector names."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(table)
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(*table.values())]
    path.write_text("\n".join(lines) + "\n")


def run(capsys, main, *argv):
    """Exit status, standard output and standard error of a script's main()."""
    code = main(list(argv))
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def figures(text):
    """The figures of 'name = value' lines, failing on any other line."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        found[name] = float(value)
    return found
