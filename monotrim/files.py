"""The project's TOML and JSON files, read with the caller's error."""

import json
import tomllib
from pathlib import Path


def read_text(path, what, error):
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} not found: {path}")
    try:
        return path.read_text()
    except UnicodeDecodeError as problem:
        raise error(f"{path}: {problem}") from None


def read_toml(path, what, error):
    try:
        return tomllib.loads(read_text(path, what, error))
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from None


def read_json(path, what, error):
    try:
        return json.loads(read_text(path, what, error))
    except json.JSONDecodeError as problem:
        raise error(f"{path}: {problem}") from None
