# ==========================================================================
# test_docs.py: every document parses without docutils messages
# ==========================================================================
import io
from pathlib import Path

import docutils.core
import pytest

DOCS = sorted((Path(__file__).resolve().parent.parent / "doc").glob("*.rst"))


def messages(text, source):
    stream = io.StringIO()
    docutils.core.publish_doctree(text, source_path=str(source), settings_overrides={
        "report_level": 2, "halt_level": 5, "warning_stream": stream})
    return stream.getvalue()


def test_there_are_documents():
    assert {path.name for path in DOCS} >= {"datasheet.rst", "design_notes.rst", "design_review.rst"}


@pytest.mark.parametrize("path", DOCS, ids=lambda path: path.name)
def test_document_parses_without_warnings(path):
    assert messages(path.read_text(), path) == ""


@pytest.mark.parametrize("text", [
    "Title\n=====\n\n===  ===\nA    B\n===  ===\nlong cell  x\n===  ===\n",
    "Title\n=====\n\n* item\ncontinued badly\n",
])
def test_malformed_tables_and_lists_are_reported(text):
    assert "WARNING" in messages(text, "garbled.rst") or "ERROR" in messages(text, "garbled.rst")
