"""gm/ID tables"""

from __future__ import annotations

import time
from pathlib import Path

from ..kit import Kit
from .sweep import SweepError, build_tables
from .table import OperatingPoint, Table, TableError, Tables

__all__ = ["OperatingPoint", "SweepError", "Table", "TableError", "Tables", "build", "build_tables"]


def build(kit: Kit, out_dir: Path, workers: int) -> list[Path]:
    """Build every gm/ID table of the kit into out_dir, printing progress."""
    start = time.monotonic()
    paths = build_tables(kit, Path(out_dir), workers, progress=lambda line: print(line, flush=True))
    print(f"gmid: {len(paths)} tables in {time.monotonic() - start:.1f} s", flush=True)
    return paths
