"""SPICE writer"""

from __future__ import annotations

from pathlib import Path

from .circuit import Library


def write(library: Library, path: Path, title: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    text = library.spice(title)
    if " m=" in text:
        raise ValueError(f"{path}: m= on a subcircuit instance; repeat the instance instead")
    path.write_text(text)
    return path
