"""Sums the extracted wiring capacitance of the front end's fast nodes and compares it with their budget."""

from __future__ import annotations

import argparse
import re
import shlex
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from bobfront import ROOT
from bobfront.kits import KitError
from bobfront.sizing.wiring_budget import budget

CELL = "spad_frontend"
FEMTO = {"": Decimal("1e15"), "f": Decimal(1), "p": Decimal("1e3"), "n": Decimal("1e6"),
         "u": Decimal("1e9"), "m": Decimal("1e12")}

# a scale letter and then an optional F for farads, as in 2.5pF; 1meg and 1k are refused
VALUE = re.compile(r"^([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)f?$", re.I)


class WiringError(RuntimeError):
    pass


@dataclass
class Row:
    node: str
    wiring_ff: float | None
    budget_ff: float

    @property
    def margin_ff(self) -> float | None:
        return None if self.wiring_ff is None else self.budget_ff - self.wiring_ff

    @property
    def status(self) -> str:
        if self.wiring_ff is None:
            return "missing"
        return "over" if self.wiring_ff > self.budget_ff else "pass"


def femtofarads(text: str) -> Decimal:
    """A SPICE capacitance in fF, exact, so that sums come out as a hand sum does."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a capacitance")
    return Decimal(match.group(1)) * FEMTO[match.group(2).lower()]


def cards(text: str) -> list[tuple[int, str]]:
    """The netlist's cards with continuation lines joined, each with the number of its first line."""
    result = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise WiringError(f"line {number} continues no card: {stripped}")
            first, card = result[-1]
            result[-1] = (first, f"{card} {stripped[1:].strip()}")
            continue
        result.append((number, stripped))
    return result


def base_net(piece: str) -> str:
    return piece.split("__", 1)[0].lower()


def parse(path: Path) -> dict[str, float]:
    """Capacitance in fF per base net of the cell, every capacitor counted on both of its nets."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"cannot read {path}: {error}") from None

    totals: dict[str, Decimal] = {}
    inside = None
    found = False
    count = 0
    for number, card in cards(text):
        words = card.split()
        keyword = words[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if inside is not None:
                raise WiringError(f"{path}, line {number}: .subckt inside .subckt {inside}: {card}")
            if len(words) < 2:
                raise WiringError(f"{path}, line {number}: .subckt without a name")
            inside = words[1].lower()
            if inside == CELL:
                if found:
                    raise WiringError(f"{path}, line {number}: a second .subckt {CELL}")
                found = True
            continue
        if keyword == ".ends":
            if inside is None:
                raise WiringError(f"{path}, line {number}: .ends outside a subcircuit")
            inside = None
            continue
        if not keyword.startswith("c"):
            continue

        # one capacitor
        if inside != CELL:
            raise WiringError(f"{path}, line {number}: capacitor outside .subckt {CELL}: {card}")
        if len(words) != 4:
            raise WiringError(f"{path}, line {number}: not a capacitor of the form C NET NET VALUE: {card}")
        try:
            value = femtofarads(words[3])
        except ValueError as error:
            raise WiringError(f"{path}, line {number}: {error}: {card}") from None
        if value < 0:
            raise WiringError(f"{path}, line {number}: negative capacitance: {card}")
        nets = {base_net(words[1]), base_net(words[2])}
        if "" in nets:
            raise WiringError(f"{path}, line {number}: a net without a name: {card}")
        # a capacitor between two pieces of one net is counted on that net once
        for net in nets:
            totals[net] = totals.get(net, Decimal(0)) + value
        count += 1

    if inside is not None:
        raise WiringError(f"{path} ends inside .subckt {inside}")
    if not found:
        raise WiringError(f"{path} has no .subckt {CELL}")
    if not count:
        raise WiringError(f"{path} has no capacitor in .subckt {CELL}")
    return {net: float(total) for net, total in totals.items()}


def compare(totals: dict[str, float], budgets: dict[str, float]) -> list[Row]:
    rows = []
    for node, limit in budgets.items():
        value = totals.get(node.lower())
        rows.append(Row(node, value, float(limit)))
    return rows


def least_margin(rows: list[Row]) -> Row | None:
    measured = [row for row in rows if row.wiring_ff is not None]
    return min(measured, key=lambda row: row.margin_ff) if measured else None


def _number(value: float | None, sign: bool = False) -> str:
    if value is None:
        return "-"
    return f"{value:+.3f}" if sign else f"{value:.3f}"


def table(rows: list[Row]) -> list[str]:
    lines = ["| node | wiring (fF) | budget (fF) | margin (fF) | status |", "|---|---|---|---|---|"]
    lines += [f"| {row.node} | {_number(row.wiring_ff)} | {_number(row.budget_ff)} | "
              f"{_number(row.margin_ff, sign=True)} | {row.status} |" for row in rows]
    return lines


def verdict(rows: list[Row]) -> list[str]:
    lines = []
    worst = least_margin(rows)
    if worst is not None:
        lines.append(f"Least margin: {worst.node}, {_number(worst.margin_ff, sign=True)} fF.")
    failed = [row for row in rows if row.status != "pass"]
    if failed:
        lines.append(f"FAIL: {', '.join(f'{row.node} {row.status}' for row in failed)}")
    else:
        lines.append(f"PASS: all {len(rows)} nodes within budget")
    return lines


def report(rows: list[Row], kit_name: str, netlist: str, command: str) -> str:
    lines = [
        f"# Wiring capacitance of the front end's fast nodes on {kit_name.upper()}",
        "",
        f"Read from `{netlist}` by `{command}`.",
        "",
        "Every capacitor of the extraction counts in full on both of its nets, coupling included; "
        "the devices' own junctions are not wiring and are left out.",
        "",
        *table(rows),
    ]
    for line in verdict(rows):
        lines += ["", line]
    lines.append("")
    return "\n".join(lines)


def _shown(path: Path) -> str:
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("--netlist", type=Path, required=True, help="extracted spad_frontend.spice")
    parser.add_argument("--report", type=Path, required=True, help="Markdown report to write")
    args = parser.parse_args(argv)

    try:
        rows = compare(parse(args.netlist), budget(args.kit))
    except (KitError, WiringError) as error:
        # a stale report must not outlive a check that could not run
        args.report.unlink(missing_ok=True)
        print(f"wiring failed: {error}", file=sys.stderr)
        return 2

    command = shlex.join(["python", "-m", "bobfront.checks.wiring", *argv])
    text = report(rows, args.kit, _shown(args.netlist), command)
    try:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    except OSError as error:
        print(f"wiring failed: cannot write {args.report}: {error}", file=sys.stderr)
        return 2
    print("\n".join(table(rows)))
    print("\n".join(verdict(rows)))
    print(f"wrote {_shown(args.report)}")
    return 0 if all(row.status == "pass" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
