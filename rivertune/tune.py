"""Tuning bench: coverage, overlap and edge power of both bands at one corner."""

import sys

from rivertune import measure, runner

BANDS = {"low": (0, (24.25e9, 27.5e9)), "high": (1, (37.0e9, 40.0e9))}
VTUNE = (0.2, 0.9)
CODES = range(8)
DEFAULT_BIAS = 4


def band_figures(simulate, name, band, edges, bias):
    """Coverage, overlap and the smaller edge power of one band."""
    table = {}
    for code in CODES:
        ends = [simulate(band=band, bank=code, biascode=bias, vt=vtune) for vtune in VTUNE]
        table[code] = tuple(zip(VTUNE, (frequency for frequency, _ in ends)))
        print(f"# {name} code {code}: {ends[0][0] / 1e9:.3f} to {ends[1][0] / 1e9:.3f} GHz", flush=True)
    bottom, top, overlap = measure.coverage({code: (low[1], high[1]) for code, (low, high) in table.items()})
    powers = []
    for edge in edges:
        try:
            code, guess = measure.edge_setting(table, edge)
        except measure.MeasureError:
            # the coverage rows already fail here, so the power is taken at the nearest end
            code, guess = min(((code, vtune) for code, ends in table.items() for vtune, _ in ends),
                              key=lambda pair: abs(dict(table[pair[0]])[pair[1]] - edge))
            print(f"# {name} edge {edge / 1e9:g} GHz is not reached; its power is taken at the nearest end", flush=True)
        amplitudes = {}

        def at(vtune, code=code):
            frequency, amplitude = simulate(band=band, bank=code, biascode=bias, vt=f"{vtune:.4f}")
            amplitudes[vtune] = amplitude
            return frequency

        vtune, found = measure.secant_search(at, edge, VTUNE[0], VTUNE[1], guess, 0.001 * edge, 3)
        powers.append(measure.dbm(amplitudes[vtune]))
        print(f"# {name} edge {edge / 1e9:g} GHz: code {code}, Vtune {vtune:.3f} V, {found / 1e9:.3f} GHz, "
              f"{powers[-1]:.2f} dBm", flush=True)
    return {f"{name}_bottom_ghz": bottom / 1e9, f"{name}_top_ghz": top / 1e9, f"{name}_overlap_pct": overlap,
            f"{name}_pout_dbm": min(powers)}


def main():
    try:
        where = runner.environment()
        run = runner.Runner(where["header"], where["netlist"], where["folder"])
        print(f"# bias code {DEFAULT_BIAS} in both bands: the production trim is not built yet")
        figures = {}
        for name, (band, edges) in BANDS.items():
            figures |= band_figures(run.tone, name, band, edges, DEFAULT_BIAS)
    except (runner.SimulationError, measure.MeasureError) as error:
        print(f"error: tune: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
