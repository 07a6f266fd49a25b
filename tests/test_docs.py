import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCANNED = ("README.md", "doc", "signoff", "arete", "blocks", "study", "tests")
SUFFIXES = {".rst", ".md", ".py", ".toml", ".txt"}
RULE = re.compile(r"([-=~^])\1*")
ROW = re.compile(r"^   \* - ([A-Z]\d+)$", re.M)
ROWS = re.compile(r"[A-Z]\d+(?:(?:, and |, | and )[A-Z]\d+)*")
ENDINGS = ")];.,:'\"\n"


class CitationError(ValueError):
    pass


def headings(text):
    lines = text.splitlines()
    found = []
    for title, rule in zip(lines, lines[1:]):
        if title.strip() and not title[0].isspace() and RULE.fullmatch(rule) and len(rule) >= len(title):
            found.append((title, rule[0]))
    if not found or found[0][1] != "=":
        raise CitationError("the document has no title")
    return found[0][0].split(":")[0], [name for name, _ in found[1:]]


def documents_in(folder):
    documents = {}
    for path in sorted(Path(folder).glob("*.rst")):
        text = path.read_text()
        title, sections = headings(text)
        documents[title] = (sections, set(ROW.findall(text)))
    if not documents:
        raise CitationError(f"no documents in {folder}")
    return documents


def ended(tail):
    return not tail or tail[0] in ENDINGS


def names_cited(rest, sections, rows):
    listed = ROWS.match(rest)
    if rows and listed and ended(rest[listed.end():]):
        return [(name, name in rows) for name in re.findall(r"[A-Z]\d+", listed.group())]

    names = []
    longest_first = sorted(sections, key=len, reverse=True)
    while True:
        name = next((section for section in longest_first if rest.startswith(section)
                     and (ended(rest[len(section):]) or rest[len(section):].startswith(" and "))), None)
        if name is None:
            return names + [(re.split(r"[)\];.,:'\"\n]", rest, maxsplit=1)[0][:60], False)]
        names.append((name, True))
        rest = rest[len(name):]
        if not rest.startswith(" and "):
            return names
        rest = rest[len(" and "):]


def citations_in(text, documents):
    for title, (sections, rows) in documents.items():
        for match in re.finditer(re.escape(title) + ", ", text):
            for name, found in names_cited(text[match.end():], sections, rows):
                yield title, name, found


def pending_reasons(path):
    reasons = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise CitationError(f"{path}:{number}: a pending row without a reason")
        reasons.append(parts[1])
    if not reasons:
        raise CitationError(f"{path}: no pending rows")
    return reasons


def scanned_texts(root):
    own = Path(__file__).resolve()
    for entry in SCANNED:
        top = Path(root) / entry
        paths = [top] if top.is_file() else sorted(top.rglob("*"))
        for path in paths:
            if path.resolve() == own or not path.is_file() or path.suffix not in SUFFIXES:
                continue
            text = path.read_text()
            if path.suffix == ".py":
                # comments wrap a citation over lines
                text = re.sub(r"\n[ \t]*#?[ \t]*", " ", text)
            yield path, text


def missing_citations(root):
    documents = documents_in(Path(root) / "doc")
    texts = list(scanned_texts(root))
    texts += [(Path(root) / "signoff" / "pending", reason) for reason in pending_reasons(Path(root) / "signoff" / "pending")]

    cited = [(path, title, name, found) for path, text in texts for title, name, found in citations_in(text, documents)]
    if not cited:
        raise CitationError("no citation found")
    return cited, [f"{path}: {title}, {name}" for path, title, name, found in cited if not found]


def write_tree(root, document, pending="r2v:spec:area    over (Read circuit, Layout)\n"):
    (root / "doc").mkdir()
    (root / "signoff").mkdir()
    (root / "doc" / "r2v.rst").write_text("Read circuit: comparator\n========================\n\nLayout\n------\n\nBudgets\n-------\n")
    (root / "doc" / "review.rst").write_text("Design review\n=============\n\n.. list-table::\n\n   * - Y1\n     - case\n   * - Z4\n     - case\n")
    (root / "doc" / "notes.rst").write_text(document)
    if pending is not None:
        (root / "signoff" / "pending").write_text(pending)


def test_every_citation_in_the_repository_names_a_section_or_row():
    cited, missing = missing_citations(ROOT)

    assert not missing
    assert {title for _, title, _, _ in cited} >= {"Read circuit", "Current conveyor", "Design review", "Layout primitives"}
    assert any(path.name == "pending" for path, _, _, _ in cited)


def test_sections_of_the_read_circuit_that_others_cite_exist():
    sections, _ = documents_in(ROOT / "doc")["Read circuit"]

    assert {"Floorplan", "Layout", "Margins as built", "Clamp at the hot corners", "N1 edge at the hot corners",
            "Sign-off time", "Noise bench", "Frequency bench"} <= set(sections)


@pytest.mark.parametrize("text", [
    "(Read circuit, Budgets and Layout)",
    "(Read circuit, Layout, above)",
    "in Read circuit, Budgets.",
    "(Design review, Y1 and Z4)",
    "(Design review, Y1, and Z4)",
])
def test_citation_of_existing_names_passes(tmp_path, text):
    write_tree(tmp_path, f"Notes\n=====\n\n{text}\n")

    _, missing = missing_citations(tmp_path)

    assert missing == []


@pytest.mark.parametrize("text, name", [
    ("(Read circuit, Corner crossings)", "Corner crossings"),
    ("(Read circuit, Layouts)", "Layouts"),
    ("(Read circuit, Layout of the block)", "Layout of the block"),
    ("(Read circuit, Budgets and Characterisation)", "Characterisation"),
    ("(Design review, Z5)", "Z5"),
    ("(Design review, Y1 and Y2)", "Y2"),
    ("(Design review, )", ""),
])
def test_citation_of_a_missing_name_fails(tmp_path, text, name):
    write_tree(tmp_path, f"Notes\n=====\n\n{text}\n")

    _, missing = missing_citations(tmp_path)

    assert len(missing) == 1 and missing[0].split(", ", 1)[1] == name


def test_pending_reason_citing_a_missing_section_fails(tmp_path):
    write_tree(tmp_path, "Notes\n=====\n", pending="r2v:spec:area    over (Read circuit, Floorplan)\n")

    _, missing = missing_citations(tmp_path)

    assert missing == ["%s: Read circuit, Floorplan" % (tmp_path / "signoff" / "pending")]


def test_python_comment_wrapped_over_lines_is_read(tmp_path):
    write_tree(tmp_path, "Notes\n=====\n")
    (tmp_path / "study").mkdir()
    (tmp_path / "study" / "run.py").write_text("# the wire (Read circuit,\n# Floorplan)\nWIRE = 1\n")

    _, missing = missing_citations(tmp_path)

    assert missing == ["%s: Read circuit, Floorplan" % (tmp_path / "study" / "run.py")]


def test_missing_pending_list_fails(tmp_path):
    write_tree(tmp_path, "Notes\n=====\n", pending=None)

    with pytest.raises(FileNotFoundError):
        missing_citations(tmp_path)


def test_garbled_pending_row_fails(tmp_path):
    write_tree(tmp_path, "Notes\n=====\n", pending="r2v:spec:area\n")

    with pytest.raises(CitationError, match="without a reason"):
        missing_citations(tmp_path)


def test_document_without_a_title_fails(tmp_path):
    write_tree(tmp_path, "Notes without a title\n\nLayout\n------\n")

    with pytest.raises(CitationError, match="no title"):
        missing_citations(tmp_path)


def test_tree_without_citations_fails(tmp_path):
    write_tree(tmp_path, "Notes\n=====\n", pending="r2v:spec:area    over\n")

    with pytest.raises(CitationError, match="no citation"):
        missing_citations(tmp_path)
