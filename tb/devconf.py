#!/usr/bin/env python3
"""Write a private configuration for designing one block: build/dev/NAME.toml.

    python3 tb/devconf.py NAME CELL [CELL ...]
    signoff sim build/dev/NAME.toml blocks --corner typ -D parts=dco_tune

It includes the locked limits and the same bench commands as signoff/pll.toml (and, with dco_core,
its drawn core's extraction: make extract), but lists only the given leaf cells and names its runs dev-NAME, so that designers working at once keep to
their own run folders (build/signoff/dev-NAME.sim.BENCH). It is a designer's aid, not sign-off.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    name, cells = sys.argv[1], sys.argv[2:]
    lst = ", ".join(f'"{c}"' for c in cells)
    # the drawn core as signoff/pll.toml has it (make extract)
    core = ('\n[[cell]]\nname = "dco_core"\nlayout = "build/layout/{cell}.gds"\n'
            'extracted = "build/extracted_m/{cell}.spice"\n' if "dco_core" in cells else "")
    text = f'''# written by tb/devconf.py: a designer's private configuration, not sign-off
include = "signoff/pll.limits.toml"
name = "dev-{name}"

[vars]
parts = "all"
loopform = "ci"

[library]
cells = [{lst}]
schematic = "build/netlist/{{cell}}.spice"
{core}
[[bench]]
name = "blocks"
command = "python3 tb/blocks.py --parts $parts"
minutes = 120
cell = [{lst}]

[[bench]]
name = "loop"
command = "python3 tb/loop.py --parts $parts --form $loopform"
minutes = 200
cell = [{lst}]
'''
    os.makedirs(os.path.join(ROOT, "build", "dev"), exist_ok=True)
    path = os.path.join(ROOT, "build", "dev", f"{name}.toml")
    with open(path, "w") as f:
        f.write(text)
    print(path)


if __name__ == "__main__":
    main()
