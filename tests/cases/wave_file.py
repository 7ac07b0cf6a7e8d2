#!/usr/bin/env python3
"""Wave file writer for the case generators"""


def format_lines(generated, header, rows):
    """Lines of a wrdata file with vector names, after the generator's own first line."""
    lines = [generated, " " + "".join(f"{column:<17} " for column in header)]
    for row in rows:
        lines.append(" " + "".join(f"{value:.10e}  " for value in row))
    return lines


def save(folder, name, lines):
    (folder / f"{name}.dat").write_text("\n".join(lines) + "\n")
    print(f"wrote {name}.dat")
