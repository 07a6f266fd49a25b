"""Layout rules for the thick-oxide devices, in 5 nm grid units.

Each value carries the rule name of the SkyWater periphery design rules.
Where Magic draws a via as its cut plus the metal enclosure, the value is
the drawn size, and the rule names both parts. Areas are in square grid
units.
"""

from dataclasses import dataclass

GRID_NM = 5


@dataclass(frozen=True)
class Rule:
    value: int
    name: str
    text: str

    @property
    def um(self):
        return self.value * GRID_NM / 1000


@dataclass(frozen=True)
class AreaRule:
    value: int
    name: str
    text: str

    @property
    def um2(self):
        return self.value * GRID_NM ** 2 / 1e6

    def length(self, width):
        """Shortest length on the grid that gives a shape of this width the area."""
        return -(-self.value // width)


def _r(nm, name, text):
    if nm % GRID_NM:
        raise ValueError(f"rule {name} ({nm} nm) is off the {GRID_NM} nm grid")
    return Rule(nm // GRID_NM, name, text)


def _area(nm2, name, text):
    if nm2 % GRID_NM ** 2:
        raise ValueError(f"rule {name} ({nm2} nm2) is not a whole number of grid squares")
    return AreaRule(nm2 // GRID_NM ** 2, name, text)


# devices
GATE_LENGTH_MIN = _r(500, "poly.13", "thick-oxide gate length")

# diffusion and tap
DIFF_WIDTH = _r(290, "difftap.14", "thick-oxide diffusion width")
DIFF_SPACE = _r(300, "difftap.15a", "thick-oxide diffusion spacing")
DIFF_TAP_SPACE = _r(370, "difftap.15b", "thick-oxide n diffusion to p tap")
PDIFF_NTAP_SPACE = _r(270, "difftap.3", "thick-oxide p diffusion to n tap")
TAP_WIDTH = _r(290, "difftap.1", "tap width, drawn as wide as a contacted strip")
NWELL_PDIFF_ENCLOSURE = _r(330, "difftap.17", "n-well around thick-oxide p diffusion")
NWELL_NTAP_ENCLOSURE = _r(330, "difftap.19", "n-well around thick-oxide n tap")
PDIFF_PTAP_SPACE = _r(760, "difftap.20 + difftap.17", "p diffusion in n-well to p tap")

# high-voltage n tip implant, which Magic grows around thick-oxide n diffusion and cuts back from p tap
HVNTM_SPACE = _r(700, "hvntm.2", "hvntm spacing")
HVNTM_GROWTH = _r(185, "hvntm.3", "hvntm around thick-oxide n diffusion, which Magic's GDS output also keeps this far short of p tap")

# wells
NWELL_WIDTH = _r(840, "nwell.1", "n-well width")
NWELL_SPACE_HV = _r(2000, "nwell.8", "thick-oxide n-well to n-well at another potential")
NWELL_PTAP_SPACE_HV = _r(430, "difftap.20", "thick-oxide n-well to p tap")

# poly
POLY_SPACE = _r(210, "poly.2", "poly spacing")
POLY_DIFF_SPACE = _r(75, "poly.4", "field poly to diffusion")
POLY_ENDCAP = _r(130, "poly.8", "poly past the gate")
DIFF_PAST_GATE = _r(250, "poly.7", "diffusion past the gate")
POLY_TAP_SPACE = _r(55, "poly.5", "field poly to tap")

# contacts
LICON = _r(170, "licon.1", "contact size")
LICON_SPACE = _r(170, "licon.2", "contact spacing")
LICON_DIFF_ENCLOSURE = _r(60, "licon.5c", "diffusion around a contact, both ends")
LICON_GATE_SPACE = _r(60, "licon.11", "diffusion contact to gate, 55 nm rounded up")
LICON_TAP_ENCLOSURE = _r(120, "licon.7", "tap around a contact in one direction")
LICON_POLY_ENCLOSURE = _r(50, "licon.8", "poly around a poly contact")
LICON_POLY_ENCLOSURE_END = _r(80, "licon.8a", "poly around a poly contact in one direction")
POLYCON_DIFF_SPACE = _r(190, "licon.14", "poly contact to diffusion")
POLYCON_PDIFF_SPACE = _r(235, "licon.9 + psdm.5a", "poly contact to p diffusion")

# local interconnect
LI_WIDTH = _r(170, "li.1", "local interconnect width")
LI_SPACE = _r(170, "li.3", "local interconnect spacing")
LI_LICON_ENCLOSURE = _r(80, "li.5", "local interconnect past a contact in one direction")
LI_AREA = _area(56100, "li.6", "local interconnect area")

# mcon and metal 1
MCON = _r(170, "ct.1", "mcon size")
MCON_SPACE = _r(190, "ct.2", "mcon spacing")
M1_WIDTH = _r(140, "met1.1", "metal 1 width")
M1_SPACE = _r(140, "met1.2", "metal 1 spacing")
M1_MCON_ENCLOSURE = _r(30, "met1.4", "metal 1 around mcon")
M1_MCON_ENCLOSURE_END = _r(60, "met1.5", "metal 1 around mcon in one direction")

# via 1 and metal 2, drawn as cut plus enclosure
VIA1 = _r(260, "via.1a + 2 via.4a", "via 1 as drawn")
VIA1_SPACE = _r(60, "via.2 - 2 via.4a", "via 1 spacing as drawn")
VIA1_METAL_END = _r(30, "via.5a - via.4a", "metal 1 and metal 2 past via 1 in one direction")
M2_WIDTH = _r(140, "met2.1", "metal 2 width")
M2_SPACE = _r(140, "met2.2", "metal 2 spacing")

# via 2 and metal 3
VIA2 = _r(280, "via2.1a + 2 via2.4", "via 2 as drawn")
VIA2_SPACE = _r(120, "via2.2 - 2 via2.4", "via 2 spacing as drawn")
VIA2_M2_END = _r(45, "via2.4a - via2.4", "metal 2 past via 2 in one direction")
VIA2_M3_ENCLOSURE = _r(25, "met3.4", "metal 3 around via 2")
M3_WIDTH = _r(300, "met3.1", "metal 3 width")
M3_SPACE = _r(300, "met3.2", "metal 3 spacing")
M3_AREA = _area(240000, "met3.6", "metal 3 area")


def table():
    """Every rule as (constant, value in um or um2, rule name, meaning)."""
    rows = []
    for key, value in globals().items():
        if isinstance(value, Rule):
            rows.append((key, value.um, value.name, value.text))
        elif isinstance(value, AreaRule):
            rows.append((key, value.um2, value.name, value.text))
    return rows
