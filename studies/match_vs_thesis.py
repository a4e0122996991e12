"""The L-match calculator on every row of the thesis's Tables 5 and 7, written to reports/match_vs_thesis.md."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from lemur_quad import lmatch, thesis  # noqa: E402

DATA = ROOT / "data" / "thesis"
REPORT = ROOT / "reports" / "match_vs_thesis.md"
COMMAND = "python3 studies/match_vs_thesis.py"
CO_PACKAGE_Q = 30.0
BOUNDS = (2.0, 5.0)


@dataclass(frozen=True)
class Row:
    table: int
    lbond_nh: float
    thesis_l_nh: float
    l_nh: float
    thesis_c_ff: float
    c_ff: float
    shunt_ohm: float
    rout_ohm: float
    own_c_ff: float = math.nan
    l_adjusted: bool = False
    c_adjusted: bool = False

    @property
    def c_error(self):
        return percent(self.c_ff, self.thesis_c_ff)

    @property
    def l_error(self):
        return percent(self.l_nh, self.thesis_l_nh)

    @property
    def worst(self):
        # on-chip rows take the thesis's inductor as given, so only C is compared
        return max(abs(self.c_error), abs(self.l_error) if self.table == 7 else 0.0)

    @property
    def label(self):
        adjusted = ", adjusted by hand in the thesis" if self.l_adjusted or self.c_adjusted else ""
        return f"Table {self.table} at Lbond {self.lbond_nh:g} nH ({self.worst:.2f}%{adjusted})"


def percent(value, reference):
    return 100 * (value / reference - 1)


def on_chip(folder=DATA):
    inductors = {row["nominal_nh"]: row for row in thesis.read(folder, "table4")}
    rows = []
    for row in thesis.read(folder, "table5"):
        inductor = inductors.get(row["l_nh"])
        if inductor is None:
            raise thesis.ThesisError(f"Table 5 names a {row['l_nh']:g} nH inductor that Table 4 does not hold")
        inductance = inductor["xl_ohm"] / (2 * math.pi * lmatch.RF_HZ)
        result = lmatch.match(complex(row["rin_ohm"], row["xin_ohm"]), complex(row["rout_ohm"], row["xout_ohm"]),
                              lmatch.RF_HZ, inductance, resistance=inductor["rl_ohm"])
        rows.append(Row(5, row["lbond_nh"], row["l_nh"], row["l_nh"], row["c_ff"], result.capacitance * 1e15,
                        result.parallel.real, row["rout_ohm"]))
    return rows


def co_package(folder=DATA):
    rows = []
    for row in thesis.read(folder, "table7"):
        zin, zout = complex(row["rin_ohm"], row["xin_ohm"]), complex(row["rout_ohm"], 0.0)
        own = lmatch.match(zin, zout, lmatch.RF_HZ, quality=CO_PACKAGE_Q)
        given = lmatch.match(zin, zout, lmatch.RF_HZ, row["l_nh"] * 1e-9, quality=CO_PACKAGE_Q)
        rows.append(Row(7, row["lbond_nh"], row["l_nh"], own.inductance * 1e9, row["c_ff"], given.capacitance * 1e15,
                        given.parallel.real, row["rout_ohm"], own.capacitance * 1e15,
                        row["l_adjusted"], row["c_adjusted"]))
    return rows


def counts(rows, bound):
    return sum(row.worst <= bound for row in rows)


def report(on, co):
    both = on + co
    lines = [
        "# L-match against the thesis",
        "",
        "The L-match calculator (`lemur_quad.lmatch`, the method of the thesis on a 5 GHz WLAN passive mixer, "
        "section 4.1.3) is run on every row of the thesis's Tables 5 and 7 at 5.25 GHz. The tables are read from "
        "`data/thesis/`, which `studies/thesis_tables.py` extracts from the thesis's text. This report is written by "
        f"`{COMMAND}`. Nothing is simulated, so no corner applies.",
        "",
        "The on-chip rows (Table 5) use the inductor that the thesis chose, with its series R and its reactance at "
        "5.25 GHz from Table 4, and the calculator returns C for it. The co-package rows (Table 7) have a 50 ohm "
        f"source and inductors of Q = {CO_PACKAGE_Q:g} (section 4.2.2). There the calculator solves the least L that "
        "brings Re(Zin || ZL) to 50 ohm, and returns C at the thesis's L, which the thesis rounds to 0.1 nH, and at "
        "its own L. A row is reproduced within a bound when its C at the thesis's inductor and, on a co-package row, "
        "the solved L lie within that bound of the thesis's values.",
        "",
        "| Bound | On-chip rows | Co-package rows | All rows |",
        "|---|---|---|---|",
    ]
    for bound in BOUNDS:
        lines.append(f"| within {bound:g}% | {counts(on, bound)} of {len(on)} | {counts(co, bound)} of {len(co)} "
                     f"| {counts(both, bound)} of {len(both)} |")
    lines.append("")
    for bound in BOUNDS:
        outside = [row.label for row in both if row.worst > bound]
        lines.append(f"Outside {bound:g}%: {', '.join(outside) if outside else 'none'}.")
        lines.append("")
    lines += [
        "The thesis took Im(Zin || ZL) from a simulation with the chosen inductor in place, not from the series "
        "model of Table 4, so the on-chip C can differ a little from the calculator's.",
        "",
        "## On-chip, Table 5",
        "",
        "| Lbond (nH) | L, Table 4 (nH) | Re(Zin \\|\\| ZL) (ohm) | Rout (ohm) | C, thesis (fF) | C (fF) | C error |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in on:
        lines.append(f"| {row.lbond_nh:g} | {row.thesis_l_nh:g} | {row.shunt_ohm:.1f} | {row.rout_ohm:g} "
                     f"| {row.thesis_c_ff:g} | {row.c_ff:.1f} | {row.c_error:+.2f}% |")
    lines += [
        "",
        "Re(Zin || ZL) differs from Rout because the thesis's inductors come in fixed values, and the thesis "
        "accepts that mismatch.",
        "",
        "## Co-package, Table 7",
        "",
        "| Lbond (nH) | L, thesis (nH) | L (nH) | L error | C, thesis (fF) | C at the thesis's L (fF) | C error "
        "| C at own L (fF) | adjusted by hand in the thesis |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in co:
        adjusted = " and ".join(name for name, flag in (("L", row.l_adjusted), ("C", row.c_adjusted)) if flag)
        lines.append(f"| {row.lbond_nh:g} | {row.thesis_l_nh:g} | {row.l_nh:.3f} | {row.l_error:+.2f}% "
                     f"| {row.thesis_c_ff:g} | {row.c_ff:.1f} | {row.c_error:+.2f}% | {row.own_c_ff:.1f} "
                     f"| {adjusted or 'no'} |")
    lines += [
        "",
        "The thesis marks values adjusted by hand for a good match with an asterisk, because the mixer's Zin moved "
        "once the match was tuned.",
    ]
    return "\n".join(lines) + "\n"


def main(arguments):
    if arguments:
        sys.exit(f"usage: {COMMAND}")
    try:
        on, co = on_chip(), co_package()
    except (thesis.ThesisError, lmatch.MatchError) as error:
        sys.exit(f"match_vs_thesis: {error}")
    REPORT.write_text(report(on, co), encoding="utf-8")
    for bound in BOUNDS:
        print(f"within {bound:g}%: {counts(on + co, bound)} of {len(on + co)} rows")
    print(f"wrote {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
