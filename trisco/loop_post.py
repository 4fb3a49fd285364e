"""Lock figures of a closed-loop settling run."""
import pathlib
import sys

from trisco import lockmeas
from trisco.waves import WaveError, read_wrdata

WAVES = "loop_waves.txt"

# The loop closes at the third reference edge (22.5 ns); earlier edges see the
# DCO starting up with the logic in reset, and are left out
CLOSED_AFTER = 20e-9
SIGNALS = ["tank", "ref_clk", "early"]


def closed_figures(run, edges, phase, count, decision, closed):
    """Lock figures of the cycles where the loop is closed, after keeping their table."""
    # Keep the cycle table for the plot, settled or not
    with open(pathlib.Path(run) / "cycles.txt", "w") as table:
        table.write("edge_ns phase_ps count early\n")
        for row in zip(edges[closed], phase[closed], count[closed], decision[closed]):
            table.write(f"{row[0] * 1e9:.4f} {row[1] * 1e12:.3f} {row[2]} {int(row[3])}\n")
    return lockmeas.lock_figures(phase[closed], count[closed], decision[closed])


def main(run, closed_after=CLOSED_AFTER):
    run = pathlib.Path(run)
    print(f"loop: reading {run / WAVES}", flush=True)
    try:
        time, wave = read_wrdata(run / WAVES, SIGNALS)
        vdd = float((run / "vdd.txt").read_text().split()[-1])
        edges, phase, count, decision = lockmeas.cycle_table(
            time, wave["tank"], wave["ref_clk"], wave["early"], vdd)
        figures = closed_figures(run, edges, phase, count, decision, edges > closed_after)
    except (WaveError, lockmeas.LockError, OSError, ValueError, IndexError) as error:
        print(f"loop: no lock figures: {error}", file=sys.stderr)
        return 1
    print(f"cycles = {len(phase)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
