# Cell table and template rules

from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ('L0', 'L1')
NON_LOGIC = ('bias', 'current')
SUPPLIES = ('VCC', 'VEE')


class TableError(ValueError):
    pass


def read(path=None):
    path = Path(path) if path else ROOT / 'cells' / 'library.yml'
    with open(path) as handle:
        data = yaml.safe_load(handle)
    if not isinstance(data, dict) or not isinstance(data.get('cells'), dict):
        raise ValueError(f'{path}: no cells table')
    return data


def load(path=None):
    return read(path)['cells']


def rules(path=None):
    path = Path(path) if path else ROOT / 'rules' / 'template.yml'
    with open(path) as handle:
        return yaml.safe_load(handle)


def is_filler(entry):
    return entry.get('function') == 'filler'


def pins(name, entry):
    """Return a cell's ports and the (direction, level) of each pin; a pin that cannot be placed is an error."""
    if not isinstance(entry, dict) or not isinstance(entry.get('ports'), list):
        raise TableError(f'cell table: {name} has no ports list')
    ports = [str(port) for port in entry['ports']]
    given = entry.get('pins') or {}
    if not isinstance(given, dict):
        raise TableError(f'cell table: {name} pins is not a table')
    found = {}
    for pin, info in given.items():
        if pin not in ports:
            raise TableError(f'cell table: {name} pin {pin} is not among its ports')
        if not isinstance(info, dict):
            raise TableError(f'cell table: {name} pin {pin} gives no direction and level')
        level = info.get('level')
        direction = info.get('direction')
        if level not in LOGIC + NON_LOGIC:
            raise TableError(f'cell table: {name} pin {pin} has level {level!r}, '
                             f'not one of {", ".join(LOGIC + NON_LOGIC)}')
        if level in LOGIC and direction not in ('input', 'output'):
            raise TableError(f'cell table: {name} pin {pin} at {level} has direction {direction!r}, '
                             f'not input or output')
        found[pin] = (direction, level)
    for port in ports:
        if port not in given and port not in SUPPLIES:
            raise TableError(f'cell table: {name} port {port} is neither a supply nor in its pins')
    return ports, found
