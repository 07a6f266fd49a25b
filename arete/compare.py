"""What a generator is about to draw, against the schematic that it read."""

import math

DUMMY_PREFIX = "MD"


def is_dummy(name):
    """MD<n>, or x<child>_MD<n> in a flattened schematic."""
    return name.rsplit("_", 1)[-1].startswith(DUMMY_PREFIX)


def compare(layout, schematic):
    """Lines naming every difference in devices, nets and sizes; empty when they agree.

    layout.devices() lists the drawn devices with their nets and sizes, and
    layout.dummy_instances() the dummies as the schematic must show them.
    """
    problems = []
    drawn = {d["name"]: d for d in layout.devices()}
    drawn.update({d["name"]: d for d in layout.dummy_instances()})
    drawn_dummies = {d["name"] for d in layout.dummy_instances()}
    for name, instance in schematic.instances.items():
        if is_dummy(name):
            continue
        if name not in drawn:
            problems.append(f"schematic device {name} is not drawn")
    for name, device in drawn.items():
        if name in drawn_dummies:
            continue
        if name not in schematic.instances:
            problems.append(f"drawn device {name} is not in the schematic")
            continue
        problems += _same(name, device, schematic.instances[name])

    schematic_dummies = {}
    for name, instance in schematic.instances.items():
        if is_dummy(name):
            key = (instance.kind, instance.d, instance.g, instance.s, instance.b, round(instance.l_um, 3))
            schematic_dummies[key] = schematic_dummies.get(key, 0) + instance.w_um
    layout_dummies = {}
    for device in layout.dummy_instances():
        key = (device["kind"], device["d"], device["g"], device["s"], device["b"], round(device["l_um"], 3))
        layout_dummies[key] = layout_dummies.get(key, 0) + device["w_um"]
    for key in sorted(set(schematic_dummies) | set(layout_dummies)):
        want = schematic_dummies.get(key, 0)
        have = layout_dummies.get(key, 0)
        if not math.isclose(want, have, rel_tol=1e-6):
            kind, d, g, s, b, length = key
            problems.append(f"dummies with drain {d}, gate {g}, source {s}: {have:g} um drawn, {want:g} um in the schematic")
    return problems


def _same(name, device, instance):
    problems = []
    for terminal in ("d", "g", "s", "b"):
        if device[terminal] != getattr(instance, terminal):
            problems.append(f"{name} {terminal} is {device[terminal]} in the layout, {getattr(instance, terminal)} in the schematic")
    if device["kind"] != instance.kind:
        problems.append(f"{name} is {device['kind']}-type in the layout, {instance.kind}-type in the schematic")
    if not math.isclose(device["w_um"], instance.w_um, rel_tol=1e-6):
        problems.append(f"{name} W is {device['w_um']:g} um in the layout, {instance.w_um:g} um in the schematic")
    if not math.isclose(device["l_um"], instance.l_um, rel_tol=1e-6):
        problems.append(f"{name} L is {device['l_um']:g} um in the layout, {instance.l_um:g} um in the schematic")
    if device["fingers"] != instance.nf:
        problems.append(f"{name} has {device['fingers']} fingers in the layout, nf={instance.nf} in the schematic")
    return problems
