"""The row template, template/hv_row.yaml, which python and the ruby macros both read."""

import functools
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "template" / "hv_row.yaml"


@functools.cache
def load(path=PATH):
    return yaml.safe_load(Path(path).read_text())


def get(*keys):
    node = load()
    for key in keys:
        node = node[key]
    return node
