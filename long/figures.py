import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)


def printed(text):
    """Figures printed as 'name = value', the last value of each name."""
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return figures


def read_status(path):
    try:
        return int(Path(path).read_text().strip())
    except (OSError, ValueError):
        return None


def spec_rows(*paths):
    """Every [[spec]] row of the given sign-off files, by name."""
    rows = {}
    for path in paths:
        rows.update({row["name"]: row for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])})
    return rows


def commit(folder=None):
    """The commit that the target recorded when it started, else the present one."""
    if folder is not None and (Path(folder) / "commit").exists():
        return (Path(folder) / "commit").read_text().strip()
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def number(value, digits=4):
    if value is None:
        return "none"
    if isinstance(value, float) and value.is_integer() and abs(value) < 1e9:
        return f"{int(value)}"
    if isinstance(value, float):
        return f"{value:.{digits}g}"
    return str(value)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"
