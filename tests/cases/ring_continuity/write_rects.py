import pathlib

HERE = pathlib.Path(__file__).resolve().parent
BAND = 0.41
CONTACT = 0.17


def number(value):
    return f"{round(value, 3):g}"


def sides(x0, y0, x1, y1, grow):
    half = BAND / 2 + grow
    return [(x0 - half, y0 - half, x1 + half, y0 + half),
            (x0 - half, y1 - half, x1 + half, y1 + half),
            (x0 - half, y0 + half, x0 + half, y1 - half),
            (x1 - half, y0 + half, x1 + half, y1 - half)]


def contacts(x0, y0, x1, y1, pitch):
    points = [(x0 + k * pitch, y0) for k in range(round((x1 - x0) / pitch))]
    points += [(x1, y0 + k * pitch) for k in range(round((y1 - y0) / pitch))]
    points += [(x1 - k * pitch, y1) for k in range(round((x1 - x0) / pitch))]
    points += [(x0, y1 - k * pitch) for k in range(round((y1 - y0) / pitch))]
    half = CONTACT / 2
    return [(x - half, y - half, x + half, y + half) for x, y in points]


# A ring whose band's centre line runs from (x0, 0) to (x0 + 6, 4), with
# licon and mcon every 1 um along it. Cuts are (layer, x from, x to) on the
# bottom side.
def ring(x0, implant="psdm", well=False, cuts=()):
    x1 = x0 + 6.0
    rows = []
    if well:
        rows += [("nwell", box) for box in sides(x0, 0, x1, 4, 0.18)]
    for layer in ("tap", implant, "li", "met1"):
        boxes = sides(x0, 0, x1, 4, 0.125 if layer == implant else 0)
        cut = [(start, end) for name, start, end in cuts if name == layer]
        if cut:
            (start, end), = cut
            bottom = boxes.pop(0)
            boxes[:0] = [(bottom[0], bottom[1], start, bottom[3]), (end, bottom[1], bottom[2], bottom[3])]
        rows += [(layer, box) for box in boxes]
    for layer in ("licon", "mcon"):
        rows += [(layer, box) for box in contacts(x0, 0, x1, 4, 1.0)]
    return rows


def write(name, rows):
    lines = ["# written by write_rects.py"]
    lines += [" ".join([layer, *map(number, box)]) for layer, box in rows]
    (HERE / f"{name}.rects").write_text("\n".join(lines) + "\n")


def moved(rows, layer, old, new):
    return [(name, new if (name, box) == (layer, old) else box) for name, box in rows]


write("ptap", ring(0))
write("ntap", ring(0, implant="nsdm", well=True))
write("met1_gap", ring(0, cuts=[("met1", 2.43, 2.57)]))
write("tap_gap", ring(0, cuts=[("tap", 2.365, 2.635)]))
write("pitch_over", moved(ring(0), "licon", (2.915, -0.085, 3.085, 0.085), (2.92, -0.085, 3.09, 0.085)))
write("strip", ring(0) + [("met1", (2.9, 0.205, 3.1, 2.0))])
write("strip_gap", ring(0, cuts=[("met1", 2.43, 2.57)]) + [("met1", (2.0, 0.205, 3.0, 0.5))])
write("pair", ring(0) + ring(8, cuts=[("met1", 10.43, 10.57)]))
