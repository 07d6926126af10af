# LEF abstracts through Magic

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import table

ROOT = Path(__file__).resolve().parent.parent


def pin_entries(cell):
    entries = []
    for port in cell['ports']:
        if port == 'VCC':
            entries.append('VCC:inout:power')
        elif port == 'VEE':
            entries.append('VEE:inout:ground')
        else:
            pin = cell['pins'][port]
            use = 'analog' if pin['level'] in ('bias', 'current') else 'signal'
            entries.append(f"{port}:{pin['direction']}:{use}")
    return entries


def macro_class(cell, rules):
    # Fillers are CORE SPACER, the class that placers insert and remove as fill
    site_class = rules['site']['class']
    return f'{site_class} SPACER' if table.is_filler(cell) else site_class


def site_lef(rules):
    site = rules['site']
    return (
        'VERSION 5.7 ;\n'
        f"SITE {site['name']}\n"
        f"  CLASS {site['class']} ;\n"
        f"  SYMMETRY {site['symmetry']} ;\n"
        f"  SIZE {site['width']:.3f} BY {site['height']:.3f} ;\n"
        f"END {site['name']}\n"
        'END LIBRARY\n'
    )


def write_cell(name, cell, rules, gds_dir, out_dir):
    gds = gds_dir / f'{name}.gds'
    if not gds.is_file():
        raise SystemExit(f'lef: no layout {gds}')
    out = out_dir / f'{name}.lef'
    env = dict(os.environ)
    env.update({
        'CML_CELL': name,
        'CML_GDS': str(gds),
        'CML_LEF': str(out),
        'CML_CLASS': macro_class(cell, rules),
        'CML_SITE': rules['site']['name'],
        'CML_SYMMETRY': rules['site']['macro_symmetry'],
        'CML_PINS': ' '.join(pin_entries(cell)),
    })
    rc = Path(env['PDK_ROOT']) / 'ihp-sg13g2' / 'libs.tech' / 'magic' / 'ihp-sg13g2.magicrc'
    command = ['magic', '-dnull', '-noconsole', '-rcfile', str(rc), str(ROOT / 'magic' / 'lef.tcl')]
    result = subprocess.run(command, env=env, cwd=out_dir, capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f'lef: Magic failed on {name}')
    print(f'lef: wrote {out}')


def main(argv=None):
    parser = argparse.ArgumentParser(prog='cmlcells lef')
    parser.add_argument('cells', nargs='+')
    parser.add_argument('--gds', default='build/gds')
    parser.add_argument('--out', default='build/lef')
    args = parser.parse_args(argv)

    if 'PDK_ROOT' not in os.environ:
        raise SystemExit('lef: PDK_ROOT is not set')
    cells = table.load()
    rules = table.rules()
    out_dir = Path(args.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    # Write the site, then each cell
    site = out_dir / 'cml_site.lef'
    site.write_text(site_lef(rules))
    print(f'lef: wrote {site}')
    for name in args.cells:
        if name not in cells:
            raise SystemExit(f'lef: {name} is not in cells/library.yml')
        write_cell(name, cells[name], rules, Path(args.gds).resolve(), out_dir)
    return 0


# Antenna gate areas against the schematic

# Base area that Magic gives an npn13G2, read from the committed abstracts: one
# Nx=1 base (cml_bias VB, XQR) and the Nx=6 tail base (cml_buf_x1 VB, XQT).
SINGLE_BASE_UM2 = 5.5718
EXTRA_EMITTER_UM2 = 5.2739
AREA_TOLERANCE = 1e-3


def base_area(nx):
    return SINGLE_BASE_UM2 + (nx - 1) * EXTRA_EMITTER_UM2


def antenna_areas(lef_text):
    """Read ANTENNAGATEAREA of every pin of a LEF macro."""
    areas = {}
    pin = None
    for number, line in enumerate(lef_text.splitlines(), start=1):
        words = line.split()
        if words[:1] == ['PIN'] and len(words) == 2:
            pin = words[1]
            areas[pin] = 0.0
        elif words[:1] == ['END'] and pin is not None and words[1:] == [pin]:
            pin = None
        elif words[:1] == ['ANTENNAGATEAREA']:
            if pin is None or len(words) != 3 or words[2] != ';':
                raise ValueError(f'line {number}: cannot read {line.strip()!r}')
            try:
                areas[pin] += float(words[1])
            except ValueError:
                raise ValueError(f'line {number}: cannot read {line.strip()!r}') from None
    if not areas:
        raise ValueError('the LEF holds no PIN')
    return areas


def schematic_bases(cdl_text, cell):
    """Sum the npn13G2 base areas on every port of a cell's schematic netlist."""
    from .spice import read_instance, read_subckts, value

    subckt = read_subckts(cdl_text).get(cell.lower())
    if subckt is None:
        raise ValueError(f'no .subckt {cell} in the netlist')
    areas = {port.lower(): 0.0 for port in subckt.ports}
    for statement in subckt.statements:
        if statement.keyword[0] != 'x':
            continue
        instance = read_instance(statement)
        if instance.model.lower() != 'npn13g2':
            continue
        nx = int(value(instance.parameters.get('nx', '1')))
        base = instance.nodes[1].lower()
        if base in areas:
            areas[base] += base_area(nx)
    return areas


def antenna_mismatches(lef_text, cdl_text, cell):
    """List the pins whose LEF gate area is not the sum of their schematic npn13G2 bases."""
    found = {pin.lower(): area for pin, area in antenna_areas(lef_text).items()}
    expected = schematic_bases(cdl_text, cell)
    problems = []
    for port, area in expected.items():
        if port not in found:
            problems.append(f'{port}: in the schematic, not in the LEF')
            continue
        if abs(found[port] - area) > AREA_TOLERANCE * max(area, 1.0):
            problems.append(f'{port}: LEF {found[port]:.4f} um2, schematic bases {area:.4f} um2')
    for pin in found:
        if pin not in expected:
            problems.append(f'{pin}: in the LEF, not in the schematic')
    return problems
