"""Finger rows with shared diffusion, and track assignment in the routing channels."""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Finger:
    device: str | None
    gate: str
    nets: tuple
    size: tuple


@dataclasses.dataclass
class Strip:
    size: tuple
    gates: list
    diffusions: list
    devices: list


def interleave(first, second):
    """Common-centroid order of two finger lists: AB BA AB BA and so on, the rest at the end."""
    first, second = list(first), list(second)
    order = []
    turn = 0
    while first or second:
        pair = (first, second) if turn % 2 == 0 else (second, first)
        for side in pair:
            if side:
                order.append(side.pop(0))
        turn += 1
    return order


def strips(fingers, alone=lambda size: False):
    """Split a finger row into strips of shared diffusion, with as few breaks as possible.

    Fingers whose size makes alone(size) true get a strip each.
    """
    if not fingers:
        return []

    def ends(finger, flipped):
        first, second = finger.nets
        return (second, first) if flipped else (first, second)

    # cost of the best row ending with finger i in each orientation
    best = [{False: (0, None), True: (0, None)}]
    for index in range(1, len(fingers)):
        previous, finger = fingers[index - 1], fingers[index]
        column = {}
        for flipped in (False, True):
            left = ends(finger, flipped)[0]
            options = []
            for before in (False, True):
                shared = previous.size == finger.size and not alone(finger.size) and ends(previous, before)[1] == left
                options.append((best[-1][before][0] + (0 if shared else 1), before))
            column[flipped] = min(options)
        best.append(column)

    flipped = min((False, True), key=lambda side: best[-1][side][0])
    orientation = [flipped]
    for index in range(len(fingers) - 1, 0, -1):
        flipped = best[index][flipped][1]
        orientation.append(flipped)
    orientation.reverse()

    found = []
    for finger, flipped in zip(fingers, orientation):
        left, right = ends(finger, flipped)
        current = found[-1] if found else None
        if current is None or current.size != finger.size or alone(finger.size) or current.diffusions[-1] != left:
            current = Strip(finger.size, [], [left], [])
            found.append(current)
        current.gates.append(finger.gate)
        current.diffusions.append(right)
        current.devices.append(finger.device)
    return found


def tracks(intervals, gap):
    """Left-edge track assignment: net -> track index, nearest track first."""
    ends = []
    assigned = {}
    for net, (low, high) in sorted(intervals.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        for index, end in enumerate(ends):
            if low > end + gap:
                ends[index] = high
                assigned[net] = index
                break
        else:
            assigned[net] = len(ends)
            ends.append(high)
    return assigned
