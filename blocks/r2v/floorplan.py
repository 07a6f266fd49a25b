"""Floorplan of r2v on paper: rows, compartments, groups and the box, from the rules and the schematics.

python3 -m blocks.r2v.floorplan [--plan built|dense] [--netlists DIR] [--tracks-over] [--routed-over]
"""

import argparse
import sys
from dataclasses import dataclass, field

from arete import mos, ring, routing, rules
from arete.block import GAP, WELL_GAP
from arete.devices import ParameterError
from arete.geometry import um
from arete.netlist import read_all
from arete.primitives import JOIN_GAP

from . import cells

# the library's routing grid: metal 2 tracks below (sources and drains) and above (gates) each row
TRACK_PITCH = um(mos.TRACK_PITCH)
TRACK = um(mos.TRACK)
ROW_SPACE = um(mos.ROW_SPACE)
VIA_END = um(mos.VIA_END)
COLUMN = 2 * rules.LICON_GATE_SPACE.um + rules.LICON.um
GATE_CONTACT = rules.POLYCON_PDIFF_SPACE.um + rules.LICON.um
METAL1_MARGIN = um(rules.M1_SPACE.value - ring.M1_INSET)
DIFF_TAP = {"n": rules.DIFF_TAP_SPACE.um, "p": rules.PDIFF_NTAP_SPACE.um}
TAP = rules.TAP_WIDTH.um
# a strap between n diffusions keeps their hvntm apart
HVNTM_PAD = max(0.0, round((rules.HVNTM_SPACE.um + 2 * rules.HVNTM_GROWTH.um - TAP) / 2 + 0.0025, 2)
                - rules.DIFF_TAP_SPACE.um)
STRAP = {"n": TAP + 2 * HVNTM_PAD, "p": TAP}
# lines start JOIN_GAP beyond the ring's tap, or beyond its n-well around PMOS, and the trunks that land on the
# outermost line end past it
LINE_GAP = um(JOIN_GAP) - (TRACK_PITCH - TRACK) + um(routing.TRUNK - mos.TRACK) / 2
WELL_ENCLOSURE = {"n": 0.0, "p": rules.NWELL_NTAP_ENCLOSURE.um}
ROW_GAP = um(GAP)
WELL_SPACE = um(WELL_GAP)
# a trunk keeps this far inside the common span of the tracks that it joins
TRUNK_MARGIN = um(routing.LANDING)
# the farthest that any diffusion may lie from a tap of its well or substrate (LU.3)
LATCHUP = 15.0
# device rows by the rule of thumb: the finger pitch by the finger width plus end caps and gate strap
ROW_END = 0.9


@dataclass
class Row:
    length_um: float
    finger_um: float
    strips: list
    sd_nets: int
    gate_nets: int

    @property
    def length(self):
        pitch = self.length_um + COLUMN
        return sum(count * pitch + COLUMN for count in self.strips) + rules.DIFF_SPACE.um * (len(self.strips) - 1)

    @property
    def height(self):
        """From the bottom of its lowest track to the bottom of the next row's."""
        bands = (self.sd_nets + self.gate_nets) * TRACK_PITCH - 2 * (TRACK_PITCH - TRACK)
        return bands + self.finger_um + GATE_CONTACT + ROW_SPACE

    @property
    def height_tracks_over(self):
        """The same row with its metal 2 tracks drawn over the fingers in place of bands beside them."""
        return self.finger_um + GATE_CONTACT + ROW_SPACE

    @property
    def device_area(self):
        return sum(self.strips) * (self.length_um + COLUMN) * (self.finger_um + ROW_END)


@dataclass
class Piece:
    name: str
    kind: str
    rows: list
    nets: set
    own_well: bool = False
    tracks_over: bool = False

    @property
    def compartment(self):
        """Inside of the tap around the piece: diffusion plus its tap spacing across, metal 1 plus met1.2 along."""
        width = max(row.length for row in self.rows) + 2 * DIFF_TAP[self.kind]
        heights = [row.height_tracks_over if self.tracks_over else row.height for row in self.rows]
        return width, sum(heights) - ROW_SPACE + 2 * (VIA_END + METAL1_MARGIN)

    @property
    def tap_distance(self):
        """Farthest that a diffusion of the piece lies from the tap around its compartment."""
        return min(self.compartment) / 2

    @property
    def box(self):
        """A piece with a ring of its own, and its n-well where it has one."""
        width, height = self.compartment
        edge = 2 * (TAP + WELL_ENCLOSURE[self.kind])
        return width + edge, height + edge

    @property
    def device_area(self):
        return sum(row.device_area for row in self.rows)


def piece_of(name, part, own_well=False, tracks_over=False):
    array = part.array
    rows = [Row(um(array.length), um(array.width), [len(pattern) for pattern in row["patterns"]],
                len(row["sd_nets"]), len(row["gate_nets"])) for row in array.rows]
    nets = {net for row in array.rows for net in row["sd_nets"] + row["gate_nets"]}
    return Piece(name, array.kind, rows, nets, own_well, tracks_over)


def pieces_of(parts, tracks_over=False):
    return {name: piece_of(name, part, hasattr(part, "ring_sides"), tracks_over) for name, part in parts.items()}


def pieces(netlists=cells.NETLISTS, tracks_over=False):
    """Every part of r2v by name, with the flat nets of the top cell."""
    return pieces_of(cells.r2v_parts(netlists)[0], tracks_over)


# plans: groups of one body bottom to top; a group is shelves bottom to top, a shelf holds entries side by side,
# and an entry is a piece or a column of pieces bottom to top; a row of own-well pieces stands side by side

@dataclass
class Group:
    name: str
    kind: str
    shelves: list
    lines_above: bool = False
    routed_over: bool = False

    def entry_size(self, entry, found):
        if isinstance(entry, str):
            return found[entry].compartment
        sizes = [found[name].compartment for name in entry]
        return max(width for width, _ in sizes), sum(height for _, height in sizes) + TAP * (len(sizes) - 1)

    def spans(self, found):
        """x span of every piece, placed as the well group places them: left to right, the last of a shelf at the
        right side of the ring, a column's pieces at its left edge."""
        strap = STRAP[self.kind]
        sizes = [[self.entry_size(entry, found) for entry in shelf] for shelf in self.shelves]
        width = max(sum(w for w, _ in shelf) + strap * (len(shelf) - 1) for shelf in sizes)
        spans = {}
        for shelf, shelf_sizes in zip(self.shelves, sizes):
            x = 0.0
            for index, (entry, (entry_width, _)) in enumerate(zip(shelf, shelf_sizes)):
                last = index == len(shelf) - 1 and index > 0
                for name in ([entry] if isinstance(entry, str) else entry):
                    piece_width = found[name].compartment[0]
                    left = width - piece_width if last else x
                    spans[name] = (left, left + piece_width)
                x += entry_width + strap
        return spans

    def lines(self, found, outside):
        """Metal 2 lines under or over the ring: every net that leaves the group, and every net of two or more
        pieces whose spans share no x, so that no one trunk reaches them all."""
        if self.routed_over:
            return 0
        spans = self.spans(found)
        count = 0
        for net in {net for name in self.names() for net in found[name].nets}:
            holders = [spans[name] for name in self.names() if net in found[name].nets]
            if net in outside or (len(holders) > 1 and max(s[0] for s in holders) + TRUNK_MARGIN
                                  > min(s[1] for s in holders) - TRUNK_MARGIN):
                count += 1
        return count

    def box(self, found, outside=()):
        strap = STRAP[self.kind]
        widths, heights = [], []
        for shelf in self.shelves:
            sizes = [self.entry_size(entry, found) for entry in shelf]
            widths.append(sum(width for width, _ in sizes) + strap * (len(sizes) - 1))
            heights.append(max(height for _, height in sizes))
        edge = 2 * (TAP + WELL_ENCLOSURE[self.kind])
        return max(widths) + edge, sum(heights) + TAP * (len(heights) - 1) + edge + self.band(found, outside)

    def band(self, found, outside=()):
        count = self.lines(found, outside)
        return count * TRACK_PITCH + LINE_GAP if count else 0.0

    def well_insets(self, found, outside=()):
        """Distance from the box's bottom and top to the n-well, where the lines lie outside it."""
        if self.kind != "p":
            return None
        band = self.band(found, outside)
        return (0.0, band) if self.lines_above else (band, 0.0)

    def names(self):
        return [name for shelf in self.shelves for entry in shelf
                for name in ([entry] if isinstance(entry, str) else entry)]


@dataclass
class Plan:
    name: str
    rows: list
    text: str = ""
    found: dict = field(default_factory=dict)

    def outside(self, group):
        """Nets of every piece outside the group, and the ports."""
        nets = set(cells.R2V_PORTS)
        for name, piece in self.found.items():
            if name not in group.names():
                nets |= piece.nets
        return nets

    def sizes(self):
        """(name, boxes side by side, n-well insets from the bottom and top or None) of each row, bottom to top."""
        out = []
        for row in self.rows:
            if isinstance(row, Group):
                outside = self.outside(row)
                out.append((row.name, [row.box(self.found, outside)], row.well_insets(self.found, outside)))
            else:
                out.append((" ".join(row), [self.found[name].box for name in row], (0.0, 0.0)))
        return out

    def box(self):
        """Rows centred on the widest, difftap.20 apart, and n-wells of neighbouring rows at least nwell.8 apart."""
        width, height, previous = 0.0, 0.0, None
        for index, (_, boxes, insets) in enumerate(self.sizes()):
            width = max(width, sum(w for w, _ in boxes) + WELL_SPACE * (len(boxes) - 1))
            if index:
                gap = ROW_GAP
                if insets is not None and previous is not None:
                    gap = max(gap, WELL_SPACE - previous[1] - insets[0])
                height += gap
            height += max(h for _, h in boxes)
            previous = insets
        return width, height

    def tap_distance(self):
        return max(self.found.values(), key=lambda piece: piece.tap_distance)

    def check(self):
        placed = [name for row in self.rows for name in (row.names() if isinstance(row, Group) else row)]
        missing = sorted(set(self.found) - set(placed))
        twice = sorted({name for name in placed if placed.count(name) > 1})
        unknown = sorted(set(placed) - set(self.found))
        if missing or twice or unknown:
            raise ParameterError(f"plan {self.name}: not placed {missing}, placed twice {twice}, unknown {unknown}")
        for row in self.rows:
            if isinstance(row, Group):
                kinds = {self.found[name].kind for name in row.names()}
                if kinds != {row.kind} or any(self.found[name].own_well for name in row.names()):
                    raise ParameterError(f"plan {self.name}: group {row.name} mixes kinds or own wells")


def built_plan(found):
    """Today's column, as blocks.r2v.cells draws it."""
    return Plan("built", [
        Group("conveyor_nmos", "n", [["conveyor.clamp", "conveyor.drain_cascode"], ["conveyor.bias", "conveyor.M25"],
                                     ["conveyor.M23"]]),
        Group("conveyor_pmos", "p", [["conveyor.mirror", "conveyor.M22"], ["conveyor.M24"],
                                     ["conveyor.M30", "conveyor.M17"]]),
        ["conveyor.conveyor_m2", "conveyor.conveyor_m5"],
        Group("r2v_sense_nmos", "n", [["comparator.sink", "comparator.M32", "buffer.M12", "buffer.M27", "buffer.M29",
                                       "buffer.M14"]], lines_above=True),
        ["comparator.comparator_m8"],
        Group("r2v_sense_pmos", "p", [["comparator.M7", "comparator.M31", "buffer.M11", "buffer.M26", "buffer.M28",
                                       "buffer.M13"]]),
    ], "the column as built", found)


def dense_plan(found):
    """One group for each body, packed as shelves with columns, and the own wells side by side."""
    return Plan("dense", [
        Group("r2v_nmos", "n", [
            ["conveyor.clamp", ["conveyor.drain_cascode", "comparator.sink", "conveyor.M25"],
             ["buffer.M14", "buffer.M29", "buffer.M27", "buffer.M12"]],
            ["conveyor.bias", "conveyor.M23", "comparator.M32"],
        ], lines_above=True),
        Group("r2v_pmos", "p", [
            ["conveyor.mirror", "conveyor.M22", "comparator.M31", "comparator.M7", "conveyor.M17"],
            ["conveyor.M30", "conveyor.M24", "buffer.M13"],
            ["buffer.M28", "buffer.M26", "buffer.M11"],
        ]),
        ["conveyor.conveyor_m2", "conveyor.conveyor_m5", "comparator.comparator_m8"],
    ], "one NMOS and one PMOS group in shelves, the three own wells in one row", found)


def well_groups_of(plan, parts, names, check=True):
    """The named groups of a plan as the library draws them: shelves of parts and columns, and lines for the
    nets that leave the group."""
    from arete import primitives

    if check:
        plan.check()
    groups = {}
    for row in plan.rows:
        if not isinstance(row, Group) or row.name not in names:
            continue
        shelves = [[parts[entry] if isinstance(entry, str) else primitives.column(*(parts[name] for name in entry))
                    for entry in shelf] for shelf in row.shelves]
        inside = {net for name in row.names() for net in parts[name].array.tracks}
        exports = inside & (plan.outside(row) | {parts[row.names()[0]].body})
        groups[row.name] = primitives.well_group(row.name, shelves, exports=exports, lines_above=row.lines_above,
                                                 line_order=cells.R2V_LINES)
    return groups


PLANS = {"built": built_plan, "dense": dense_plan}


def report(plan):
    plan.check()
    lines = [f"plan {plan.name}: {plan.text}", "",
             f"{'piece':28} {'rows':>4} {'compartment (um)':>18} {'area':>8} {'device rows':>11}"]
    for name, piece in sorted(plan.found.items()):
        width, height = piece.box if piece.own_well else piece.compartment
        lines.append(f"{name:28} {len(piece.rows):4d} {width:8.2f} x {height:7.2f} {width * height:8.1f} "
                     f"{piece.device_area:11.1f}")
    lines.append("")
    for name, boxes, _ in plan.sizes():
        for width, height in boxes:
            lines.append(f"{name:40} {width:7.2f} x {height:7.2f} = {width * height:8.1f}")
    width, height = plan.box()
    rows = sum(piece.device_area for piece in plan.found.values())
    farthest = plan.tap_distance()
    lines += ["", f"box {width:.2f} x {height:.2f} um = {width * height:.1f} um2, aspect ratio {height / width:.2f}, "
                  f"device rows {rows:.1f} um2 ({100 * rows / (width * height):.1f} % of the box)",
              f"farthest diffusion from a tap {farthest.tap_distance:.2f} um ({farthest.name}), "
              f"{'within' if farthest.tap_distance <= LATCHUP else 'over'} the {LATCHUP:g} um of LU.3"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.r2v.floorplan")
    parser.add_argument("--plan", choices=sorted(PLANS), default="built")
    parser.add_argument("--netlists", default=cells.NETLISTS)
    parser.add_argument("--tracks-over", action="store_true", help="rows with their tracks over the fingers")
    parser.add_argument("--routed-over", action="store_true", help="groups without lines, routed over the rows")
    arguments = parser.parse_args(argv)
    try:
        plan = PLANS[arguments.plan](pieces(arguments.netlists, arguments.tracks_over))
        for row in plan.rows:
            if isinstance(row, Group):
                row.routed_over = arguments.routed_over
        print(report(plan))
        if plan.tap_distance().tap_distance > LATCHUP:
            return 1
    except (ParameterError, OSError, KeyError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
