# ---------------------------------------------------------------------------
# post_dac.py    trim DAC transfer, DNL and threshold
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench
from tiameas.trim import ZERO_CODE, read_codes, transfer

FAILED_LSB = 99.0


def measure(folder):
    figures = bench.log_figures(folder)
    if not bench.alive(figures):
        print("supply current under its floor", file=sys.stderr)
        bench.emit("range_mv", 0.0)
        bench.emit("dnl_lsb", FAILED_LSB)
        return
    codes = read_codes(folder / "dac_codes.dat")
    found = transfer(codes["vout_mv"])
    for name, value in found.items():
        bench.emit(name, value)
    bench.emit("thr_mv", codes["thr_mv"][ZERO_CODE])
    bench.emit("thr_lsb", codes["thr_mv"][ZERO_CODE] / found["lsb_mv"])
    bench.emit("idd_zero_ma", codes["idd_code_ma"][ZERO_CODE])


bench.main(measure)
