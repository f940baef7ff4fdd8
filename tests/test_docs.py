# ==============================================================================
# test_docs.py  reStructuredText checks of the documents
# ==============================================================================
import glob
import io
import os
import re

import pytest
from docutils.core import publish_doctree

DOC = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc")
MESSAGE = re.compile(r"^.*?: \((?:DEBUG|INFO|WARNING|ERROR|SEVERE)/\d\) ", re.M)
DOCUMENTS = sorted(glob.glob(os.path.join(DOC, "**", "*.rst"), recursive=True))


def problems(path):
    """Every warning and error that docutils reports for one document."""
    stream = io.StringIO()
    with open(path, encoding="utf-8") as handle:
        text = handle.read()

    # Halting is left off, so every message of the document is collected
    # rather than only the first.
    settings = {"report_level": 2, "halt_level": 5, "exit_status_level": 5,
                "warning_stream": stream, "input_encoding": "utf-8"}
    publish_doctree(text, source_path=path, settings_overrides=settings)

    # Each message starts with "path:line: (LEVEL/n)" and may run on for
    # several lines that quote the source.
    report = stream.getvalue()
    starts = [match.start() for match in MESSAGE.finditer(report)]
    if report.strip() and not starts:
        return [report.strip()]
    return [report[start:end].strip() for start, end in zip(starts, starts[1:] + [len(report)])]


def test_documents_are_found():
    assert DOCUMENTS, f"no .rst file under {DOC}"


def test_broken_document_is_caught(tmp_path):
    path = tmp_path / "broken.rst"
    path.write_text("Noise figures\n======\n\nA `link without its target`_.\n", encoding="utf-8")
    found = problems(str(path))
    assert any("WARNING" in message for message in found)
    assert any("ERROR" in message for message in found)


@pytest.mark.parametrize("path", DOCUMENTS, ids=lambda path: os.path.relpath(path, DOC))
def test_document_parses_cleanly(path):
    found = problems(path)
    assert not found, f"{os.path.relpath(path, DOC)}:\n" + "\n".join(found)
