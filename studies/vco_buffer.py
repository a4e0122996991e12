"""Buffer bench of the ring VCO's output chain: each candidate chain through the tuning bench at the four sign-off
corners, with the amplitude at every node of the chain at the LO point, into reports/vco_buffer.md."""

import argparse
import copy
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from lemur_quad import corners, netlist, ngspice, oscillation, revision, ring_vco, spectrum  # noqa: E402

DESIGN = ROOT / "design" / "ring_vco.toml"
REPORT = ROOT / "reports" / "vco_buffer.md"
RUNS = ROOT / "build" / "vco_buffer"
GENERATOR = "python3 studies/vco_buffer.py"

# the chain and ring load as signed off on 1da96f0
BASELINE = {
    "load": {"l_um": 1.0}, "varactor": {"w_um": 8.0}, "bank": {"bits": 4, "unit_side_um": 1.74, "switch_w_um": 0.5},
    "control": {"vctrl_max": 0.8}, "chain": {"stages": ["inverter"]},
    "buffer_n": {"w_um": 20.0, "l_um": 0.13, "ng": 4}, "buffer_p": {"w_um": 60.0, "l_um": 0.13, "ng": 6},
    "buffer_cap": {"w_um": 10.0, "l_um": 10.0},
}
CML = {
    "chain": {"stages": ["cml", "inverter"]},
    "cml_pair": {"w_um": 32.0, "l_um": 0.13, "ng": 8}, "cml_load": {"w_um": 1.0, "l_um": 1.0},
    "cml_tail": {"w_um": 256.0, "l_um": 0.5, "ng": 32},
    "buffer_n": {"w_um": 30.0, "l_um": 0.13, "ng": 6}, "buffer_p": {"w_um": 90.0, "l_um": 0.13, "ng": 10},
    "buffer_cap": {"w_um": 20.0, "l_um": 20.0},
}
LONGER_LOAD = {"load": {"l_um": 1.2}}

# name, what it is, and its changes to the baseline; None stands for the committed design file as it is
CANDIDATES = (
    ("baseline", "one split-gate inverter per side on the last stage, as signed off on 1da96f0", {}),
    ("longer ring load", "the baseline with ring loads of 1.2 um", LONGER_LOAD),
    ("cml stage", "a CML stage on the last stage ahead of a larger split-gate inverter", CML),
    ("cml stage, longer ring load", "the CML stage and larger inverter with ring loads of 1.2 um, the bank as in "
     "the baseline", {**CML, **LONGER_LOAD}),
    ("committed", "the committed design, a CML stage ahead of the larger inverter with the sizes of its design file "
     "and the ring load, varactor and bank that size-vco wrote for them", None),
)

# nodes of the chain at the LO point, from the ring to the mixer's gates
NODES = (("ring node", "xvco.s3p"), ("last stage", "xvco.s4p"), ("cml output", "xvco.cmln"),
         ("inverter nmos gate", "xvco.gnp"), ("inverter pmos gate", "xvco.gpp"), ("LOP", "lop"))
FIGURES = ("code", "covered", "f_low_ghz", "f_high_ghz", "points_in_band", "kvco_deviation_pct", "lo_amplitude_mv",
           "lo_frequency_ghz", "lo_vctrl_v", "ring_idd_ma", "chain_idd_ma", "vco_idd_ma")


class StudyError(ValueError):
    pass


def candidate_design(committed, changes):
    """The committed design with the baseline's and then the candidate's tables laid over it."""
    if changes is None:
        return copy.deepcopy(committed)
    design = copy.deepcopy(committed)
    for layer in (BASELINE, changes):
        for table, values in layer.items():
            design.setdefault(table, {}).update(copy.deepcopy(values))
    return design


def dump(design):
    """A design of flat tables as TOML text."""
    lines = []
    for name, table in design.items():
        if not isinstance(table, dict):
            raise StudyError(f"design entry {name!r} is not a table")
        lines.append(f"[{name}]")
        for key, value in table.items():
            if isinstance(value, bool) or not isinstance(value, (int, float, str, list)):
                raise StudyError(f"[{name}] {key} = {value!r} is not a number, a string or a list of strings")
            if isinstance(value, list):
                lines.append(f"{key} = [{', '.join(json.dumps(str(item)) for item in value)}]")
            elif isinstance(value, str):
                lines.append(f"{key} = {json.dumps(value)}")
            else:
                lines.append(f"{key} = {value!r}")
        lines.append("")
    return "\n".join(lines)


def probe_deck(deck, design):
    """The tuning deck with the chain's nodes saved beside LOP and LON."""
    wanted = [node for _, node in nodes(design) if node != "lop"]
    line = f"write {tuning.RAW} v(lop) v(lon)"
    if line not in deck:
        raise StudyError("the tuning deck writes no LOP and LON")
    return deck.replace(line, f"write {tuning.RAW} {' '.join(f'v({node})' for node in wanted)} v(lop) v(lon)")


def nodes(design):
    stages = ring_vco.chain(design)
    return [(name, node) for name, node in NODES
            if ("cml" not in node or "cml" in stages) and (not node.startswith("xvco.g") or "inverter" in stages)]


def chain_amplitudes(path, design):
    """Fundamental per side at each node of the chain (V), over the whole periods of LOP - LON."""
    record = spectrum.read_raw(path)
    found = oscillation.measure(record.time, record["lop"] - record["lon"], tuning.SETTLE)
    return {name: oscillation.fundamental(record.time, record[node], found) for name, node in nodes(design)}


def run(name, design, corner, runs):
    """The tuning figures of one candidate at one corner, and the chain's amplitudes at its LO point."""
    folder = Path(runs) / name.replace(", ", "_").replace(" ", "_") / corner
    folder.mkdir(parents=True, exist_ok=True)
    design_path = folder / "ring_vco.toml"
    design_path.write_text(dump(design))
    cells = netlist.write(design_path, folder / "ring_vco.spice").resolve()
    header = tuning.corner_header(corner, folder).resolve()
    bits, (low, high) = ring_vco.bits(design), ring_vco.control(design)
    # the schematic mixer as load, as in the committed runs that this study compares against
    runner = tuning.Runner(header, cells, bits, folder, mixer=tuning.SCHEMATIC_MIXER)
    figures, notes = tuning.tune(runner, bits, low, high)
    found = {key: value for key, (value, _) in figures.items()}
    found.update(runs=len(runner.points), cpu_s=runner.seconds, notes=notes + [note for _, note in figures.values() if note])
    if found.get("lo_amplitude_mv") is not None:
        deck = probe_deck(tuning.deck(header, cells, bits, found["code"], found["lo_vctrl_v"], mixer=tuning.SCHEMATIC_MIXER),
                          design)
        result = ngspice.batch(deck, folder / "probe", tuning.RAW, name="run")
        found["nodes_mv"] = {key: 1e3 * value for key, value in chain_amplitudes(folder / "probe" / tuning.RAW, design).items()}
        found["cpu_s"] += result.seconds
    (folder / "figures.json").write_text(json.dumps(found, indent=1))
    print(f"{name} at {corner}: LO {found.get('lo_amplitude_mv')} mV, {found['cpu_s']:.0f} s cpu", flush=True)
    return found


def shown(value, digits):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "none"
    return f"{value:.{digits}f}"


def check_row(row):
    missing = [name for name in FIGURES if name not in row]
    if missing:
        raise StudyError(f"a run gives no {', '.join(missing)}")
    return row


def table_lines(rows):
    lines = ["| Candidate | Corner | Code | Covers the band | Range (GHz) | Points in band | Tuning-gain deviation (%) "
             "| LO amplitude (mV) | LO frequency (GHz) | Ring (mA) | Chain (mA) | VCO (mA) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, corner, row in rows:
        covered = "yes" if row["covered"] else "no"
        lines.append(f"| {name} | {corner} | {row['code']} | {covered} | {shown(row['f_low_ghz'], 3)} to {shown(row['f_high_ghz'], 3)} | "
                     f"{row['points_in_band']} | {shown(row['kvco_deviation_pct'], 1)} | {shown(row['lo_amplitude_mv'], 0)} | "
                     f"{shown(row['lo_frequency_ghz'], 3)} | {shown(row['ring_idd_ma'], 2)} | "
                     f"{shown(row['chain_idd_ma'], 2)} | {shown(row['vco_idd_ma'], 2)} |")
    return lines


def node_lines(rows):
    names = [name for name, _ in NODES]
    lines = ["| Candidate | Corner | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for name, corner, row in rows:
        found = row.get("nodes_mv") or {}
        lines.append(f"| {name} | {corner} | " + " | ".join(shown(found.get(node), 0) for node in names) + " |")
    return lines


def least(rows, name):
    """The least LO amplitude of a candidate over the corners and where, none where a corner gives none."""
    found = [(row["lo_amplitude_mv"], corner) for candidate, corner, row in rows if candidate == name]
    if not found:
        raise StudyError(f"no rows of {name}")
    if any(value is None for value, _ in found):
        return None, next(corner for value, corner in found if value is None)
    return min(found)


def cost_lines(rows, chosen="committed", reference="baseline"):
    """What the chosen chain's amplitude costs in current against the reference at each corner, and its surplus."""
    found = {(name, corner): row for name, corner, row in rows}
    names = [corner.name for corner in corners.SIGNOFF]
    if not all((name, corner) in found for name in (chosen, reference) for corner in names):
        return []
    lines = ["## Current", "",
             f"| Corner | LO amplitude, {reference} (mV) | LO amplitude, {chosen} (mV) | VCO, {reference} (mA) | "
             f"VCO, {chosen} (mA) | Added (mA) |", "|---|---|---|---|---|---|"]
    for corner in names:
        before, after = found[reference, corner], found[chosen, corner]
        added = None if before["vco_idd_ma"] is None or after["vco_idd_ma"] is None else after["vco_idd_ma"] - before["vco_idd_ma"]
        lines.append(f"| {corner} | {shown(before['lo_amplitude_mv'], 0)} | {shown(after['lo_amplitude_mv'], 0)} | "
                     f"{shown(before['vco_idd_ma'], 2)} | {shown(after['vco_idd_ma'], 2)} | {shown(added, 2)} |")
    low, where = least(rows, chosen)
    if low is None:
        return lines
    corner = max(names, key=lambda name: found[chosen, name]["lo_amplitude_mv"])
    top = found[chosen, corner]
    lines += ["", f"The {chosen} chain's least amplitude is {low:.0f} mV at {where}. At {corner} it gives "
              f"{top['lo_amplitude_mv']:.0f} mV, {top['lo_amplitude_mv'] / low:.1f} times as much, for "
              f"{top['vco_idd_ma']:.1f} mA, because the ring's tails and the CML stage's tail mirror a resistor-fed "
              "reference whose current rises with the supply and falls with temperature. A bias that held the ring's "
              "swing over supply and temperature, such as a replica of one stage with a loop that sets the tails, "
              "would keep every corner near the least amplitude and give back that surplus current at tt and "
              "ff_cold_high. Such a bias was not built or run here."]
    return lines


def choice_lines(rows, design):
    """Why the committed chain, from the rows of the other candidates."""
    found = {(name, corner): row for name, corner, row in rows}
    longer = [found.get(("cml stage, longer ring load", corner)) for corner in ("ss_hot_low", "ss_cold_low")]
    alone = [row for (name, _), row in found.items() if name == "longer ring load"]
    if None in longer or len(alone) != len(corners.SIGNOFF) or ("committed", "ss_hot_low") not in found:
        return []
    codes = sorted({row["code"] for row in longer})
    short = least(rows, "longer ring load")
    missed = [corner for (name, corner), row in found.items() if name == "longer ring load" and not row["covered"]]
    lines = ["## Choice", "",
             f"The committed chain is a CML stage of {design['cml_pair']['w_um']:g} um with a "
             f"{design['cml_tail']['w_um']:g} um tail ahead of the larger inverter, with bank switches of "
             f"{design['bank']['switch_w_um']:g} um, the ring load of {design['load']['l_um']:g} um and the bank that "
             "size-vco sized for it. The CML stage with ring loads of "
             f"1.2 um gives more amplitude, but it reaches the band at the ss corners only with code "
             f"{' and '.join(str(code) for code in codes)} of the bank, so its fastest end has nothing left for the slow "
             "points of the 27-point grid. size-vco takes the load of the largest loop gain whose bank still covers the "
             "band at every point of the grid with its resistor and capacitor corners, and with this chain that is "
             f"{design['load']['l_um']:g} um.",
             "", f"The longer ring load alone leaves the one inverter at {shown(short[0], 0)} mV at {short[1]}"
             + (f", and no code covers the band at {', '.join(missed)}." if missed else ".")]
    return lines


def listed(names):
    quoted = [f"`{name}`" for name in names]
    return quoted[0] if len(quoted) == 1 else ", ".join(quoted[:-1]) + " and " + quoted[-1]


def write_report(rows, path, command, commits, design=None):
    lines = ["# Output chain of the ring VCO", "",
             "The ring's last stage drives the output chain, and the chain drives one whole mixer at LOP and LON. Each "
             "candidate chain below ran through the tuning bench at the four sign-off corners, so its figures come from "
             "the code and VCTRL that the bench chose for 5.24 GHz, and one more run at that point saved the "
             "amplitude at each node of the chain. The chain has a supply pin of its own (VDDLO), so the ring's and "
             "the chain's currents are read apart.", "",
             "| Candidate | Chain |", "|---|---|"]
    lines += [f"| {name} | {about} |" for name, about, _ in CANDIDATES]
    lines += ["", "## Results", "", *table_lines(rows), "",
              "Where no code covers the band, the figures come from the code nearest to it, and an LO amplitude of "
              "none means that no two points bracket 5.24 GHz or that the ring gives no frequency there. The search's "
              "notes are in each run's figures file.", "",
              "## Where the amplitude goes", "",
              "Fundamental amplitude per side at each node of the chain, in mV, at the LO point of each corner. The "
              "ring node is the third stage's output, and the last stage is the fourth, which drives the chain.", "",
              *node_lines(rows), "", *choice_lines(rows, design or {}), "", *cost_lines(rows), "", "## Least amplitude", "", "| Candidate | Least LO amplitude (mV) | Corner |", "|---|---|---|"]
    for name, _, _ in CANDIDATES:
        if any(candidate == name for candidate, _, _ in rows):
            value, corner = least(rows, name)
            lines.append(f"| {name} | {shown(value, 0)} | {corner} |")
    grouped = {}
    for name, commit in commits.items():
        grouped.setdefault(commit, []).append(name)
    lines += ["", f"The runs were made with `{command}` and {ngspice.version()}. " + " ".join(
        f"{listed(names)} ran on commit {commit}." for commit, names in grouped.items()), ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs (default 1)")
    parser.add_argument("--only", action="append", help="run only this candidate, and take the others' rows from "
                        "their last runs (repeatable)")
    parser.add_argument("--render", action="store_true", help="run nothing, and write the report from the last runs")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    names = [name for name, _, _ in CANDIDATES]
    for name in options.only or []:
        if name not in names:
            parser.error(f"unknown candidate {name!r} ({', '.join(names)})")

    committed = tomllib.loads(DESIGN.read_text())
    commit = revision.commit(ROOT)
    ran = set() if options.render else set(options.only or names)
    jobs = [(name, candidate_design(committed, changes), corner.name)
            for name, _, changes in CANDIDATES for corner in corners.SIGNOFF if name in ran]
    for _, design, _ in jobs:
        ring_vco.devices(design)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        list(pool.map(lambda job: run(*job, options.runs), jobs))

    rows, commits = [], {}
    for name, _, _ in CANDIDATES:
        for corner in corners.SIGNOFF:
            path = options.runs / name.replace(", ", "_").replace(" ", "_") / corner.name / "figures.json"
            if not path.is_file():
                raise SystemExit(f"vco_buffer: {path} is missing; run the candidate {name!r}")
            row = check_row(json.loads(path.read_text()))
            if name in ran:
                row["commit"] = commit
                path.write_text(json.dumps(row, indent=1))
            elif "commit" not in row:
                raise SystemExit(f"vco_buffer: {path} names no commit; run the candidate {name!r} again")
            rows.append((name, corner.name, row))
            commits[name] = row["commit"]
    write_report(rows, options.report, GENERATOR + (f" --jobs {options.jobs}" if options.jobs != 1 else ""), commits,
                 committed)
    print("\n".join(table_lines(rows)))


if __name__ == "__main__":
    main()
