"""Draws doc/compensation_sweep.png, the phase margin of the compensation sweep against Rc·gm6, from doc/compensation_sweep.csv."""

import csv
import math
import struct
import sys
import zlib

# The locked floor of the phase margin row.
FLOOR_DEG = 60.0
# Rc·gm6 where the zero passes through infinity from the right half-plane to the left.
ZERO_AT_INFINITY = 1.0

PANEL_WIDTH = 460
HEIGHT = 470
LEFT, RIGHT, TOP, BOTTOM = 60, 20, 40, 360
SCALE = 2

WHITE = (255, 255, 255)
BLACK = (0, 0, 0)
GRID = (220, 220, 220)
FLOOR = (110, 110, 110)
ZERO = (150, 150, 150)
COLOURS = [(31, 119, 180), (255, 127, 14), (44, 160, 44), (214, 39, 40), (148, 103, 189)]

# 5 by 7 glyphs, '#' for a set pixel
GLYPHS = {
    "0": [".###.", "#...#", "#..##", "#.#.#", "##..#", "#...#", ".###."],
    "1": ["..#..", ".##..", "..#..", "..#..", "..#..", "..#..", ".###."],
    "2": [".###.", "#...#", "....#", "...#.", "..#..", ".#...", "#####"],
    "3": ["#####", "...#.", "..#..", "...#.", "....#", "#...#", ".###."],
    "4": ["...#.", "..##.", ".#.#.", "#..#.", "#####", "...#.", "...#."],
    "5": ["#####", "#....", "####.", "....#", "....#", "#...#", ".###."],
    "6": ["..##.", ".#...", "#....", "####.", "#...#", "#...#", ".###."],
    "7": ["#####", "....#", "...#.", "..#..", ".#...", ".#...", ".#..."],
    "8": [".###.", "#...#", "#...#", ".###.", "#...#", "#...#", ".###."],
    "9": [".###.", "#...#", "#...#", ".####", "....#", "...#.", ".##.."],
    ".": [".....", ".....", ".....", ".....", ".....", ".##..", ".##.."],
    "-": [".....", ".....", ".....", ".###.", ".....", ".....", "....."],
    "_": [".....", ".....", ".....", ".....", ".....", ".....", "#####"],
    "(": ["...#.", "..#..", ".#...", ".#...", ".#...", "..#..", "...#."],
    ")": [".#...", "..#..", "...#.", "...#.", "...#.", "..#..", ".#..."],
    "·": [".....", ".....", ".....", "..#..", ".....", ".....", "....."],
    " ": [".....", ".....", ".....", ".....", ".....", ".....", "....."],
    "a": [".....", ".....", ".###.", "....#", ".####", "#...#", ".####"],
    "b": ["#....", "#....", "#.##.", "##..#", "#...#", "#...#", "####."],
    "c": [".....", ".....", ".###.", "#....", "#....", "#...#", ".###."],
    "d": ["....#", "....#", ".##.#", "#..##", "#...#", "#...#", ".####"],
    "e": [".....", ".....", ".###.", "#...#", "#####", "#....", ".###."],
    "f": ["..##.", ".#..#", ".#...", "###..", ".#...", ".#...", ".#..."],
    "g": [".....", ".....", ".####", "#...#", ".####", "....#", ".###."],
    "h": ["#....", "#....", "#.##.", "##..#", "#...#", "#...#", "#...#"],
    "i": ["..#..", ".....", ".##..", "..#..", "..#..", "..#..", ".###."],
    "j": ["...#.", ".....", "..##.", "...#.", "...#.", "#..#.", ".##.."],
    "k": ["#....", "#....", "#..#.", "#.#..", "##...", "#.#..", "#..#."],
    "l": [".##..", "..#..", "..#..", "..#..", "..#..", "..#..", ".###."],
    "m": [".....", ".....", "##.#.", "#.#.#", "#.#.#", "#...#", "#...#"],
    "n": [".....", ".....", "#.##.", "##..#", "#...#", "#...#", "#...#"],
    "o": [".....", ".....", ".###.", "#...#", "#...#", "#...#", ".###."],
    "p": [".....", "####.", "#...#", "#...#", "####.", "#....", "#...."],
    "q": [".....", ".####", "#...#", "#...#", ".####", "....#", "....#"],
    "r": [".....", ".....", "#.##.", "##..#", "#....", "#....", "#...."],
    "s": [".....", ".....", ".####", "#....", ".###.", "....#", "####."],
    "t": [".#...", ".#...", "###..", ".#...", ".#...", ".#..#", "..##."],
    "u": [".....", ".....", "#...#", "#...#", "#...#", "#..##", ".##.#"],
    "v": [".....", ".....", "#...#", "#...#", "#...#", ".#.#.", "..#.."],
    "w": [".....", ".....", "#...#", "#...#", "#.#.#", "#.#.#", ".#.#."],
    "x": [".....", ".....", "#...#", ".#.#.", "..#..", ".#.#.", "#...#"],
    "y": [".....", ".....", "#...#", "#...#", ".####", "....#", ".###."],
    "z": [".....", ".....", "#####", "...#.", "..#..", ".#...", "#####"],
    "C": [".###.", "#...#", "#....", "#....", "#....", "#...#", ".###."],
    "M": ["#...#", "##.##", "#.#.#", "#.#.#", "#...#", "#...#", "#...#"],
    "P": ["####.", "#...#", "#...#", "####.", "#....", "#....", "#...."],
    "R": ["####.", "#...#", "#...#", "####.", "#.#..", "#..#.", "#...#"],
}
UNKNOWN = ["#####", "#...#", "#...#", "#...#", "#...#", "#...#", "#####"]
GLYPH_STEP = 6 * SCALE


class Canvas:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.pixels = bytearray(WHITE * (width * height))

    def dot(self, x, y, colour, size=1):
        for dy in range(size):
            for dx in range(size):
                px, py = x + dx, y + dy
                if 0 <= px < self.width and 0 <= py < self.height:
                    k = 3 * (py * self.width + px)
                    self.pixels[k:k + 3] = bytes(colour)

    def line(self, start, end, colour, size=1, dash=0):
        """A line from start to end; dash, when set, is the length of each dash and gap."""
        (x0, y0), (x1, y1) = start, end
        steps = max(abs(x1 - x0), abs(y1 - y0), 1)
        length = math.hypot(x1 - x0, y1 - y0)
        for k in range(steps + 1):
            if dash and int(length * k / steps / dash) % 2:
                continue
            x = round(x0 + (x1 - x0) * k / steps)
            y = round(y0 + (y1 - y0) * k / steps)
            self.dot(x, y, colour, size)

    def text(self, x, y, words, colour=BLACK):
        for k, char in enumerate(words):
            glyph = GLYPHS.get(char) or GLYPHS.get(char.lower()) or UNKNOWN
            for row, bits in enumerate(glyph):
                for column, bit in enumerate(bits):
                    if bit == "#":
                        self.dot(x + k * GLYPH_STEP + column * SCALE, y + row * SCALE, colour, SCALE)

    def png(self):
        rows = b"".join(
            b"\x00" + bytes(self.pixels[3 * y * self.width:3 * (y + 1) * self.width])
            for y in range(self.height)
        )

        def chunk(kind, data):
            return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

        header = struct.pack(">IIBBBBB", self.width, self.height, 8, 2, 0, 0, 0)
        return (
            b"\x89PNG\r\n\x1a\n"
            + chunk(b"IHDR", header)
            + chunk(b"tEXt", b"Software\x00doc/plot_compensation.py")
            + chunk(b"IDAT", zlib.compress(rows, 9))
            + chunk(b"IEND", b"")
        )


def number(text, name, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"row {line}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"row {line}: {name} is {text}")
    return value


def read(path):
    """The rows of the sweep as (corner, rc_gm6, cc_ratio, bench PM, model PM or None)."""
    with open(path, newline="", encoding="utf-8") as file:
        lines = [line for line in file if not line.startswith("#") and line.strip()]
    reader = csv.DictReader(lines)
    wanted = ["corner", "rc_gm6", "cc_ratio", "bench_pm_deg", "model_pm_deg"]
    missing = [name for name in wanted if name not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for line, row in enumerate(reader, start=1):
        if None in row or None in row.values():
            raise ValueError(f"row {line}: the row does not hold one field per column")
        model = row["model_pm_deg"].strip()
        rows.append((
            row["corner"].strip(),
            number(row["rc_gm6"], "rc_gm6", line),
            number(row["cc_ratio"], "cc_ratio", line),
            number(row["bench_pm_deg"], "bench_pm_deg", line),
            number(model, "model_pm_deg", line) if model else None,
        ))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def draw(rows):
    corners = list(dict.fromkeys(row[0] for row in rows))
    ratios = sorted({row[2] for row in rows})
    canvas = Canvas(PANEL_WIDTH * len(corners), HEIGHT)

    # axes' ranges
    values = [row[3] for row in rows] + [row[4] for row in rows if row[4] is not None] + [FLOOR_DEG]
    low = 10 * math.floor(min(values) / 10)
    high = 10 * math.ceil(max(values) / 10)
    if high == low:
        high = low + 10
    x_high = max(1, math.ceil(max(row[1] for row in rows)))
    y_step = 10 if high - low <= 100 else 20

    for panel, corner in enumerate(corners):
        origin = panel * PANEL_WIDTH
        left, right = origin + LEFT, origin + PANEL_WIDTH - RIGHT

        def x_at(value):
            return round(left + (right - left) * value / x_high)

        def y_at(value):
            return round(BOTTOM - (BOTTOM - TOP) * (value - low) / (high - low))

        # grid and ticks
        for tick in range(0, x_high + 1):
            canvas.line((x_at(tick), TOP), (x_at(tick), BOTTOM), GRID)
            label = str(tick)
            canvas.text(x_at(tick) - len(label) * GLYPH_STEP // 2, BOTTOM + 8, label)
        for tick in range(low, high + 1, y_step):
            canvas.line((left, y_at(tick)), (right, y_at(tick)), GRID)
            label = str(tick)
            canvas.text(left - 8 - len(label) * GLYPH_STEP, y_at(tick) - 7, label)
        canvas.line((left, TOP), (left, BOTTOM), BLACK, 2)
        canvas.line((left, BOTTOM), (right, BOTTOM), BLACK, 2)
        canvas.line((left, y_at(FLOOR_DEG)), (right, y_at(FLOOR_DEG)), FLOOR, 2)
        canvas.line((x_at(ZERO_AT_INFINITY), TOP), (x_at(ZERO_AT_INFINITY), BOTTOM), ZERO, 1, dash=3)
        canvas.text(left + 6, TOP - 28, f"{corner}  PM (deg)")
        canvas.text(right - 6 * GLYPH_STEP, BOTTOM + 30, "Rc·gm6")

        # one line per Cc, the bench solid and the model dashed
        for k, ratio in enumerate(ratios):
            colour = COLOURS[k % len(COLOURS)]
            points = sorted((row[1], row[3], row[4]) for row in rows if row[0] == corner and row[2] == ratio)
            bench = [(x_at(x), y_at(pm)) for x, pm, _ in points]
            model = [(x_at(x), y_at(pm)) for x, _, pm in points if pm is not None]
            for start, end in zip(bench, bench[1:]):
                canvas.line(start, end, colour, 2)
            for start, end in zip(model, model[1:]):
                canvas.line(start, end, colour, 1, dash=5)
            for x, y in bench:
                canvas.dot(x - 2, y - 2, colour, 5)

    # legend
    x = LEFT
    for k, ratio in enumerate(ratios):
        colour = COLOURS[k % len(COLOURS)]
        canvas.line((x, HEIGHT - 40), (x + 24, HEIGHT - 40), colour, 3)
        label = f"Cc {ratio:g}x"
        canvas.text(x + 30, HEIGHT - 47, label)
        x += 30 + len(label) * GLYPH_STEP + 24
    y = HEIGHT - 18
    canvas.line((LEFT, y), (LEFT + 24, y), BLACK, 2)
    canvas.text(LEFT + 30, y - 7, "bench")
    canvas.line((LEFT + 120, y), (LEFT + 144, y), BLACK, 1, dash=5)
    canvas.text(LEFT + 150, y - 7, "model")
    canvas.line((LEFT + 240, y), (LEFT + 264, y), FLOOR, 2)
    canvas.text(LEFT + 270, y - 7, f"floor {FLOOR_DEG:g}")
    canvas.line((LEFT + 400, y), (LEFT + 424, y), ZERO, 1, dash=3)
    canvas.text(LEFT + 430, y - 7, "zero at infinity")
    return canvas


def main(arguments):
    source = arguments[1] if len(arguments) > 1 else "doc/compensation_sweep.csv"
    target = arguments[2] if len(arguments) > 2 else "doc/compensation_sweep.png"
    try:
        rows = read(source)
    except (OSError, ValueError, csv.Error) as error:
        sys.exit(f"plot_compensation: {error}")
    image = draw(rows).png()
    with open(target, "wb") as file:
        file.write(image)
    print(f"plot_compensation: {len(rows)} points, {target}")


if __name__ == "__main__":
    main(sys.argv)
