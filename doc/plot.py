"""Line and point plots for the datasheet."""

from __future__ import annotations

import math
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from xml.sax.saxutils import escape

COLORS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf")


def ticks(lo: float, hi: float, n: int = 6) -> list[float]:
    """Round tick values covering lo..hi, about n of them."""
    if not (math.isfinite(lo) and math.isfinite(hi)) or hi <= lo:
        raise ValueError(f"axis range {lo!r}..{hi!r} is not a range")
    raw = (hi - lo) / n
    mag = 10 ** math.floor(math.log10(raw))
    step = min((m * mag for m in (1, 2, 2.5, 5, 10) if m * mag >= raw), default=10 * mag)
    first = math.ceil(lo / step - 1e-9) * step
    out, k = [], 0
    while first + k * step <= hi + 1e-9 * step:
        out.append(round(first + k * step, 12))
        k += 1
    return out


def label(x: float) -> str:
    return f"{x:.6g}"


@dataclass
class Series:
    xs: list[float]
    ys: list[float]
    color: str
    name: str
    line: bool
    marker: bool


@dataclass
class Figure:
    title: str
    xlabel: str
    ylabel: str
    width: int = 560
    height: int = 340
    xlim: tuple[float, float] | None = None
    ylim: tuple[float, float] | None = None
    series: list[Series] = field(default_factory=list)
    hlines: list[tuple[float, str, str]] = field(default_factory=list)
    note: str = ""  # a small line under the plot: the run its figures come from

    def add(self, xs, ys, name: str, line: bool = True, marker: bool = True,
            color: str | None = None) -> None:
        xs, ys = [float(x) for x in xs], [float(y) for y in ys]
        if len(xs) != len(ys) or not xs:
            raise ValueError(f"series {name!r}: {len(xs)} x values against {len(ys)} y values")
        if not all(math.isfinite(v) for v in xs + ys):
            raise ValueError(f"series {name!r} holds a value that is not a number")
        self.series.append(Series(xs, ys, color or COLORS[len(self.series) % len(COLORS)],
                                  name, line, marker))

    def hline(self, y: float, name: str, color: str = "#777777") -> None:
        self.hlines.append((float(y), name, color))

    def _range(self, values: list[float], lim) -> tuple[float, float]:
        if lim:
            return lim
        lo, hi = min(values), max(values)
        pad = (hi - lo) * 0.06 or abs(hi) * 0.05 or 1.0
        return lo - pad, hi + pad

    def svg(self) -> str:
        if not self.series:
            raise ValueError(f"figure {self.title!r} has nothing to draw")
        x0, x1 = self._range([x for s in self.series for x in s.xs], self.xlim)
        ys = [y for s in self.series for y in s.ys] + [h[0] for h in self.hlines]
        y0, y1 = self._range(ys, self.ylim)
        height = self.height + (16 if self.note else 0)
        left, right, top, bottom = 70, self.width - 150, 42, self.height - 45

        def px(x):
            return left + (x - x0) / (x1 - x0) * (right - left)

        def py(y):
            return bottom - (y - y0) / (y1 - y0) * (bottom - top)

        out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{self.width}" '
               f'height="{height}" viewBox="0 0 {self.width} {height}">',
               f'<rect width="{self.width}" height="{height}" fill="white"/>']

        def seg(xa, ya, xb, yb, color, w=1.0):
            # a segment as a thin filled quadrilateral: ImageMagick's own renderer takes a
            # line's colour from its fill and ignores its width
            length = math.hypot(xb - xa, yb - ya)
            if length == 0:
                return
            nx, ny = -(yb - ya) / length * w / 2, (xb - xa) / length * w / 2
            pts = ((xa + nx, ya + ny), (xb + nx, yb + ny), (xb - nx, yb - ny), (xa - nx, ya - ny))
            out.append('<polygon points="' + " ".join(f"{x:.2f},{y:.2f}" for x, y in pts)
                       + f'" fill="{color}"/>')

        def text(x, y, s, anchor="middle", size=11):
            out.append(f'<text x="{x:.1f}" y="{y:.1f}" font-family="DejaVu Sans" '
                       f'font-size="{size}" text-anchor="{anchor}">{escape(s)}</text>')

        for t in ticks(x0, x1):
            seg(px(t), bottom, px(t), top, "#e5e5e5")
            seg(px(t), bottom, px(t), bottom + 4, "black")
            text(px(t), bottom + 16, label(t))
        for t in ticks(y0, y1):
            seg(left, py(t), right, py(t), "#e5e5e5")
            seg(left - 4, py(t), left, py(t), "black")
            text(left - 7, py(t) + 4, label(t), anchor="end")
        seg(left, bottom, right, bottom, "black")
        seg(left, bottom, left, top, "black")
        seg(right, bottom, right, top, "black")
        seg(left, top, right, top, "black")
        text(self.width / 2, 18, self.title, size=12)
        text((left + right) / 2, self.height - 10, self.xlabel)
        # the y axis's label above it, level: ImageMagick's renderer drops rotated text
        text(8, top - 8, self.ylabel, anchor="start", size=10)
        if self.note:
            text(8, height - 6, self.note, anchor="start", size=9)
        for y, _, color in self.hlines:
            if y0 <= y <= y1:
                seg(left, py(y), right, py(y), color, 1.5)
        for s in self.series:
            pts = [(px(x), py(y)) for x, y in zip(s.xs, s.ys)
                   if x0 <= x <= x1 and y0 <= y <= y1]
            if s.line:
                for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
                    seg(xa, ya, xb, yb, s.color, 1.6)
            if s.marker:
                for x, y in pts:
                    out.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="2.8" fill="{s.color}"/>')
        ly = top + 6
        for name, color, line in ([(s.name, s.color, s.line) for s in self.series]
                                  + [(h[1], h[2], True) for h in self.hlines if h[1]]):
            if line:
                seg(right + 10, ly, right + 28, ly, color, 2.5)
            else:
                out.append(f'<circle cx="{right + 19}" cy="{ly}" r="2.8" fill="{color}"/>')
            text(right + 33, ly + 4, name, anchor="start", size=10)
            ly += 15
        out.append("</svg>")
        return "\n".join(out)

    def save(self, png: Path) -> None:
        """Render to PNG with ImageMagick; fails if it is missing or writes nothing."""
        magick = shutil.which("magick") or shutil.which("convert")
        if not magick:
            raise RuntimeError("ImageMagick (magick) is not installed: the plots need it")
        with tempfile.TemporaryDirectory() as tmp:
            src = Path(tmp) / "plot.svg"
            src.write_text(self.svg())
            png.unlink(missing_ok=True)
            subprocess.run([magick, str(src), "-depth", "8", str(png)], check=True,
                           capture_output=True)
        if not png.exists() or png.stat().st_size == 0:
            raise RuntimeError(f"ImageMagick wrote no {png}")
