#!/usr/bin/env python3
import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/extra/corners.toml"
LOCKED = ("tt", "ss", "ff")
FIGURE_LINE = re.compile(r"^(?P<bench>[\w-]+) (?P<corner>[\w-]+): (?P<figures>\S+=.*)$")
# signoff sim shortens a long figure line with " and N more"; those figures are not in the line, and a row
# that needs one of them is judged "not printed"
SHORTENED = re.compile(r" and \d+ more$")


def load(path, root=ROOT):
    """A configuration with its includes, followed: (benches listed in [vars], corners, spec rows)."""
    corners, rows, benches = [], [], None
    seen = set()

    def read(relative):
        if relative in seen:
            raise ValueError(f"{relative} is included twice")
        seen.add(relative)
        data = tomllib.loads((root / relative).read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(name)
        corners.extend(data.get("corner", []))
        rows.extend(data.get("spec", []))
        return data

    top = read(path)
    benches = top.get("vars", {}).get("benches", "").split()
    if not benches:
        raise ValueError(f"{path} names no benches in [vars] benches")
    crossed = [corner["name"] for corner in corners if corner["name"] not in LOCKED]
    if not crossed:
        raise ValueError(f"{path} adds no corner")
    return benches, crossed, rows


def parse_figures(output, bench, corner):
    """Figures of `BENCH CORNER: name=value, ...` lines in signoff sim's output, as a dict of floats."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match["bench"] != bench or match["corner"] != corner:
            continue
        for pair in SHORTENED.sub("", match["figures"]).split(", "):
            name, _, value = pair.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"{bench} {corner}: unreadable figure {pair!r}") from None
    return figures


LOG_FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")


def log_figures(text):
    """Every `name = value` line a bench printed (its command.log), as a dict of floats; other lines (comments,
    tables) are left out, and a value that is not a number fails."""
    figures = {}
    for line in text.splitlines():
        match = LOG_FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match["name"]] = float(match["value"])
        except ValueError:
            raise ValueError(f"unreadable figure {line.strip()!r}") from None
    return figures


def judge(value, row):
    """'met', 'missed' or 'not printed' for one row's figure value (None when the bench did not print it)."""
    if value is None:
        return "not printed"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def simulate(bench, corner, out):
    """One signoff sim run; returns (figures, None) or ({}, the reason it could not run)."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    output = result.stdout + result.stderr
    (out.parent / f"{out.name}.txt").write_text(" ".join(command) + "\n" + output)
    # the bench's own lines hold every figure; signoff sim's summary line may be shortened
    log = out / "spec" / bench / corner / "command.log"
    try:
        figures = log_figures(log.read_text()) if log.exists() else parse_figures(output, bench, corner)
    except ValueError as error:
        return {}, f"{bench} {corner}: {error}"
    if figures:  # a missed row also exits non-zero; the table judges it
        return figures, None
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    reason = next((line for line in lines if "fail" in line.lower() or "error" in line.lower()),
                  lines[0] if lines else f"signoff sim exited with {result.returncode} and printed nothing")
    return figures, " ".join(reason.replace("*", "\\*").replace("`", "'").split())


def table(results, rows, benches, corners, stamp, commit):
    """doc/corners_extra.rst text."""
    lines = [
        "Crossed corners",
        "===============",
        "",
        f"Made by ``make corners-extra`` (``benches/corners_extra.py``) on {stamp}, commit {commit}, the ring stage "
        "extracted from its layout in the benches that hold it (ring, push, delay) and every other block schematic, "
        "no mismatch samples: each bench once at each corner that ``signoff/extra/corners.toml`` adds, by "
        "``signoff sim signoff/extra/corners.toml BENCH --corner X --samples 0``. Limits are the locked rows and "
        "the project's own rows in ``signoff/lane.toml``; a row with mismatch samples in sign-off is judged "
        "here on its one run without mismatch. Logs: ``build/signoff/corners_extra/``.",
        "",
        "Corners: ss_cold (ss, 1.14 V, -40 C, wcs passives); ff_hot_low (ff, 1.14 V, 125 C, bcs passives); "
        "ss_bcs (ss, 1.14 V, 125 C, bcs passives); ff_wcs (ff, 1.26 V, -40 C, wcs passives).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Corner",
        "     - Row",
        "     - Figure",
        "     - Limit",
        "     - Verdict",
    ]
    failed = []
    for bench in benches:
        bench_rows = [row for row in rows if row["figure"].split(".")[0] == bench]
        for corner in corners:
            figures, reason = results[(bench, corner)]
            if reason is not None:
                lines += [f"   * - {bench}", f"     - {corner}", "     - all", "     - ", "     - ",
                          f"     - could not run: {reason}"]
                failed.append(f"{bench} {corner}: could not run")
                continue
            if not bench_rows:
                lines += [f"   * - {bench}", f"     - {corner}", "     - none", "     - ", "     - ",
                          "     - ran; no row judges this bench"]
            for row in bench_rows:
                name = row["figure"].split(".", 1)[1]
                value = figures.get(name)
                verdict = judge(value, row)
                shown = "" if value is None else f"{value:g}"
                extra = " (stretch)" if row.get("stretch") else ""
                extra += " (mismatch row, run without)" if row.get("samples") else ""
                lines += [f"   * - {bench}", f"     - {corner}", f"     - {row['name']}{extra}",
                          f"     - {name} = {shown}", f"     - {limit_text(row)}", f"     - {verdict}"]
                if verdict != "met" and not row.get("stretch"):
                    failed.append(f"{bench} {corner}: {row['name']} {verdict}")
    lines += ["", "Everything each bench printed:", ""]
    for bench in benches:
        for corner in corners:
            figures, reason = results[(bench, corner)]
            text = ", ".join(f"{name} = {value:g}" for name, value in figures.items()) or "nothing"
            lines.append(f"- {bench} at {corner}: {text}")
    lines += ["", "Failed or could not run: " + ("; ".join(failed) if failed else "none") + "."]
    return "\n".join(lines) + "\n", failed


def head():
    """Short commit of HEAD, and whether analog/ holds edits not committed."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=False).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "analog"], cwd=ROOT, capture_output=True, text=True,
                           check=False).stdout.strip()
    return commit + (" with analog/ edited" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="Short benches at the crossed corners, table in doc/corners_extra.rst")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once, one ngspice each")
    parser.add_argument("--doc", default="doc/corners_extra.rst")
    args = parser.parse_args()
    benches, corners, rows = load(CONFIG)
    folder = ROOT / "build" / "signoff" / "corners_extra"
    folder.mkdir(parents=True, exist_ok=True)
    pairs = [(bench, corner) for bench in benches for corner in corners]
    first = head()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {pair: pool.submit(simulate, *pair, folder / f"{pair[0]}.{pair[1]}") for pair in pairs}
        results = {pair: run.result() for pair, run in runs.items()}
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    last = head()
    commit = first if first == last else f"{first.split()[0]} to {last}"
    text, failed = table(results, rows, benches, corners, stamp, commit)
    (ROOT / args.doc).write_text(text)
    for line in failed:
        print(line)
    print(f"{len(pairs)} runs, {len(failed)} failed or could not run; table in {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
