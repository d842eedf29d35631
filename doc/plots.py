# Datasheet plots

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "slow", "fast"]
CODES = [0, 12, 31]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SIZE = (6.4, 4.0)
DPI = 100
RANKING_ROWS = 10


class DataError(Exception):
    pass


def show(path):
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def read_text(path):
    if not os.path.isfile(path):
        raise DataError(f"{show(path)} does not exist")
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"cannot read {show(path)} ({error})")


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{show(path)}:{line}: '{text}' is not a number")
    if not math.isfinite(value):
        raise DataError(f"{show(path)}:{line}: '{text}' is not a finite number")
    return value


def read_csv(path, columns):
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != columns:
        raise DataError(f"{show(path)}:1: the header is not {','.join(columns)}")
    records = []
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(columns):
            raise DataError(f"{show(path)}:{line}: {len(row)} fields, not {len(columns)}")
        records.append((line, dict(zip(columns, row))))
    return records


# Run names

def git(folder, *arguments):
    try:
        result = subprocess.run(["git", "-C", folder, *arguments], capture_output=True, text=True)
    except OSError as error:
        raise DataError(f"cannot run git in {show(folder)} ({error})")
    if result.returncode != 0:
        raise DataError(f"git {' '.join(arguments)} failed in {show(folder)}: {result.stderr.strip()}")
    return result.stdout.strip()


def checkout(path):
    # Find the checkout that holds a path, its commit and whether it has uncommitted changes
    folder = path if os.path.isdir(path) else os.path.dirname(path)
    if not os.path.isdir(folder):
        raise DataError(f"{show(path)} does not exist")
    try:
        top = git(folder, "rev-parse", "--show-toplevel")
    except DataError as error:
        raise DataError(f"{show(path)} lies in no git checkout, so the plots cannot name it ({error})")
    commit = git(top, "rev-parse", "--short", "HEAD")
    changed = git(top, "status", "--porcelain") != ""
    return top, commit + (" with uncommitted changes" if changed else "")


def inside(path, top):
    # Name a file by its path inside its checkout, never by an absolute path
    relative = os.path.relpath(os.path.realpath(path), os.path.realpath(top))
    if relative == os.pardir or relative.startswith(os.pardir + os.sep):
        raise DataError(f"{show(path)} lies outside the checkout {show(top)}")
    return relative


def name_file(path):
    # Name a file that a record gives by its absolute path, through the checkout that holds it
    if not os.path.isabs(path):
        return path
    folder = os.path.dirname(path)
    while not os.path.isdir(folder):
        folder = os.path.dirname(folder)
    top, _ = checkout(folder)
    return inside(path, top)


def describe_records(records, run_top):
    top, commit = checkout(records)
    if os.path.realpath(top) == os.path.realpath(run_top):
        return inside(records, top)
    return f"{inside(records, top)} of another checkout, at commit {commit}"


def run_commit(report, top, named):
    # Check the run's tracked inputs against the commit that it is said to be of
    # report.json keeps a hash of each deck and include that the run read, so a
    # checkout that has moved on since the run is caught here.
    commit = git(top, "rev-parse", "--short", named or "HEAD")
    tracked = set(git(top, "ls-files").splitlines())
    inputs = {path: digest for path, digest in report.get("inputs", {}).items() if path in tracked}
    if not inputs:
        raise DataError("report.json lists no tracked input, so the run's commit cannot be checked")
    changed = []
    for path, digest in sorted(inputs.items()):
        try:
            text = subprocess.run(["git", "-C", top, "show", f"{commit}:{path}"], capture_output=True,
                                  check=True).stdout
        except subprocess.CalledProcessError:
            changed.append(path)
            continue
        if hashlib.sha256(text).hexdigest() != digest:
            changed.append(path)
    if changed:
        raise DataError(f"the run read other versions of {', '.join(changed)} than commit {commit} holds; "
                        "name the run's commit with --commit")
    return commit


def describe_run(folder, values, named):
    # Name the signoff run by the commit that its inputs come from
    path = os.path.join(folder, "report.json")
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DataError(f"{show(path)}: cannot parse ({error})")
    for key in ("name", "version", "verdict"):
        if key not in report:
            raise DataError(f"{show(path)} names no {key}")
    top, _ = checkout(folder)
    commit = run_commit(report, top, named)
    parts = [f"signoff run of {report['name']} in {inside(folder, top)}", f"commit {commit}"]
    if report.get("commit") and not commit.startswith(str(report["commit"])[:7]):
        parts.append(f"report names commit {report['commit']}")
    if report.get("date"):
        parts.append(f"date {report['date']}")
    if "date" not in report:
        written = datetime.datetime.fromtimestamp(os.path.getmtime(path))
        parts.append(f"report written {written:%Y-%m-%d %H:%M}")
    parts.append(f"signoff {report['version']}, verdict {report['verdict']}")

    # Tell extracted integrators from schematic ones
    counts = [value for _, _, value in values.get("integrator_extracted", [])]
    if not counts:
        raise DataError(f"{show(os.path.join(folder, 'spec', 'values.csv'))} holds no integrator_extracted row, "
                        "so the netlist of its figures is unknown")
    netlist = "filter with its integrators extracted" if min(counts) >= 1 else "filter with schematic integrators"
    if os.path.isfile(os.path.join(folder, "cells", "trim_bank", "flat.spice")):
        netlist = netlist.replace("integrators extracted", "integrators and V1's bank extracted")
    return report, ", ".join(parts), netlist, top


def row_limit(report, row, bound):
    # Take a row's limit as the run judged it
    for item in report.get("checks", {}).get("spec", {}).get("items", []):
        if item.get("name") == row:
            match = re.search(rf"\({bound} ([-+0-9.eE]+)\)", item.get("text", ""))
            if match:
                return float(match.group(1))
    raise DataError(f"report.json gives no '{bound}' limit for the row {row}")


# Signoff figures

def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    values = {}
    for line, record in read_csv(path, ["row", "where", "value", "unit", "netlist"]):
        value = number(record["value"], path, line)
        values.setdefault(record["row"], []).append((line, record["where"], value))
    return path, values


def read_trim(path, values):
    points = {}
    for line, where, value in values.get("trim_accuracy", []):
        match = re.fullmatch(r"(\w+) temp=(\S+) vdd=(\S+) sample (\d+)", where)
        if not match or match.group(1) not in CORNERS:
            raise DataError(f"{show(path)}:{line}: cannot read the place '{where}' of trim_accuracy")
        points.setdefault(match.group(1), []).append((int(match.group(4)), value))
    if not points:
        raise DataError(f"{show(path)} holds no trim_accuracy row")
    return points


def read_held(path, values):
    points = {}
    for line, where, value in values.get("held_accuracy", []):
        match = re.fullmatch(r"(\w+) temp=(\S+) vdd=(\S+)", where)
        if not match or match.group(1) not in CORNERS:
            raise DataError(f"{show(path)}:{line}: cannot read the place '{where}' of held_accuracy")
        temperature = number(match.group(2), path, line)
        vdd = number(match.group(3), path, line)
        points.setdefault(match.group(1), {})[(temperature, vdd)] = value
    if not points:
        raise DataError(f"{show(path)} holds no held_accuracy row")
    conditions = sorted({key for corner in points.values() for key in corner})
    for corner, held in points.items():
        missing = [key for key in conditions if key not in held]
        if missing:
            raise DataError(f"{show(path)}: held_accuracy at {corner} lacks temp={missing[0][0]:g} vdd={missing[0][1]:g}")
    return conditions, points


def read_offsets(folder):
    # Read one offset per Monte Carlo sample
    base = os.path.join(folder, "spec", "offset")
    if not os.path.isdir(base):
        raise DataError(f"{show(base)} does not exist")
    offsets = {}
    for name in sorted(os.listdir(base)):
        match = re.fullmatch(r"(\w+)_sample_(\d+)", name)
        if not match:
            continue
        path = os.path.join(base, name, "run.log")
        found = re.findall(r"^offset_mv\s*=\s*(\S+)\s*$", read_text(path), re.MULTILINE)
        if len(found) != 1:
            raise DataError(f"{show(path)} holds {len(found)} offset_mv lines, not one")
        offsets.setdefault(match.group(1), []).append(number(found[0], path, "offset_mv"))
    if not offsets:
        raise DataError(f"{show(base)} holds no CORNER_sample_N run")
    return offsets


def read_ranking(folder):
    # Take the ranking table and its summary from the mismatch log at tt
    # A device name can hold spaces, so the five numbers are taken from the right.
    path = os.path.join(folder, "spec", "mismatch", "tt", "command.log")
    lines = read_text(path).splitlines()
    header = ["device", "fingers", "sigma_mV", "share_%", "threshold_mV", "current_mV"]
    starts = [index for index, line in enumerate(lines) if line.split() == header]
    if len(starts) != 1:
        raise DataError(f"{show(path)} holds {len(starts)} ranking tables, not one")
    rows = []
    summary = None
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if lines[index].startswith("threshold share"):
            summary = lines[index].strip()
            break
        if len(words) < 6 or not words[-5].isdigit():
            raise DataError(f"{show(path)}:{index + 1}: cannot read the ranking line '{lines[index]}'")
        rows.append([" ".join(words[:-5]), int(words[-5])] + [number(word, path, index + 1) for word in words[-4:]])
    if summary is None or not re.fullmatch(
            r"threshold share [0-9.]+%, current-factor share [0-9.]+%, output sigma [0-9.]+ mV", summary):
        raise DataError(f"{show(path)}: the ranking has no line 'threshold share ... output sigma ... mV'")
    if not rows:
        raise DataError(f"{show(path)}: the ranking table is empty")
    return rows, summary


# Model records

def read_params_header(folder, corner):
    path = os.path.join(folder, f"params_{corner}.txt")
    lines = []
    for line in read_text(path).splitlines():
        if not line.startswith("#"):
            break
        if line.lstrip("#").strip():
            lines.append(line.lstrip("#").strip())
    named = []
    for word in ("corner", "netlist"):
        found = [line for line in lines if line.split()[0] == word]
        if not found:
            raise DataError(f"{show(path)} has no header line naming its {word}")
        named.append(found[0])
    if not re.match(rf"corner {corner}\b", named[0]):
        raise DataError(f"{show(path)} has no header line 'corner {corner}'")
    words = named[1].split(maxsplit=1)
    if len(words) == 2:
        named[1] = f"netlist {name_file(words[1])}"
    return "; ".join(named)


def read_response(folder):
    curves = {}
    headers = {}
    for corner in CORNERS:
        path = os.path.join(folder, f"response_{corner}.csv")
        if corner != "tt" and not os.path.exists(path):
            continue
        records = read_csv(path, ["code", "frequency_hz", "gain_db"])
        by_code = {}
        for line, record in records:
            code = number(record["code"], path, line)
            if code != int(code):
                raise DataError(f"{show(path)}:{line}: code {record['code']} is no integer")
            by_code.setdefault(int(code), []).append(
                (number(record["frequency_hz"], path, line), number(record["gain_db"], path, line)))
        for code in CODES:
            if len(by_code.get(code, [])) < 2:
                raise DataError(f"{show(path)} holds no sweep at code {code}")
        curves[corner] = {code: sorted(by_code[code]) for code in CODES}
        headers[corner] = read_params_header(folder, corner)
    return curves, headers


# Drawing

def footnote(figure, *lines):
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", va="bottom", ha="left")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {show(path)} ({os.path.getsize(path) // 1024} kB)")


def plot_response(path, curves, headers, records_name):
    figure, axes = plt.subplots(figsize=SIZE)
    styles = {0: "-", 12: "--", 31: ":"}
    for corner in [corner for corner in CORNERS if corner in curves]:
        width = 1.8 if corner == "tt" else 0.8
        for code in CODES:
            frequency, gain = zip(*curves[corner][code])
            axes.semilogx([value / 1e6 for value in frequency], gain, styles[code], color=COLOURS[corner],
                          linewidth=width, label=f"{corner}, code {code}")
    axes.axhline(-3.0, color="0.5", linewidth=0.6)
    axes.set_ylim(-40, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Model response at trim codes 0, 12 and 31 (real-number model)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, ncol=len(curves), loc="lower left")
    notes = [f"model records in {records_name}, parameters characterised per corner"]
    notes += [f"{corner}: {headers[corner]}" for corner in CORNERS if corner in headers]
    figure.subplots_adjust(bottom=0.14 + 0.035 * len(notes), top=0.92)
    footnote(figure, *notes)
    save(figure, path)


def plot_trim(path, points, limit, run, netlist):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in [corner for corner in CORNERS if corner in points]:
        samples, errors = zip(*sorted(points[corner]))
        axes.plot(samples, errors, "o", markersize=3.5, color=COLOURS[corner], label=corner)
    axes.axhline(limit, color="tab:red", linewidth=1.0, label=f"limit {limit:g}%")
    axes.set_ylim(0, limit * 1.15)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("|f-3dB - 10 MHz| / 10 MHz (%)")
    axes.set_title("Trim error after the trim procedure, 27 C and 1.2 V", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right", ncol=4)
    figure.subplots_adjust(bottom=0.2, top=0.92)
    footnote(figure, run, f"{netlist}, row trim_accuracy")
    save(figure, path)


def plot_held(path, conditions, points, limit, run, netlist):
    figure, axes = plt.subplots(figsize=SIZE)
    corners = [corner for corner in CORNERS if corner in points]
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        positions = [place + (index - (len(corners) - 1) / 2) * width for place in range(len(conditions))]
        axes.bar(positions, [points[corner][key] for key in conditions], width, color=COLOURS[corner], label=corner)
    axes.axhline(limit, color="tab:red", linewidth=1.0, label=f"limit {limit:g}%")
    axes.set_xticks(range(len(conditions)))
    axes.set_xticklabels([f"{temperature:g} C, {vdd:g} V" for temperature, vdd in conditions], fontsize=8)
    axes.set_ylim(0, limit * 1.15)
    axes.set_ylabel("|f-3dB - 10 MHz| / 10 MHz (%)")
    axes.set_title("Corner error with the code trimmed at 27 C and 1.2 V held", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", ncol=4)
    figure.subplots_adjust(bottom=0.2, top=0.92)
    footnote(figure, run, f"{netlist}, row held_accuracy")
    save(figure, path)


def plot_offset(path, offsets, ranking, summary, run, netlist):
    figure, (histogram, table) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1.0, 1.1]})
    corners = [corner for corner in CORNERS if corner in offsets]
    everything = [value for corner in corners for value in offsets[corner]]
    span = max(abs(value) for value in everything)
    bins = [span * (2 * step / 16 - 1) for step in range(17)]
    labels = []
    for corner in corners:
        values = offsets[corner]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
        labels.append(f"{corner}, {len(values)} samples, sigma {sigma:.2f} mV")
    histogram.hist([offsets[corner] for corner in corners], bins=bins, histtype="bar",
                   color=[COLOURS[corner] for corner in corners], label=labels)
    histogram.set_ylim(0, histogram.get_ylim()[1] * 1.35)
    histogram.set_xlabel("untrimmed output offset (mV)")
    histogram.set_ylabel("samples")
    histogram.set_title("Output offset, Monte Carlo", fontsize=10)
    histogram.legend(fontsize=6, loc="upper left")
    histogram.grid(True, linewidth=0.3)

    # Show the top of the ranking beside it
    table.axis("off")
    table.set_title("Largest mismatch contributors at tt", fontsize=10)
    cells = [[name, f"{fingers}", f"{sigma:.3f}", f"{share:.2f}"]
             for name, fingers, sigma, share, _, _ in ranking[:RANKING_ROWS]]
    drawn = table.table(cellText=cells, colLabels=["device", "fingers", "sigma mV", "share %"],
                        loc="upper center", colWidths=[0.52, 0.12, 0.18, 0.18])
    drawn.auto_set_font_size(False)
    drawn.set_fontsize(6)
    drawn.scale(1.0, 1.15)
    table.text(0.5, 0.12, summary.replace(", output", ",\noutput"), fontsize=6.5, ha="center", va="top",
               transform=table.transAxes)
    figure.subplots_adjust(bottom=0.2, top=0.9, left=0.09, right=0.98, wspace=0.12)
    footnote(figure, run, f"{netlist}, offset bench runs and the mismatch ranking (pseudo-noise estimate) at tt")
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots")
    parser.add_argument("--signoff", default=os.path.join(ROOT, "build", "signoff", "biquad"))
    parser.add_argument("--records", default=os.path.join(ROOT, "build", "model", "records"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--commit", help="the commit that the signoff run was made on, HEAD by default")
    arguments = parser.parse_args()
    signoff = os.path.abspath(arguments.signoff)
    records = os.path.abspath(arguments.records)

    # Read every input before drawing
    print(f"reading {show(signoff)} and {show(records)}")
    values_path, values = read_values(signoff)
    report, run, netlist, top = describe_run(signoff, values, arguments.commit)
    records_name = describe_records(records, top)
    trim = read_trim(values_path, values)
    conditions, held = read_held(values_path, values)
    trim_limit = row_limit(report, "trim_accuracy", "at most")
    held_limit = row_limit(report, "held_accuracy", "at most")
    offsets = read_offsets(signoff)
    ranking, summary = read_ranking(signoff)
    curves, headers = read_response(records)

    # Draw the plots
    os.makedirs(arguments.out, exist_ok=True)
    plot_response(os.path.join(arguments.out, "plot_response.png"), curves, headers, records_name)
    plot_trim(os.path.join(arguments.out, "plot_trim.png"), trim, trim_limit, run, netlist)
    plot_held(os.path.join(arguments.out, "plot_held.png"), conditions, held, held_limit, run, netlist)
    plot_offset(os.path.join(arguments.out, "plot_offset.png"), offsets, ranking, summary, run, netlist)


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
