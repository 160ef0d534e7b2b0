"""Supply rejection at 100 kHz from the psrr testbench's tone.

The deck writes psrr_tone.txt into its run folder with
    wrdata psrr_tone.txt v(vin) v(vout)
after a transient with a 20 mV tone at 100 kHz on VIN. The rejection is
taken over the last five whole periods, so the deck must run long enough
for the output to settle before them.
"""

import sys

from .measure import psrr_db
from .post import run
from .wrdata import read_real

TONE_FILE = "psrr_tone.txt"
TONE_FREQUENCY = 100e3
TONE_PERIODS = 5


def measure(folder):
    time, (vin, vout) = read_real(folder / TONE_FILE, 2)
    return {"tone_100k_db": psrr_db(time, vin, vout, TONE_FREQUENCY, TONE_PERIODS)}


if __name__ == "__main__":
    sys.exit(run("post_psrr", measure))
