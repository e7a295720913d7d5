"""Sizing reports"""

import json
from pathlib import Path


def write(folder, cell, spec_path, data, body):
    """Write the report of one cell as data and as text, and return the path of the text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = {"spec": str(spec_path), "cell": cell, **data}
    (folder / f"{cell}.json").write_text(json.dumps(data, indent=1) + "\n")
    head = [f"# Sizing report of `{cell}`", "",
            f"Written by `cocoa-drive size {spec_path} --cell {cell}`.", ""]
    path = folder / f"{cell}.md"
    path.write_text("\n".join(head) + body)
    return path
