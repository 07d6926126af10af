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
        'CML_CLASS': rules['site']['class'],
        'CML_SITE': rules['site']['name'],
        'CML_SYMMETRY': rules['site']['symmetry'],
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
