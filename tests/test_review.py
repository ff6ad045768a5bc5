import os
import re

import docutils.core
import docutils.nodes
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TABLE = os.path.join(ROOT, "doc", "design_review.rst")
COLUMNS = ["case", "failing case", "severity", "fix or the reason for none", "test or run"]


def tables(text):
    """Rows of every table in a reST text, header first; a markup error fails."""
    document = docutils.core.publish_doctree(text, settings_overrides={"report_level": 5, "halt_level": 2})
    found = []
    for table in document.findall(docutils.nodes.table):
        rows = [[entry.astext().strip() for entry in row.findall(docutils.nodes.entry)]
                for row in table.findall(docutils.nodes.row)]
        found.append(rows)
    return found


def test_every_table_has_the_review_columns_and_a_severity():
    with open(TABLE) as handle:
        found = tables(handle.read())
    assert len(found) >= 7
    for rows in found:
        assert rows[0] == COLUMNS
        for row in rows[1:]:
            assert len(row) == 5 and re.fullmatch(r"[A-Z]\d+", row[0])
            assert row[2] in ("high", "medium", "low")
            assert row[4]


def test_case_names_are_unique():
    with open(TABLE) as handle:
        names = [row[0] for rows in tables(handle.read()) for row in rows[1:]]
    assert len(names) == len(set(names))


def test_a_broken_table_fails():
    broken = ".. list-table::\n   :header-rows: 1\n\n   * - case\n     - severity\n   * - R1\n"
    with pytest.raises(Exception):
        tables(broken)
