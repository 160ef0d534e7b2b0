"""Phase margin and crossover from the loop testbench's Tian probe.

The deck cuts the loop between node A (driver side) and node B (load side)
with a series voltage source from A to B and a current source into B, runs
two AC sweeps and writes loop_tian.txt into its run folder:
    vprobe b a dc 0 ac 1
    iprobe 0 b dc 0 ac 0
    ...
    ac dec 20 1 1g
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 20 1 1g
    wrdata loop_tian.txt ac1.v(b) ac1.i(vprobe) ac2.v(b) ac2.i(vprobe)
Each of the four complex vectors takes three columns (frequency, real,
imaginary), so every row holds 12 numbers. The sweep must start low enough
that the loop lags by less than 90 deg there.
"""

import sys

from .measure import loop_gain_tian, phase_margin
from .post import run
from .wrdata import read_complex

PROBE_FILE = "loop_tian.txt"


def measure(folder):
    frequency, (v_voltage, i_voltage, v_current, i_current) = read_complex(folder / PROBE_FILE, 4)
    loop_gain = loop_gain_tian(v_voltage, i_voltage, v_current, i_current)
    crossover, margin = phase_margin(frequency, loop_gain)
    return {"pm_deg": margin, "ugf_hz": crossover}


if __name__ == "__main__":
    sys.exit(run("post_loop", measure))
