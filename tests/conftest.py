"""Shared test fixtures"""

from pathlib import Path

import pytest

from eskerpump import target

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"


def edited(text, section, key, value):
    """Return TOML text with one key of a table set to value, or removed where value is None."""
    lines = []
    current = None
    found = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("["):
            current = stripped.strip("[]")
        elif current == section and stripped.split("=")[0].strip() == key:
            found = True
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    # Fail here rather than test an unedited file
    assert found, f"no key {section}.{key} in the text"
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_edited(tmp_path):
    """Write an edited copy of a TOML file into the test's folder and return its path."""

    def write(source, section, key, value, name="edited.toml"):
        path = tmp_path / name
        path.write_text(edited(Path(source).read_text(), section, key, value))
        return path

    return write


@pytest.fixture(scope="session")
def default_target():
    return target.load(target.DEFAULT)
