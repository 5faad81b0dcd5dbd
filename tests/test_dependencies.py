import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def declared():
    with (ROOT / "pyproject.toml").open("rb") as handle:
        table = tomllib.load(handle)
    return [re.split(r"[<>=!~\[ ]", item)[0] for item in table["project"]["dependencies"]]


def imported():
    names = set()
    for path in list((ROOT / "ilmos").rglob("*.py")) + list((ROOT / "benches").rglob("*.py")):
        for line in path.read_text().splitlines():
            match = re.match(r"^\s*(?:from|import)\s+([A-Za-z_]\w*)", line)
            if match:
                names.add(match.group(1))
    return names


def test_every_declared_dependency_is_imported():
    missing = [name for name in declared() if name not in imported()]
    assert missing == []
