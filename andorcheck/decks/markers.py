"""Marker database and JSON summary of one deck run."""

import json
import os
import tempfile

import klayout.db as db
import klayout.rdb as rdb

from .. import template


def _replace(targets):
    """Writes every file beside its target and renames them only when all are written, so that
    a failed run leaves the earlier files whole."""
    written = []
    try:
        for path, write in targets:
            handle, temporary = tempfile.mkstemp(dir=os.path.dirname(path) or ".", prefix=".partial-")
            os.close(handle)
            written.append((temporary, path))
            write(temporary)
        for temporary, path in written:
            os.replace(temporary, path)
    finally:
        for temporary, _ in written:
            if os.path.exists(temporary):
                os.remove(temporary)


def markers(deck, gds, cells, rules, findings):
    database = rdb.ReportDatabase(deck)
    database.original_file = os.path.abspath(gds)
    database.generator = f"python3 -m andorcheck.decks {deck}"
    if len(cells) == 1:
        database.top_cell_name = cells[0]
    categories = {}
    for name, text in rules.items():
        category = database.create_category(name)
        category.description = f"{name} : {text}"
        categories[name] = category
    rdb_cells = {name: database.create_cell(name) for name in cells}
    for finding in findings:
        item = database.create_item(rdb_cells[finding.cell].rdb_id(),
                                    categories[finding.rule].rdb_id())
        item.add_value(db.DBox(finding.box.left * template.DBU_UM, finding.box.bottom * template.DBU_UM,
                               finding.box.right * template.DBU_UM, finding.box.top * template.DBU_UM))
        item.add_value(f"net {finding.net}: {finding.message}")
    return database


def summary(deck, gds, cells, clocks, rules, values, findings):
    counts = {name: 0 for name in rules}
    for finding in findings:
        counts[finding.rule] += 1
    rows = [{
        "rule": finding.rule,
        "cell": finding.cell,
        "net": finding.net,
        "box_um": [round(value * template.DBU_UM, 3) for value in
                   (finding.box.left, finding.box.bottom, finding.box.right, finding.box.top)],
        "message": finding.message,
    } for finding in findings]
    return {
        "deck": deck,
        "gds": gds,
        "cells": list(cells),
        "clocks": sorted(clocks),
        "values": values,
        "rules": [{"name": name, "text": text, "count": counts[name]} for name, text in rules.items()],
        "findings": rows,
        "first": rows[0] if rows else None,
        "verdict": "violations" if rows else "clean",
    }


def write(out, deck, gds, cells, clocks, rules, values, findings):
    os.makedirs(out, exist_ok=True)
    database = markers(deck, gds, cells, rules, findings)
    text = json.dumps(summary(deck, gds, cells, clocks, rules, values, findings), indent=1) + "\n"

    def save(path):
        with open(path, "w") as handle:
            handle.write(text)

    _replace([(os.path.join(out, f"{deck}.json"), save),
              (os.path.join(out, f"{deck}.lyrdb"), database.save)])
