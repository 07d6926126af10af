# Cell table and template rules

from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent


def load(path=None):
    path = Path(path) if path else ROOT / 'cells' / 'library.yml'
    with open(path) as handle:
        data = yaml.safe_load(handle)
    if not isinstance(data, dict) or not isinstance(data.get('cells'), dict):
        raise ValueError(f'{path}: no cells table')
    return data['cells']


def rules(path=None):
    path = Path(path) if path else ROOT / 'rules' / 'template.yml'
    with open(path) as handle:
        return yaml.safe_load(handle)


def is_filler(entry):
    return entry.get('function') == 'filler'
