"""Sized values written back into a design file."""

import re
from pathlib import Path


def rewrite(path, design_text, entries, error=ValueError):
    """The design text with each (table, key, text) value replaced and nothing else touched.

    The file is written only when its text changes, so an unchanged design keeps its date and make rebuilds nothing
    after it.
    """
    text = design_text
    for table, key, value in entries:
        pattern = rf"(?ms)^(\[{table}\]\n(?:(?!^\[).)*?^{key} = )[^\n]*$"
        text, count = re.subn(pattern, lambda match: match.group(1) + value, text)
        if count != 1:
            raise error(f"the design file has no {key} in [{table}]")
    if not Path(path).is_file() or Path(path).read_text() != text:
        Path(path).write_text(text)
    return text


def decimal(value):
    """A float as TOML shows it, with a point even when whole."""
    shown = f"{value:g}"
    return shown if "." in shown or "e" in shown else f"{shown}.0"
