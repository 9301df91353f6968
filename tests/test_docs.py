from pathlib import Path

import docutils.core
import docutils.utils
import pytest

ROOT = Path(__file__).resolve().parent.parent
PAGES = sorted((ROOT / "doc").glob("*.rst"))


def problems(text, path=None):
    found = []
    settings = {"report_level": 5, "halt_level": 5, "warning_stream": False}
    # includes are read relative to the page
    document = docutils.core.publish_doctree(text, source_path=str(path) if path else None, settings_overrides=settings)
    for node in document.findall(docutils.nodes.system_message):
        if node["level"] >= docutils.utils.Reporter.WARNING_LEVEL:
            found.append(node.astext().splitlines()[0])
    return found


@pytest.mark.parametrize("page", PAGES, ids=lambda path: path.name)
def test_page_parses_without_warnings(page):
    assert problems(page.read_text(), page) == []


def test_table_with_a_shifted_row_is_found():
    text = ".. list-table::\n   :header-rows: 1\n\n   * - a\n     - b\n   * - c\n     - d\n      * - e\n     - f\n"
    assert any("list-table" in problem for problem in problems(text))


def test_pages_are_found():
    assert len(PAGES) > 5
