"""Specification files"""

from __future__ import annotations

import tomllib
from dataclasses import fields
from pathlib import Path

from .opamp import OpampSpec, SizingError


def load_opamp_spec(path: Path) -> OpampSpec:
    """Read an [opamp] table of OpampSpec keys; every key must be known and numeric."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise SizingError(f"specification file {path} not found") from error
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"specification file {path} is not valid TOML: {error}") from error
    if "opamp" not in data or not isinstance(data["opamp"], dict):
        raise SizingError(f"specification file {path} has no [opamp] table")
    known = {f.name: f for f in fields(OpampSpec)}
    values = {}
    for key, value in data["opamp"].items():
        if key not in known:
            raise SizingError(f"specification file {path}: unknown key '{key}'")
        default = getattr(OpampSpec(), key)
        if isinstance(default, tuple):
            if not isinstance(value, list) or not all(isinstance(v, (int, float)) for v in value):
                raise SizingError(f"specification file {path}: key '{key}' must be a list of numbers")
            value = tuple(float(v) for v in value)
        elif isinstance(default, bool) or not isinstance(value, (int, float)) or isinstance(value, bool):
            raise SizingError(f"specification file {path}: key '{key}' must be a number, got {value!r}")
        values[key] = value
    return OpampSpec(**values)
