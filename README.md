# ARETE

ARETE is a Python library that writes Magic layouts of matched analog primitives for the SkyWater sky130 thick-oxide devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 at 3.3 V), and the current-conveyor resistance-to-voltage read circuit of "Performance of a Resistance-To-Voltage Read Circuit for Sensing Magnetic Tunnel Junctions" (section II) built from them.

## Set-up

The machine must have Magic, Netgen, xschem, ngspice, KLayout, python3 with its venv module, and the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not provide. Both commands below create build/venv with the Python packages pinned in pyproject.toml when it is missing, and use it unless `PYTHON=...` is given on the command line.

```
make        # build every netlist, bench and layout, then run signoff run signoff/r2v.toml
make test   # the unit tests, then everything that make does
```

Only a last line of `SIGNOFF PASS` from `signoff run signoff/r2v.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its reason.

## Contents

| Path | Contents |
|---|---|
| arete/ | rules, shapes, Magic writer, finger rows, primitives, guard rings, routing, netlist reader, ring and dummy check |
| blocks/r2v/ | the cells of the read circuit, placed and routed from the primitives |
| xschem/ | schematics, symbols and testbenches, with the project's xschemrc |
| study/ | schematic studies that chose the conveyor topology and closed the comparator and buffer |
| signoff/ | r2v.toml, the specification's r2v.limits.toml and the pending list |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | primitives and the ring and dummy check, kit parameters, conveyor, read circuit, design review |

Built views go to build/ and are never committed. `make build` writes the netlists, decks and layouts without running signoff. Magic writes each layout in a process of its own, at most N at once under `make -j N` or with `JOBS=N`, and one at a time otherwise. `make` then runs the ring and dummy check (`make ringcheck`, which runs `python -m arete.ringcheck` with the klayout Python module from PyPI), reads the wire of N1 to N4 of the extracted r2v against the floorplan's budget and the `arete:parasitics:` rows of signoff/pending (`make parasitics`), and runs signoff last, so that its verdict is the last line. `make picture` redraws doc/r2v_layout.svg from the built GDS, and `python3 -m blocks.r2v.floorplan --plan built|dense` prints the paper floorplan after `make netlists`. `.ci/run` installs any missing Debian package and runs `make test`.
