"""Extract Tables 2 to 8 of the thesis on a 5 GHz WLAN passive mixer, and the RF interconnection of its section 4.2.2,
from its text into data/thesis/."""

import re
import sys
from decimal import Decimal
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from lemur_quad.thesis import GENERATOR, INTERCONNECT, INTERCONNECT_HEADER, MARKER, TABLES  # noqa: E402

EXPONENT = {"": 0, "n": -9, "p": -12, "f": -15}
TOKEN = re.compile(r"(-?\d+(?:\.\d+)?)([npf]?)(\*?)")

# a row of Table 3 names its part in words, then a capacitance in fF and a resistance in ohm, either as a dash
PART = re.compile(r"\s*(\S.*?)\s+(-|\d+(?:\.\d+)?fF)\s+(-|\d+(?:\.\d+)?\s*\u03a9)\s*")
RF_INTERCONNECT = re.compile(r"The RF\s+interconnection will have a capacitance to ground of (\d+(?:\.\d+)?)fF and a series"
                             r"\s+resistance of (\d+(?:\.\d+)?) \u03a9")

# the thesis's footnote sits between the rows and the caption of Table 7
FOOTNOTE_LINES = 5


class ExtractError(ValueError):
    pass


def parse_row(line, table):
    """The fields of one row as text in the columns' units, or None if the line is no row of this table."""
    if table.columns[0].text:
        return parse_part(line)
    tokens = line.split()
    if len(tokens) != len(table.columns):
        return None
    values, flags = [], []
    for token, column in zip(tokens, table.columns):
        found = TOKEN.fullmatch(token)
        if not found or bool(found[2]) != bool(column.prefix) or (found[3] and not column.adjustable):
            return None
        value = Decimal(found[1]).scaleb(EXPONENT[found[2]] - EXPONENT[column.prefix])
        values.append(format(value.normalize(), "f"))
        if column.adjustable:
            flags.append("1" if found[3] else "0")
    return values + flags


def parse_part(line):
    """A row of Table 3 as its part, fF and ohm, with the thesis's dash (no such element) as 0."""
    found = PART.fullmatch(line)
    if not found:
        return None
    values = ["0" if field == "-" else re.sub(r"\s*(fF|\u03a9)$", "", field) for field in found.group(2, 3)]
    return [found[1]] + values


def interconnect(text):
    found = RF_INTERCONNECT.findall(text)
    if len(found) != 1:
        raise ExtractError(f"section 4.2.2: {len(found)} sentences give the RF interconnection, expected 1")
    return list(found[0])


def extract(text):
    lines = text.splitlines()
    tables = {}
    for name, table in TABLES.items():
        captions = [index for index, line in enumerate(lines)
                    if re.fullmatch(rf"\s*Table {table.number} {re.escape(table.title)}\.?\s*", line)]
        if len(captions) != 1:
            raise ExtractError(f"Table {table.number} ({table.title}): {len(captions)} captions found, expected 1")

        # nearest block of rows above the caption
        index = captions[0] - 1
        skipped = 0
        while index >= 0 and parse_row(lines[index], table) is None:
            if lines[index].strip():
                skipped += 1
                if skipped > FOOTNOTE_LINES:
                    break
            index -= 1
        rows = []
        while index >= 0 and (row := parse_row(lines[index], table)) is not None:
            rows.insert(0, row)
            index -= 1
        if len(rows) != table.rows:
            raise ExtractError(f"Table {table.number} ({table.title}): {len(rows)} rows found, expected {table.rows}")
        tables[name] = rows

    # the performance tables repeat the bond inductance, L and C of the matching tables
    for match, performance in (("table5", "table6"), ("table7", "table8")):
        first = [_key(TABLES[match], row) for row in tables[match]]
        second = [_key(TABLES[performance], row) for row in tables[performance]]
        if first != second:
            raise ExtractError(f"{performance}: bond inductance, L and C differ from {match}")
    tables[INTERCONNECT] = [interconnect(text)]
    return tables


def _key(table, row):
    names = [column.name for column in table.columns]
    return tuple(row[names.index(name)] for name in ("lbond_nh", "l_nh", "c_ff"))


def write(tables, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, rows in tables.items():
        if name == INTERCONNECT:
            lines = [f"{MARKER} from the thesis on a 5 GHz WLAN passive mixer, section 4.2.2 "
                     "(the RF interconnection of the co-package design); do not edit", ",".join(INTERCONNECT_HEADER)]
            lines += [",".join(row) for row in rows]
            (folder / f"{name}.csv").write_text("\n".join(lines) + "\n", encoding="utf-8")
            continue
        table = TABLES[name]
        lines = [f"{MARKER} from the thesis on a 5 GHz WLAN passive mixer, "
                 f"Table {table.number} ({table.title}); do not edit"]
        if any(column.adjustable for column in table.columns):
            lines.append("# an adjusted flag of 1 is the thesis's asterisk: a calculated value adjusted for a good match")
        if any(column.text for column in table.columns):
            lines.append("# a 0 is the thesis's dash: the part has no such element")
        lines.append(",".join(table.header))
        lines += [",".join(row) for row in rows]
        (folder / f"{name}.csv").write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit(f"usage: {GENERATOR} [OUTPUT_FOLDER]  (the output folder is data/thesis unless given)")
    source = Path(arguments[0])
    if not source.is_file():
        sys.exit(f"thesis_tables: {source}: no such file")
    try:
        tables = extract(source.read_text(encoding="utf-8"))
    except ExtractError as error:
        sys.exit(f"thesis_tables: {error}")
    folder = arguments[1] if len(arguments) == 2 else Path(__file__).resolve().parents[1] / "data" / "thesis"
    write(tables, folder)
    for name, rows in tables.items():
        print(f"{name}: {len(rows)} rows")


if __name__ == "__main__":
    main(sys.argv[1:])
