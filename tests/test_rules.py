import re
import shutil
import subprocess
from pathlib import Path

import pytest

from layout.rules import TABLE, RuleError, Rules

DOCUMENT = Path("libs.doc") / "doc" / "SG13G2_os_layout_rules.pdf"


def write(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


def test_table_reads():
    rules = Rules()
    assert rules["Cnt.a"] == 0.16
    assert rules.row("site") == "CoreSite"
    assert rules.layer("Metal1.pin") == (8, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="can't be read"):
        Rules(tmp_path / "absent.toml")


def test_missing_rule_fails():
    with pytest.raises(RuleError, match="rule Cnt.z is not in the rule table"):
        Rules()["Cnt.z"]


def test_missing_template_value_fails():
    with pytest.raises(RuleError, match="row template value cell_depth"):
        Rules().row("cell_depth")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, '[[rule]]\nname = "M1.a"\nvalue = "0.16um"\nsection = "5.16"\nabout = "x"\n')
    with pytest.raises(RuleError, match="M1.a .* no valid value"):
        Rules(path)


def test_negative_value_fails(tmp_path):
    path = write(tmp_path, '[[rule]]\nname = "M1.a"\nvalue = -0.16\nsection = "5.16"\nabout = "x"\n')
    with pytest.raises(RuleError, match="no valid value"):
        Rules(path)


def test_rule_without_section_fails(tmp_path):
    path = write(tmp_path, '[[rule]]\nname = "M1.a"\nvalue = 0.16\nabout = "x"\n')
    with pytest.raises(RuleError, match="has no section"):
        Rules(path)


def test_garbled_toml_fails(tmp_path):
    path = write(tmp_path, '[[rule]\nname = "M1.a"\n')
    with pytest.raises(RuleError, match="is not TOML"):
        Rules(path)


def test_garbled_layer_fails(tmp_path):
    path = write(tmp_path, '[[layer]]\nname = "Metal1"\ngds = [8]\n')
    with pytest.raises(RuleError, match="no GDS layer"):
        Rules(path)


@pytest.mark.parametrize("entry", [
    '[[rule]]\nname = "M1.a"\nvalue = 0.2\nsection = "5.16 Metal1"\nabout = "width"\n',
    '[[layer]]\nname = "Metal1"\ngds = [9, 0]\n',
    '[[template]]\nname = "site"\ntext = "OtherSite"\nsource = "x"\n',
])
def test_name_given_twice_fails(tmp_path, entry):
    kind, name = entry.split("]]")[0].strip("[]"), entry.split('"')[1]
    with pytest.raises(RuleError, match=f"{kind} {name} is given twice"):
        Rules(write(tmp_path, TABLE.read_text() + "\n" + entry))
    with pytest.raises(RuleError, match=f"{kind} {name} is given twice"):
        Rules(write(tmp_path, entry + "\n" + TABLE.read_text()))


def test_off_grid_value_fails():
    rules = Rules()
    assert rules.dbu(0.165) == 165
    with pytest.raises(RuleError, match="off the"):
        rules.dbu(0.163)


def kit_rules(kit):
    """Rule name, value and section heading, as the kit's layout rules document prints them."""
    if shutil.which("pdftotext") is None:
        pytest.fail("pdftotext (poppler-utils) is needed to read the kit's layout rules document")
    path = kit / DOCUMENT
    if not path.is_file():
        pytest.fail(f"the kit's layout rules document is missing: {path}")
    text = subprocess.run(["pdftotext", "-layout", str(path), "-"], check=True,
                          capture_output=True, text=True).stdout
    grid = re.search(r"drawing grid of \d+ nm \((\d+\.\d+) µm\)", text)
    found = {"grid": (float(grid.group(1)), "3.1 Grid Rules")} if grid else {}
    section = None
    for line in text.splitlines():
        heading = re.match(r"^(\d+\.\d+(?:\.\d+)?) (\S.*?)\s*$", line)
        if heading and "." not in heading.group(2)[:1]:
            section = f"{heading.group(1)} {heading.group(2)}"
        row = re.match(r"^\s*([A-Za-z0-9]+\.[a-z0-9]+)\s+(.*?)\s+(\d+\.\d+)\s*$", line)
        if row and row.group(1) not in found:
            found[row.group(1)] = (float(row.group(3)), section)
    return found


def disagreements(rules, document):
    found = []
    for name, value in rules.values.items():
        if name not in document:
            found.append(f"{name} is not a rule of the kit's layout rules document")
        elif value != document[name][0]:
            found.append(f"{name} is {value} here and {document[name][0]} in the document")
        elif rules.sections[name].split()[0] != document[name][1].split()[0]:
            found.append(f"{name} is in section {document[name][1]}")
    return found


@pytest.fixture(scope="module")
def document(kit):
    return kit_rules(kit)


def test_table_agrees_with_kit_document(document):
    rules = Rules()
    assert disagreements(rules, document) == []
    assert len(rules.values) > 40


def test_wrong_value_section_and_name_are_caught(document, tmp_path):
    text = TABLE.read_text()
    text = text.replace('name = "M1.a"\nvalue = 0.16', 'name = "M1.a"\nvalue = 0.17')
    text = text.replace('section = "5.14 Cont"', 'section = "5.15 ContBar"', 1)
    text = text.replace('name = "Gat.e"', 'name = "Gat.z"')
    found = disagreements(Rules(write(tmp_path, text)), document)
    assert any(line.startswith("M1.a is 0.17") for line in found)
    assert any(line.startswith("Cnt.a is in section") for line in found)
    assert any(line.startswith("Gat.z is not") for line in found)
