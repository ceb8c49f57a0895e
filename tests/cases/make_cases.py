#!/usr/bin/env python3
# Generates the waveform cases in this folder with ngspice: python3 tests/cases/make_cases.py

import subprocess
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

RC_DECK = """\
rc step for the raw readers
v1 a 0 pwl(0 0 1n 0 1.1n 1.8)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 0.5n 5n
set filetype=binary
write rc_binary.raw v(a) v(b)
set filetype=ascii
write rc_ascii.raw v(a) v(b)
set wr_vecnames
wrdata rc_wrdata.txt v(a) v(b)
.endc
.end
"""

# Photons (trig at 0.5 V) at 10 ns and 35 ns, rst rising at 20 ns, rest 20 mV.
# The kicked anode re-enters the band at 23.8 ns, the stalled one stops at 0.3 V.
RESET_DECK = """\
reset cases for the reset figure
vtrig trig 0 pwl(0 0 9.95n 0 10.05n 1 12n 1 12.1n 0 34.95n 0 35.05n 1 37n 1 37.1n 0)
vrst rst 0 pwl(0 0 19.95n 0 20.05n 1.8 23n 1.8 23.1n 0)
vgood good 0 pwl(0 0.02 10n 0.02 11n 1.7 20.2n 1.7 21.2n 0.02 35n 0.02 36n 1.7)
vkick kick 0 pwl(0 0.02 10n 0.02 11n 1.7 20.2n 1.7 21.2n 0.02 23n 0.02 23.3n 0.12 24.3n 0.02
+ 35n 0.02 36n 1.7)
vstall stall 0 pwl(0 0.02 10n 0.02 11n 1.7 20.2n 1.7 21.2n 0.3 35n 0.3 36n 1.7)
.control
set num_threads=1
tran 1n 40n
set filetype=binary
write reset.raw v(trig) v(rst) v(good) v(kick) v(stall)
.endc
.end
"""


def run(deck):
    with tempfile.NamedTemporaryFile("w", suffix=".cir", delete=False) as handle:
        handle.write(deck)
    try:
        subprocess.run(["ngspice", "-b", handle.name], cwd=HERE, check=True,
                       stdout=subprocess.DEVNULL)
    finally:
        Path(handle.name).unlink()


def main():
    run(RC_DECK)
    run(RESET_DECK)

    # Broken copies for the reader's failure tests
    binary = (HERE / "rc_binary.raw").read_bytes()
    (HERE / "rc_truncated.raw").write_bytes(binary[:-100])
    header = binary.replace(b"No. Points: 67", b"No. Points: 6 7")
    assert header != binary
    (HERE / "rc_bad_header.raw").write_bytes(header)
    ascii_lines = (HERE / "rc_ascii.raw").read_text().splitlines(keepends=True)
    values = ascii_lines.index("Values:\n")
    ascii_lines[values + 6] = "\t0.0000000e+00x\n"
    (HERE / "rc_nonnumeric.raw").write_text("".join(ascii_lines))


if __name__ == "__main__":
    main()
