#!/usr/bin/env python3
"""Tuning plot of the DCO: each band's fine range (codes 0 to 63) against the band code.

    python3 tb/plot_tuning.py RUN_DIR [OUT.png]

RUN_DIR is the dco_tune folder of a blocks run, holding bands.csv and locate.csv, e.g.
build/signoff/dev-dco.sim.blocks/spec/blocks/typ/dco_tune after
    signoff sim build/dev/dco.toml blocks --corner typ -D parts=dco_tune
OUT defaults to doc/plots/tuning_typ.png.  The picture is generated (it says so) and small:
stdlib and numpy only (zlib-compressed PNG, a 5x7 bitmap font), no plotting package.
"""
import csv
import os
import struct
import sys
import zlib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
W, HGT = 920, 560

# 5x7 font: each glyph is 7 rows of 5 bits, top row first
FONT = {
    " ": "00000 00000 00000 00000 00000 00000 00000",
    "0": "01110 10001 10011 10101 11001 10001 01110", "1": "00100 01100 00100 00100 00100 00100 01110",
    "2": "01110 10001 00001 00010 00100 01000 11111", "3": "11110 00001 00001 01110 00001 00001 11110",
    "4": "00010 00110 01010 10010 11111 00010 00010", "5": "11111 10000 11110 00001 00001 10001 01110",
    "6": "00110 01000 10000 11110 10001 10001 01110", "7": "11111 00001 00010 00100 01000 01000 01000",
    "8": "01110 10001 10001 01110 10001 10001 01110", "9": "01110 10001 10001 01111 00001 00010 01100",
    "A": "01110 10001 10001 11111 10001 10001 10001", "B": "11110 10001 10001 11110 10001 10001 11110",
    "C": "01110 10001 10000 10000 10000 10001 01110", "D": "11100 10010 10001 10001 10001 10010 11100",
    "E": "11111 10000 10000 11110 10000 10000 11111", "F": "11111 10000 10000 11110 10000 10000 10000",
    "G": "01110 10001 10000 10111 10001 10001 01111", "H": "10001 10001 10001 11111 10001 10001 10001",
    "I": "01110 00100 00100 00100 00100 00100 01110", "J": "00111 00010 00010 00010 00010 10010 01100",
    "K": "10001 10010 10100 11000 10100 10010 10001", "L": "10000 10000 10000 10000 10000 10000 11111",
    "M": "10001 11011 10101 10101 10001 10001 10001", "N": "10001 10001 11001 10101 10011 10001 10001",
    "O": "01110 10001 10001 10001 10001 10001 01110", "P": "11110 10001 10001 11110 10000 10000 10000",
    "Q": "01110 10001 10001 10001 10101 10010 01101", "R": "11110 10001 10001 11110 10100 10010 10001",
    "S": "01111 10000 10000 01110 00001 00001 11110", "T": "11111 00100 00100 00100 00100 00100 00100",
    "U": "10001 10001 10001 10001 10001 10001 01110", "V": "10001 10001 10001 10001 10001 01010 00100",
    "W": "10001 10001 10001 10101 10101 10101 01010", "X": "10001 10001 01010 00100 01010 10001 10001",
    "Y": "10001 10001 10001 01010 00100 00100 00100", "Z": "11111 00001 00010 00100 01000 10000 11111",
    ".": "00000 00000 00000 00000 00000 01100 01100", ",": "00000 00000 00000 00000 01100 00100 01000",
    "-": "00000 00000 00000 11111 00000 00000 00000", "+": "00000 00100 00100 11111 00100 00100 00000",
    ":": "00000 01100 01100 00000 01100 01100 00000", "/": "00001 00010 00010 00100 01000 01000 10000",
    "(": "00010 00100 01000 01000 01000 00100 00010", ")": "01000 00100 00010 00010 00010 00100 01000",
    "=": "00000 00000 11111 00000 11111 00000 00000", "_": "00000 00000 00000 00000 00000 00000 11111",
    "%": "11000 11001 00010 00100 01000 10011 00011", "'": "00100 00100 01000 00000 00000 00000 00000",
    ">": "01000 00100 00010 00001 00010 00100 01000", "<": "00010 00100 01000 10000 01000 00100 00010",
}


def text(img, x, y, s, color=(0, 0, 0), scale=1):
    """Draw s (upper-cased) with its top-left corner at (x, y)."""
    for ch in s.upper():
        g = FONT.get(ch, FONT[" "])
        for r, row in enumerate(g.split()):
            for col, bit in enumerate(row):
                if bit == "1":
                    img[y + r * scale:y + (r + 1) * scale, x + col * scale:x + (col + 1) * scale] = color
        x += 6 * scale


def hline(img, x0, x1, y, color, dash=0):
    for x in range(min(x0, x1), max(x0, x1) + 1):
        if not dash or (x // dash) % 2 == 0:
            img[y, x] = color


def vline(img, x, y0, y1, color, width=1):
    img[min(y0, y1):max(y0, y1) + 1, x - width // 2:x - width // 2 + width] = color


def png(img, path):
    h, w, _ = img.shape
    raw = b"".join(b"\x00" + img[r].tobytes() for r in range(h))

    def chunk(tag, data):
        return struct.pack(">I", len(data)) + tag + data + struct.pack(">I", zlib.crc32(tag + data) & 0xFFFFFFFF)
    with open(path, "wb") as f:
        f.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0))
                + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def panel(img, box, codes, flim, ystep, bands, loc, label):
    """One plot panel in box (x0, x1, y0, y1): bars for the bands measured, dots for locate."""
    x0, x1, y0, y1 = box
    c0, c1 = codes
    ylo, yhi = flim

    def px(code):
        return int(round(x0 + (x1 - x0) * (code - c0) / float(c1 - c0)))

    def py(ghz):
        return int(round(y1 - (y1 - y0) * (ghz - ylo) / (yhi - ylo)))

    grey, black, blue, red = (200, 200, 200), (0, 0, 0), (20, 60, 200), (200, 30, 30)
    n = int(round((yhi - ylo) / ystep))
    for i in range(n + 1):
        g = ylo + i * ystep
        hline(img, x0, x1, py(g), grey)
        text(img, x0 - 46, py(g) - 3, ("%.1f" if ystep >= 0.1 else "%.3f") % g)
    xt = 16 if c1 - c0 > 40 else 2
    for code in range(int(np.ceil(c0 / xt) * xt), c1 + 1, xt):
        vline(img, px(code), y0, y1, grey)
        text(img, px(code) - 6, y1 + 8, "%d" % code)
    hline(img, x0, x1, y0, black); hline(img, x0, x1, y1, black)
    vline(img, x0, y0, y1, black); vline(img, x1, y0, y1, black)
    for f in (3.9, 4.0, 4.1):
        if ylo <= f <= yhi:
            hline(img, x0, x1, py(f), red, dash=6)
    wid = 3 if c1 - c0 > 40 else 9
    for r in bands:
        code = int(r["code"])
        if c0 <= code <= c1:
            a, b = float(r["f_fine0_hz"]) / 1e9, float(r["f_fine63_hz"]) / 1e9
            vline(img, px(code), max(y0, min(y1, py(a))), max(y0, min(y1, py(b))), blue, width=wid)
    for r in loc:
        code = int(r["code"])
        if c0 <= code <= c1:
            x, y = px(code), py(float(r["f_fine32_hz"]) / 1e9)
            if y0 + 2 <= y <= y1 - 2:
                img[y - 2:y + 3, x - 2:x + 3] = black
    text(img, x0, y0 - 12, label)


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    run = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "docs", "plots", "tuning_typ.png")
    bands = list(csv.DictReader(open(os.path.join(run, "bands.csv"))))
    loc = list(csv.DictReader(open(os.path.join(run, "locate.csv"))))
    allf = [float(r["f_fine32_hz"]) for r in loc] + [float(r[k]) for r in bands for k in ("f_fine0_hz", "f_fine63_hz")]
    ylo, yhi = np.floor(min(allf) / 1e8) / 10, np.ceil(max(allf) / 1e8) / 10
    img = np.full((HGT, W, 3), 255, np.uint8)
    black, red = (0, 0, 0), (200, 30, 30)
    panel(img, (70, 480, 70, 470), (0, 127), (ylo, yhi), 0.1, bands, loc, "ALL BANDS (GHZ)")
    mid = min(bands, key=lambda r: abs(0.5 * (float(r["f_fine0_hz"]) + float(r["f_fine63_hz"])) - 4.0e9))
    m = int(mid["code"])
    sub = [r for r in bands if abs(int(r["code"]) - m) <= 5]
    zf = [float(r[k]) for r in sub for k in ("f_fine0_hz", "f_fine63_hz")]
    zlo, zhi = np.floor(min(zf) / 5e6) * 5e6 / 1e9, np.ceil(max(zf) / 5e6) * 5e6 / 1e9
    panel(img, (590, 880, 70, 470), (m - 5, m + 5), (zlo, zhi), 0.005, bands, loc,
          "BANDS %d-%d NEAR 4.0 GHZ (GHZ)" % (m - 5, m + 5))
    text(img, 70, 14, "DCO TUNING, TYPICAL CORNER: FINE RANGE (CODES 0-63) OF EACH BAND", black, 2)
    text(img, 70, 36, "BARS: FINE 0 TO 63 (BANDS MEASURED); DOTS: FINE 32 (EVERY 16TH BAND, 127); RED: 3.9, 4.0, 4.1 GHZ", red)
    text(img, 200, 490, "COARSE BAND CODE", black)
    text(img, 680, 490, "COARSE BAND CODE", black)
    text(img, 70, HGT - 40, "GENERATED BY TB/PLOT_TUNING.PY FROM BANDS.CSV AND LOCATE.CSV OF THE RUN", (90, 90, 90))
    text(img, 70, HGT - 26, "SIGNOFF SIM BUILD/DEV/DCO.TOML BLOCKS --CORNER TYP -D PARTS=DCO_TUNE", (90, 90, 90))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    png(img, out)
    print(out)


if __name__ == "__main__":
    main()
