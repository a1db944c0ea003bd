"""Runs the trip bench over mismatch samples through signoff and writes the report with its histogram."""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bobfront import ROOT

FIGURE = re.compile(r"^trip_mv = (\S+)\s*$", re.M)
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


class MonteCarloError(RuntimeError):
    pass


@dataclass
class Sample:
    index: int
    trip_mv: float | None
    reason: str = ""


def trip_of(log: Path) -> tuple[float | None, str]:
    """trip_mv from one run's log, or None with the error line of a run that set no START."""
    if not log.is_file():
        raise MonteCarloError(f"{log} is missing")
    text = log.read_text(errors="replace")
    values = FIGURE.findall(text)
    if len(values) > 1:
        raise MonteCarloError(f"{log} prints trip_mv {len(values)} times")
    if not values:
        errors = [line.strip() for line in text.splitlines() if line.startswith("error:")]
        if not errors:
            raise MonteCarloError(f"{log} has neither trip_mv nor an error line")
        return None, errors[0][len("error:"):].strip()
    try:
        value = float(values[0])
    except ValueError:
        raise MonteCarloError(f"{log}: trip_mv = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise MonteCarloError(f"{log}: trip_mv = {values[0]} is not finite")
    return value, ""


def collect(folder: Path, samples: int) -> list[Sample]:
    """Reads trip_mv from the run log of every sample in folder (signoff's spec/trip)."""
    if not folder.is_dir():
        raise MonteCarloError(f"no runs in {folder}")
    found = {int(m.group(1)): path for path in folder.iterdir() if (m := SAMPLE.match(path.name))}
    if sorted(found) != list(range(1, samples + 1)):
        raise MonteCarloError(f"{folder} holds runs of samples {sorted(found)[:5]}..., "
                              f"not exactly samples 1 to {samples}")
    return [Sample(index, *trip_of(found[index] / "run.log")) for index in sorted(found)]


def statistics(values: list[float]) -> dict:
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} trip points are too few for a spread")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    low = min(range(len(values)), key=lambda k: values[k])
    high = max(range(len(values)), key=lambda k: values[k])
    return {"count": len(values), "mean": mean, "sigma": sigma, "least": values[low],
            "greatest": values[high], "least_at": low, "greatest_at": high}


def histogram(values: list[float], low: float, high: float, bins: int) -> list[int]:
    width = (high - low) / bins
    counts = [0] * bins
    for value in values:
        if not low <= value <= high:
            raise MonteCarloError(f"{value} lies outside the histogram's {low} to {high}")
        counts[min(int((value - low) / width), bins - 1)] += 1
    return counts


def svg(values: list[float], limits: tuple[float, float], title: str) -> str:
    """Histogram of values in 2 mV bins over the specification's window, with the limits marked."""
    low = math.floor(min(min(values), limits[0]) / 10) * 10
    high = math.ceil(max(max(values), limits[1]) / 10) * 10
    bins = int(round((high - low) / 2))
    counts = histogram(values, low, high, bins)
    width, height, left, bottom, top = 640, 320, 50, 40, 30
    plot_width, plot_height = width - left - 20, height - bottom - top
    tallest = max(counts)
    scale_x = plot_width / (high - low)
    scale_y = plot_height / tallest
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="11">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{width / 2}" y="18" text-anchor="middle" font-size="13">{title}</text>']
    for index, count in enumerate(counts):
        if count:
            x = left + index * 2 * scale_x
            bar = count * scale_y
            parts.append(f'<rect x="{x:.1f}" y="{top + plot_height - bar:.1f}" width="{2 * scale_x - 1:.1f}" '
                         f'height="{bar:.1f}" fill="#4a7ab5"/>')
    for limit in limits:
        x = left + (limit - low) * scale_x
        parts.append(f'<line x1="{x:.1f}" y1="{top}" x2="{x:.1f}" y2="{top + plot_height}" '
                     f'stroke="#c03030" stroke-dasharray="4,3"/>')
        parts.append(f'<text x="{x + 3:.1f}" y="{top + 12}" fill="#c03030">{limit:g} mV</text>')
    parts.append(f'<line x1="{left}" y1="{top + plot_height}" x2="{left + plot_width}" '
                 f'y2="{top + plot_height}" stroke="black"/>')
    for tick in range(int(low), int(high) + 1, 10):
        x = left + (tick - low) * scale_x
        parts.append(f'<line x1="{x:.1f}" y1="{top + plot_height}" x2="{x:.1f}" y2="{top + plot_height + 4}" stroke="black"/>')
        parts.append(f'<text x="{x:.1f}" y="{top + plot_height + 16}" text-anchor="middle">{tick}</text>')
    parts.append(f'<text x="{left + plot_width / 2}" y="{height - 6}" text-anchor="middle">trip point (mV)</text>')
    parts.append(f'<text x="{left - 8}" y="{top + 4}" text-anchor="end">{tallest}</text>')
    parts.append(f'<text x="{left - 8}" y="{top + plot_height}" text-anchor="end">0</text>')
    parts.append('</svg>')
    return "\n".join(parts) + "\n"


def report(samples: list[Sample], limits: tuple[float, float], run: str, figure: str) -> str:
    values = [sample.trip_mv for sample in samples if sample.trip_mv is not None]
    missing = [sample for sample in samples if sample.trip_mv is None]
    stats = statistics(values)
    measured = [sample for sample in samples if sample.trip_mv is not None]
    least, greatest = measured[stats["least_at"]], measured[stats["greatest_at"]]
    lines = [
        "# Trip point over mismatch on SKY130",
        "",
        f"Generated by `make mc` (bobfront/studies/montecarlo.py); do not edit. Run: {run}",
        "",
        f"The trip bench ran on the extracted front end at tt over {len(samples)} fixed-seed "
        f"mismatch samples (seeds 1 to {len(samples)}).",
        "",
        "| figure | value |",
        "|---|---|",
        f"| samples with a trip point | {stats['count']} of {len(samples)} |",
        f"| mean | {stats['mean']:.2f} mV |",
        f"| sigma | {stats['sigma']:.2f} mV |",
        f"| mean - 3 sigma | {stats['mean'] - 3 * stats['sigma']:.2f} mV |",
        f"| mean + 3 sigma | {stats['mean'] + 3 * stats['sigma']:.2f} mV |",
        f"| least | {stats['least']:.2f} mV (sample {least.index}) |",
        f"| greatest | {stats['greatest']:.2f} mV (sample {greatest.index}) |",
        f"| specification window | {limits[0]:g} to {limits[1]:g} mV |",
        "",
        f"![Histogram of the trip point in 2 mV bins]({figure})",
        "",
    ]
    if missing:
        lines += [f"{len(missing)} samples gave no trip point, so START never rose on the ramp. "
                  "They are left out of the statistics above.", "",
                  "| sample | what the run printed |", "|---|---|"]
        lines += [f"| {sample.index} | {sample.reason} |" for sample in missing]
        lines.append("")
    else:
        lines += ["Every sample gave a trip point.", ""]
    return "\n".join(lines)


def window(limits_file: Path) -> tuple[float, float]:
    """The trip_point row's limits from the locked specification."""
    if not limits_file.is_file():
        raise MonteCarloError(f"{limits_file} is missing")
    try:
        rows = tomllib.loads(limits_file.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise MonteCarloError(f"{limits_file}: {error}") from None
    for row in rows:
        if row.get("name") == "trip_point":
            if "min" not in row or "max" not in row:
                raise MonteCarloError(f"{limits_file}: trip_point has no min and max")
            return float(row["min"]), float(row["max"])
    raise MonteCarloError(f"{limits_file} has no trip_point row")


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise MonteCarloError(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--cores", type=int, help="cores for signoff sim")
    args = parser.parse_args(argv)
    if args.samples < 2:
        print("mc: at least 2 samples", file=sys.stderr)
        return 1
    config = f"signoff/frontend_{args.kit}.toml"
    out = ROOT / "build" / "mc" / f"trip_{args.kit}"
    command = ["signoff", "sim", config, "trip", "--corner", "tt", "--samples", str(args.samples),
               "--out", str(out)]
    if args.cores:
        command += ["-j", str(args.cores)]
    try:
        limits = window(ROOT / "signoff" / f"frontend_{args.kit}.limits.toml")
        revision = commit()
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=False)
        samples = collect(out / "spec" / "trip", args.samples)
        reports = ROOT / "reports"
        reports.mkdir(exist_ok=True)
        figure = f"monte_carlo_trip_{args.kit}.svg"
        values = [sample.trip_mv for sample in samples if sample.trip_mv is not None]
        run = f"`{' '.join(command[:-2])}` on commit {revision}"
        (reports / figure).write_text(svg(values, limits, f"Trip point at tt, {len(values)} of "
                                          f"{len(samples)} mismatch samples ({args.kit})"))
        (reports / f"monte_carlo_trip_{args.kit}.md").write_text(report(samples, limits, run, figure))
    except MonteCarloError as error:
        print(f"mc failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote reports/monte_carlo_trip_{args.kit}.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
