# Types out the TDI and TLD point lists of benches/top.sp: five register writes, bit 7 first.
WRITES = [(30.0, 0x8B), (43.0, 0x19), (47.0, 0x2A), (51.0, 0x4B), (55.0, 0x88)]  # (us, word)
BIT_US = 0.040  # TCK period
EDGE_US = 0.0002


def stamp(time_us):
    return f"{time_us:.4f}".rstrip("0").rstrip(".") + "u"


def level(bit):
    return "{vddd}" if bit else "0"


def tdi_points():
    points = [(0.0, 0)]
    now = 0
    for start, word in WRITES:
        for index in range(8):
            bit = word >> (7 - index) & 1
            change = start + BIT_US * index - BIT_US / 2
            if bit != now:
                points += [(change, now), (change + EDGE_US, bit)]
                now = bit
        if now:
            points += [(start + 0.300, 1), (start + 0.300 + EDGE_US, 0)]
            now = 0
    return points


def tld_points():
    points = [(0.0, 0)]
    for start, _ in WRITES:
        points += [(start + 0.300, 0), (start + 0.300 + EDGE_US, 1),
                   (start + 0.340, 1), (start + 0.340 + EDGE_US, 0)]
    return points


for name, points in (("TDI", tdi_points()), ("TLD", tld_points())):
    print(name, " ".join(f"{stamp(time)} {level(bit)}" for time, bit in points))
