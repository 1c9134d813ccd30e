# ----------------------------------------------------------------------------
#  report.py    findings of a deck, as text and as KLayout's marker database
# ----------------------------------------------------------------------------
# Every deck writes build/reports/NAME.txt, one line a finding, and the same
# findings as build/reports/NAME.lyrdb. A deck that stops on an error writes
# neither and removes any report of an earlier run, so that no stale report
# is read as this run's.

import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb


class DeckError(RuntimeError):
    """An input that a deck can't read or can't use; the run stops with no report."""


@dataclass(frozen=True)
class Finding:
    target: str          # cell or layout
    rule: str
    box: tuple           # (x0, y0, x1, y1) in um, in the target's coordinates
    measured: str
    spec: str
    what: str

    def line(self):
        x0, y0, x1, y1 = self.box
        return (f"finding  {self.target}  {self.rule}  at ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f}) um  "
                f"measured {self.measured}  spec {self.spec}  {self.what}")


@dataclass(frozen=True)
class Target:
    name: str
    kind: str            # what it is: library cell, placed layout, kit cell
    checked: bool
    note: str            # what was measured, or why it was not checked

    def line(self):
        verdict = "checked" if self.checked else "not-checked"
        return f"{verdict}  {self.name}  {self.kind}  {self.note}"


class Report:

    def __init__(self, deck, rules, inputs):
        self.deck = deck
        self.rules = rules           # {rule: what it holds}
        self.inputs = inputs         # [(what, path)]
        self.targets = []
        self.findings = []

    def target(self, name, kind, checked, note):
        self.targets.append(Target(name, kind, checked, note))

    def add(self, finding):
        if finding.rule not in self.rules:
            raise ValueError(f"finding under the unknown rule {finding.rule}")
        self.findings.append(finding)

    def by_rule(self):
        counts = {rule: 0 for rule in self.rules}
        for finding in self.findings:
            counts[finding.rule] += 1
        return counts

    def text(self):
        lines = [f"# {self.deck} deck report, written by decks/{self.deck}.py; do not edit"]
        lines += [f"# input {what}: {path}" for what, path in self.inputs]
        lines += [f"# rule {rule}: {what}" for rule, what in self.rules.items()]
        lines += [target.line() for target in self.targets]
        lines += [finding.line() for finding in self.findings]
        lines += [f"rule {rule} findings {count}" for rule, count in self.by_rule().items()]
        checked = sum(target.checked for target in self.targets)
        lines.append(f"targets checked {checked} not-checked {len(self.targets) - checked}")
        lines.append(f"findings {len(self.findings)}")
        return "\n".join(lines) + "\n"

    def database(self):
        data = rdb.ReportDatabase(self.deck)
        data.generator = f"decks/{self.deck}.py"
        data.description = f"{self.deck} deck findings"
        categories = {}
        for rule, what in self.rules.items():
            category = data.create_category(rule)
            category.description = what
            categories[rule] = category
        cells = {}
        for finding in self.findings:
            if finding.target not in cells:
                cells[finding.target] = data.create_cell(finding.target)
            item = data.create_item(cells[finding.target].rdb_id(), categories[finding.rule].rdb_id())
            item.add_value(db.DBox(*finding.box))
            item.add_value(f"measured {finding.measured}, spec {finding.spec}: {finding.what}")
        return data

    def write(self, text_path, database_path):
        """Both files, each written whole or not at all."""
        text_path, database_path = Path(text_path), Path(database_path)
        text_path.parent.mkdir(parents=True, exist_ok=True)
        database_path.parent.mkdir(parents=True, exist_ok=True)
        partial = database_path.with_name(f".{database_path.name}.partial")
        self.database().save(str(partial))
        os.replace(partial, database_path)
        partial = text_path.with_name(f".{text_path.name}.partial")
        partial.write_text(self.text())
        os.replace(partial, text_path)


def remove(*paths):
    """Remove an earlier run's report, so that a failed run leaves none."""
    for path in paths:
        Path(path).unlink(missing_ok=True)
