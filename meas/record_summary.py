# ============================================================================
# record_summary.py  Log, summary and tables of one record
# ============================================================================

import datetime
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "bench/records.toml"
TRACKED = ("Makefile", "circuit", "layout", "bench", "meas", "signoff")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# Tables of each record: figure, heading, digits after the point, scale
TABLES = {
    "psr": ((
        ("psr_10_db",                 "10 Hz (dB)",                   1, 1),
        ("psr_1k_db",                 "1 kHz (dB)",                   1, 1),
        ("psr_10k_db",                "10 kHz (dB)",                  1, 1),
        ("psr_100k_db",               "100 kHz (dB)",                 1, 1),
        ("psr_1m_db",                 "1 MHz (dB)",                   1, 1),
        ("psr_10m_db",                "10 MHz (dB)",                  1, 1),
        ("psr_min_db",                "Least (dB)",                   1, 1),
        ("psr_min_hz",                "At (MHz)",                     2, 1e-6),
    ),),
    "regulation": ((
        ("load_1v75_mv",              "Load, 1.75 V (mV)",            3, 1),
        ("load_1v75_mv_per_ma",       "Load, 1.75 V (mV/mA)",         4, 1),
        ("load_1v95_mv",              "Load, 1.95 V (mV)",            3, 1),
        ("load_1v95_mv_per_ma",       "Load, 1.95 V (mV/mA)",         4, 1),
        ("line_10u_mv_per_v",         "Line, 10 uA (mV/V)",           2, 1),
        ("line_10m_mv_per_v",         "Line, 10 mA (mV/V)",           2, 1),
    ),),
    "noise": ((
        ("density_1k_nv",             "1 kHz (nV/rtHz)",              0, 1),
        ("density_10k_nv",            "10 kHz (nV/rtHz)",             0, 1),
        ("density_100k_nv",           "100 kHz (nV/rtHz)",            0, 1),
        ("rms_100k_uv",               "10 Hz to 100 kHz (uV rms)",    1, 1),
        ("rms_1m_uv",                 "10 Hz to 1 MHz (uV rms)",      1, 1),
        ("transistor_share_100k_pct", "Transistors, to 100 kHz (%)",  0, 1),
    ), (
        ("resistor_rref_1k_nv",       "rref (nV/rtHz)",               1, 1),
        ("rref_ratio",                "rref / (5/3) sqrt(4kTR)",      3, 1),
        ("resistor_xdiv_1k_nv",       "Divider (nV/rtHz)",            1, 1),
        ("resistor_xdut_1k_nv",       "Core resistors (nV/rtHz)",     2, 1),
        ("transistor_xdut_1k_nv",     "Core transistors (nV/rtHz)",   1, 1),
        ("transistor_xpass_1k_nv",    "Pass array (nV/rtHz)",         2, 1),
    )),
    "resistor_noise": ((
        ("body_kohm",                 "res_high_po (kOhm)",           2, 1),
        ("body_nv",                   "res_high_po (nV/rtHz)",        2, 1),
        ("body_ratio",                "res_high_po / 4kTR",           3, 1),
        ("segment_kohm",              "res_high_po_0p69 (kOhm)",      2, 1),
        ("segment_nv",                "res_high_po_0p69 (nV/rtHz)",   2, 1),
        ("segment_ratio",             "res_high_po_0p69 / 4kTR",      3, 1),
    ),),
}
CASES = {"1v75": "10 mA, 1.75 V", "1m_1v75": "1 mA, 1.75 V",
         "100u_1v75": "100 uA, 1.75 V", "10u_1v75": "10 uA, 1.75 V",
         "10m": "10 mA", "10u": "10 uA", "sweep": "1.75 to 1.95 V"}


class SummaryError(Exception):
    pass


def git(*arguments):
    result = subprocess.run(("git",) + arguments, cwd=ROOT, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise SummaryError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.rstrip("\n")


def revision():
    head = git("rev-parse", "--short", "HEAD").strip()
    changes = git("status", "--porcelain", "--untracked-files=no", "--",
                  *TRACKED).splitlines()
    return head, [line[3:] for line in changes]


def corners():
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def case_label(case, corner):
    if case == "supply":
        return f"{corner['vdd']:g} V"
    if case == "lone":
        return f"{corner['temp']:g} C"
    return CASES.get(case, case)


def read_text(path):
    if not os.path.isfile(path):
        raise SummaryError(f"{path}: file missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def post_log(folder):
    # Exactly one run of the bench under the run's own out folder
    spec = os.path.join(folder, "run", "spec")
    found = []
    for root, _, files in os.walk(spec):
        if "post.log" in files:
            found.append(os.path.join(root, "post.log"))
    if len(found) != 1:
        raise SummaryError(f"{spec}: {len(found)} post.log files, expected one")
    return found[0]


def parse_figures(path):
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise SummaryError(f"{path}:{number}: not a figure: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SummaryError(f"{path}:{number}: {match.group(1)} is not a "
                               f"number") from None
        if not math.isfinite(value):
            raise SummaryError(f"{path}:{number}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    if not figures:
        raise SummaryError(f"{path}: no figures")
    return figures


def failure_text(run_log):
    lines = [line.strip() for line in run_log.splitlines()
             if line.strip() and not line.startswith("Not a sign-off")]
    return lines[-1] if lines else "no output"


def collect(status_path, known):
    folder = os.path.dirname(status_path)
    parts = folder.split(os.sep)
    corner, case = parts[-2], parts[-1]
    if corner not in known:
        raise SummaryError(f"{folder}: corner {corner} is not in {CONFIG}")
    run = {"corner": corner, "case": case,
           "label": case_label(case, known[corner]),
           "command": read_text(os.path.join(folder, "command")).strip(),
           "log": read_text(os.path.join(folder, "run.log"))}
    status = read_text(status_path).strip()
    if not status.isdigit():
        raise SummaryError(f"{status_path}: exit status '{status}' is not a number")
    run["status"] = int(status)
    run["figures"] = {}
    run["failure"] = None
    if run["status"] != 0:
        run["failure"] = failure_text(run["log"])
        return run
    try:
        path = post_log(folder)
        run["post"] = read_text(path)
        run["figures"] = parse_figures(path)
    except SummaryError as error:
        run["failure"] = str(error)
    return run


def cell(run, figure, digits, scale):
    if figure not in run["figures"]:
        return "failed" if run["failure"] else "missing"
    return f"{run['figures'][figure] * scale:.{digits}f}"


def rows(table, runs):
    heading = ["Corner", "Case"] + [entry[1] for entry in table]
    body = [[run["corner"], run["label"]]
            + [cell(run, figure, digits, scale)
               for figure, _, digits, scale in table]
            for run in runs]
    for run in runs:
        for figure, *_ in table:
            if run["failure"] is None and figure not in run["figures"]:
                run["failure"] = f"figure {figure} not printed"
    return heading, body


def text_table(heading, body):
    widths = [max(len(row[column]) for row in [heading] + body)
              for column in range(len(heading))]
    return ["  ".join(value.ljust(width) for value, width in zip(row, widths))
            .rstrip() for row in [heading] + body]


def rst_table(heading, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heading] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines


def write(record, status_paths, target, out_dir=os.path.join("build", "records")):
    known = corners()
    runs = [collect(path, known) for path in status_paths]
    head, changes = revision()
    tables = [rows(table, runs) for table in TABLES[record]]
    failed = [run for run in runs if run["failure"]]

    log = []
    for run in runs:
        log += [f"== {record} {run['corner']} {run['case']}",
                f"$ {run['command']}", run["log"].rstrip()]
        if "post" in run:
            log += ["-- post.log", run["post"].rstrip()]
        log += [f"exit {run['status']}", ""]

    state = "clean" if not changes else "uncommitted changes in " + ", ".join(changes)
    summary = [f"record    {record}",
               f"command   {target}",
               f"revision  {head} ({state})",
               f"finished  {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
               f"runs      {len(runs)}, failed {len(failed)}", ""]
    for heading, body in tables:
        summary += text_table(heading, body) + [""]
    for run in failed:
        summary.append(f"FAILED {run['corner']} {run['case']}: {run['failure']}")
        summary.append(f"  $ {run['command']}")
    summary.append(f"{record}: {len(failed)} of {len(runs)} runs failed")

    base = os.path.join(out_dir, record)
    with open(base + ".log", "w", encoding="utf-8") as handle:
        handle.write("\n".join(log) + "\n")
    with open(base + ".txt", "w", encoding="utf-8") as handle:
        handle.write("\n".join(summary) + "\n")
    with open(base + ".rst", "w", encoding="utf-8") as handle:
        for heading, body in tables:
            handle.write("\n".join(rst_table(heading, body)) + "\n\n")
    print("\n".join(summary))
    return 1 if failed else 0


def main(argv):
    if len(argv) < 3 or argv[0] not in TABLES:
        print(f"usage: python3 -m meas.record_summary {{{'|'.join(TABLES)}}} "
              f"TARGET STATUS...", file=sys.stderr)
        return 2
    try:
        return write(argv[0], argv[2:], argv[1])
    except SummaryError as error:
        print(f"record_summary {argv[0]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
