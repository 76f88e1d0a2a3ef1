"""Phase noise at 1 MHz offset: a Leeson estimate from .noise (labelled an estimate).

Usage: python3 -m meas.pnoise DIR --tau-ns T --temp-c C

Reads, from the pnoise bench's run folder DIR:
  pn_v0.775.dat, pn_v0.8.dat, pn_v0.825.dat   tank records (time, v(outp), v(outn))
  pn_noise_g0..g3.dat   noise spectral density (V/sqrt(Hz)) of each varactor
                        gate against its tap, one tank side, at 1 MHz
  pn_noise_t1..t3.dat   the same for each ladder tap

Terms, each printed in dBc/Hz at fm = 1 MHz; the figure pn_1mhz_dbc is their
power sum:
  tank   Leeson, L = (2 F k T / P_s) (f0 / (2 Q fm))^2, with P_s = A_d^2 / (2 R_p)
         the power in the tank (A_d: differential amplitude, taken from the
         record), R_p = Q w0 L the inductor's parallel loss and Q = 12 (the
         inductor model's; the other losses of the tank are not counted, so
         this term is optimistic), and F = 2 for the active devices (an
         assumed figure, not simulated).
  gates  FM through the varactor gates: only the common part of the two
         sides' independent gate noise moves the frequency, so
         S_f = Kvco^2 S_g / 2 and L = S_f / (2 fm^2). S_g is taken as the
         largest of the four segments' (each segment's share of Kvco is not
         resolved), which bounds the sum of the four terms from above.
  taps   FM through the ladder taps (ladder resistors and the mirror's ladder
         leg), common to both sides: L = Kvco^2 S_t / (2 fm^2), S_t the
         largest tap's, again a bound.
Kvco is the finite difference of the settled frequency over Vctrl 0.775 to
0.825 V; f0 and the amplitude are those at 0.8 V.
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import cli
from .core import tank_point
from .wave import MeasError, read_wrdata

K_BOLTZMANN = 1.380649e-23
FM = 1e6
L_DIFF = 2e-9          # the inductor model: 2 nH differential
Q_IND = 12.0           # its Q at 2.4 GHz
F_NOISE = 2.0          # assumed noise factor of the core
VCTRL = (0.775, 0.8, 0.825)


def noise_density(path: Path) -> float:
    """The one value of a wrdata file of onoise_spectrum at 1 MHz (V/sqrt(Hz)).

    The file must hold the header ``frequency onoise_spectrum`` (wr_vecnames)
    and one whole row at 1 MHz with a finite positive density.
    """
    try:
        text = path.read_text()
    except OSError as e:
        raise MeasError(f"{path}: cannot read: {e.strerror}") from None
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise MeasError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasError(f"{path}: last row has no end of line (file cut while written?)")
    if [c.lower() for c in lines[0]] != ["frequency", "onoise_spectrum"]:
        raise MeasError(f"{path}: header is '{' '.join(lines[0])}', expected 'frequency"
                        f" onoise_spectrum' (set wr_vecnames; write onoise_spectrum)")
    rows = []
    for ln in lines[1:]:
        try:
            rows.append([float(x) for x in ln])
        except ValueError:
            raise MeasError(f"{path}: unparsed line: {' '.join(ln)}") from None
    if len(rows) != 1 or len(rows[0]) != 2:
        raise MeasError(f"{path}: expected one row of frequency and density, found"
                        f" {len(rows)} rows")
    f, v = rows[0]
    if not (abs(f - FM) < 1e-3 * FM and math.isfinite(v) and v > 0):
        raise MeasError(f"{path}: not a positive density at 1 MHz: {f:g} Hz, {v:g}")
    return v


def main(argv=None):
    def body(argv):
        ap = cli.parser("meas.pnoise", __doc__)
        ap.add_argument("dir", type=cli.directory)
        ap.add_argument("--tau-ns", type=cli.positive, required=True)
        ap.add_argument("--temp-c", type=float, required=True, help="the run's temperature, Celsius")
        a = ap.parse_args(argv)
        pts = {}
        for v in VCTRL:
            p = a.dir / f"pn_v{v:g}.dat"
            pts[v] = tank_point(read_wrdata(p, ["v(outp)", "v(outn)"]), a.tau_ns * 1e-9, what=str(p))
        f0 = pts[0.8].f
        kvco = abs(pts[0.775].f - pts[0.825].f) / (VCTRL[2] - VCTRL[0])
        amp_d = 2 * pts[0.8].amp          # differential amplitude from the per-side one
        temp_k = a.temp_c + 273.15
        w0 = 2 * math.pi * f0
        r_p = Q_IND * w0 * L_DIFF
        p_s = amp_d ** 2 / (2 * r_p)
        tank = (2 * F_NOISE * K_BOLTZMANN * temp_k / p_s) * (f0 / (2 * Q_IND * FM)) ** 2
        s_g = max(noise_density(a.dir / f"pn_noise_g{k}.dat") for k in range(4)) ** 2
        s_t = max(noise_density(a.dir / f"pn_noise_t{k}.dat") for k in range(1, 4)) ** 2
        gates = kvco ** 2 * s_g / 2 / (2 * FM ** 2)
        taps = kvco ** 2 * s_t / (2 * FM ** 2)
        db = lambda x: 10 * math.log10(x)
        total = tank + gates + taps
        cli.table(["phase noise at 1 MHz: an ESTIMATE (Leeson with assumed F and tank Q; FM terms bounded)",
                   f" f0 {f0 / 1e9:.4f} GHz, Kvco {kvco / 1e6:.1f} MHz/V, amplitude {amp_d:.3f} V differential",
                   f" tank  {db(tank):7.1f} dBc/Hz",
                   f" gates {db(gates):7.1f} dBc/Hz  (largest gate noise {math.sqrt(s_g) * 1e9:.2f} nV/rtHz)",
                   f" taps  {db(taps):7.1f} dBc/Hz  (largest tap noise {math.sqrt(s_t) * 1e9:.2f} nV/rtHz)",
                   f" sum   {db(total):7.1f} dBc/Hz"])
        return [("pn_tank_dbc", db(tank)), ("pn_gates_dbc", db(gates)), ("pn_taps_dbc", db(taps)),
                ("pn_f0_ghz", f0 / 1e9), ("pn_1mhz_dbc", db(total))]
    return cli.run("meas.pnoise", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
