# Documents convert cleanly
import io
import pathlib

import docutils.core
import docutils.utils
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DOCUMENTS = sorted((ROOT / "doc").glob("*.rst"))


def problems(path):
    """Every warning or error that docutils reports for one reStructuredText file."""
    text = pathlib.Path(path).read_text(encoding="utf-8")
    stream = io.StringIO()
    settings = {"report_level": docutils.utils.Reporter.WARNING_LEVEL, "halt_level": 5,
                "warning_stream": stream, "input_encoding": "utf-8"}
    docutils.core.publish_string(text, source_path=str(path), writer_name="html", settings_overrides=settings)
    return [line for line in stream.getvalue().splitlines() if line.strip()]


def test_doc_has_documents():
    print(f"found {len(DOCUMENTS)} documents in doc/")
    assert len(DOCUMENTS) >= 8


@pytest.mark.parametrize("path", DOCUMENTS, ids=lambda path: path.name)
def test_document_converts_without_a_warning(path):
    print(f"converting {path.name}")
    assert problems(path) == []


@pytest.mark.parametrize("case, message", [
    ("doc_unknown_target.rst", 'Unknown target name: "tc"'),
    ("doc_open_literal.rst", "Inline literal start-string without end-string"),
])
def test_bad_document_is_reported(case, message):
    print(f"converting {case}")
    found = problems(CASES / case)
    assert found and message in "\n".join(found)


def test_missing_document_fails():
    with pytest.raises(FileNotFoundError):
        problems(CASES / "doc_missing.rst")
