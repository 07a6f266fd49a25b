"""Metal 2 tracks joined by metal 3 trunks."""

from . import rules

VIA2 = rules.VIA2.value
VIA2_M2_END = rules.VIA2_M2_END.value
M3_ENCLOSURE = rules.VIA2_M3_ENCLOSURE.value
M3_SPACE = rules.M3_SPACE.value
VIA1 = rules.VIA1.value
VIA1_END = rules.VIA1_METAL_END.value
TRUNK = VIA2 + 2 * M3_ENCLOSURE
TRUNK_PITCH = TRUNK + M3_SPACE
TRUNK_MIN_LENGTH = rules.M3_AREA.length(TRUNK)
# half the metal 2 landing of a via 2, which is as long as via2.4a asks
LANDING = VIA2 // 2 + VIA2_M2_END


def reach(cell, track, x):
    """Extend a horizontal metal 2 track so that a trunk at x lands on it."""
    if track.x0 <= x - LANDING and track.x1 >= x + LANDING:
        return track
    x0 = min(track.x0, x - LANDING)
    x1 = max(track.x1, x + LANDING)
    return cell.add("metal2", x0, track.y0, x1, track.y1)


def land(cell, x, track):
    """Via 2 from a metal 2 track up to a trunk centred at x."""
    mid = (track.y0 + track.y1) // 2
    half = VIA2 // 2
    cell.add("metal2", x - LANDING, mid - half, x + LANDING, mid + half)
    cell.add("via2", x - half, mid - half, x + half, mid + half)


def trunk(cell, x, tracks, extra_y=()):
    """A vertical metal 3 trunk at x joining metal 2 tracks; returns the trunk."""
    if not tracks:
        raise ValueError("a trunk needs at least one track")
    ys = []
    for track in tracks:
        reach(cell, track, x)
        land(cell, x, track)
        mid = (track.y0 + track.y1) // 2
        ys.append(mid)
    ys.extend(extra_y)
    half = TRUNK // 2
    y0 = min(ys) - VIA2 // 2 - M3_ENCLOSURE
    y1 = max(ys) + VIA2 // 2 + M3_ENCLOSURE
    if y1 - y0 < TRUNK_MIN_LENGTH:
        grow = TRUNK_MIN_LENGTH - (y1 - y0)
        y0 -= grow // 2
        y1 += grow - grow // 2
    return cell.add("metal3", x - half, y0, x + half, y1)


def span(tracks, ys=()):
    """The y range that a trunk over these track middles, and any extra y, must cover."""
    mids = [(track.y0 + track.y1) // 2 for track in tracks] + list(ys)
    y0 = min(mids) - VIA2 // 2 - M3_ENCLOSURE
    y1 = max(mids) + VIA2 // 2 + M3_ENCLOSURE
    if y1 - y0 < TRUNK_MIN_LENGTH:
        grow = TRUNK_MIN_LENGTH - (y1 - y0)
        y0 -= grow // 2
        y1 += grow - grow // 2
    return y0, y1


def place_over(tracks, used, step=TRUNK_PITCH):
    """An x inside the span that every track covers, clear of the trunks in used, or None.

    used holds (x, y0, y1) of the trunks already drawn. A trunk lands on each
    of its own tracks where it crosses them, so over a row it needs no metal 2
    of its own, and it passes over the tracks of other nets on metal 3.
    """
    low = max(track.x0 for track in tracks) + LANDING
    high = min(track.x1 for track in tracks) - LANDING
    y0, y1 = span(tracks)
    x = low
    while x <= high:
        blocked = [ux for ux, uy0, uy1 in used
                   if abs(ux - x) < step and uy0 < y1 + M3_SPACE and uy1 > y0 - M3_SPACE]
        if not blocked:
            return x
        x = max(blocked) + step
    return None



def place_near(tracks, used, near, step=TRUNK_PITCH):
    """The x nearest to near inside the span that every track covers, clear of the trunks in used, or None."""
    low = max(track.x0 for track in tracks) + LANDING
    high = min(track.x1 for track in tracks) - LANDING
    y0, y1 = span(tracks)
    rivals = [ux for ux, uy0, uy1 in used if uy0 < y1 + M3_SPACE and uy1 > y0 - M3_SPACE]
    # a free x nearest to near is near itself, or one step from a trunk in the way
    candidates = {min(max(near, low), high)} | {ux + sign * step for ux in rivals for sign in (-1, 1)}
    for x in sorted((x for x in candidates if low <= x <= high), key=lambda x: (abs(x - near), x)):
        if all(abs(ux - x) >= step for ux in rivals):
            return x
    return None
