import re

SUPPLIES = ("VDD", "VSS")


def room(rect):
    """How far a 0.19 um via with its Metal1 enclosure fits inside a rectangle (negative: it does not)."""
    width, height = rect[2] - rect[0], rect[3] - rect[1]
    return min(max(width, height) - 0.29, min(width, height) - 0.21)


def macro(text, name, points=None):
    """Width, height and via points of a cell's pins, read from LEF text.

    Each signal pin gets the centre of its roomiest rectangle unless points names it. The supply
    pins get one x on the rails, as far from the signal pins as the cell allows.
    """
    start = text.find("MACRO %s\n" % name)
    end = text.find("\nEND %s\n" % name, start)
    if start < 0 or end < 0:
        raise ValueError("no macro %s in the LEF" % name)
    body = text[start:end + 1]
    size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
    if size is None:
        raise ValueError("macro %s has no SIZE" % name)
    width, height = map(float, size.groups())

    pins = {}
    for pin, block in re.findall(r"^\s*PIN (\w+)\n(.*?)^\s*END \1\n", body, re.S | re.M):
        if pin in SUPPLIES:
            continue
        rects = []
        for line in re.findall(r"RECT ([^;]*);", block):
            numbers = line.split()
            if len(numbers) != 4:
                raise ValueError("pin %s of %s has a rectangle of %d numbers" % (pin, name, len(numbers)))
            rects.append(tuple(float(number) for number in numbers))
        if not rects:
            raise ValueError("pin %s of %s has no rectangle" % (pin, name))
        best = max(rects, key=room)
        if room(best) < 0:
            raise ValueError("no rectangle of pin %s of %s holds a via" % (pin, name))
        pins[pin] = ((best[0] + best[2]) / 2, (best[1] + best[3]) / 2)
    if not pins:
        raise ValueError("macro %s has no signal pin" % name)
    pins.update({pin: point for (cell, pin), point in (points or {}).items() if cell == name})

    steps = int(round((width - 0.3) / 0.05))
    rail = max((0.15 + 0.05 * i for i in range(steps + 1)), key=lambda x: min(abs(x - px) for px, _ in pins.values()))
    pins["VDD"], pins["VSS"] = (round(rail, 3), height), (round(rail, 3), 0.0)
    return width, height, pins
