"""Supply rejection from the held output of benches/psrr.sp, referred to the pixel at gain 8."""

import math
import os
import sys

sys.path.insert(0, os.getcwd())
from carmine.fit import read_columns, sine_amplitude  # noqa: E402

RIPPLE = 10e-3
FREQUENCY = 100e3
GAIN = 8
WINDOW = (48.15e-6, 53.9e-6)

folder = os.environ.get("SIGNOFF_DIR", ".")
time, value = read_columns(os.path.join(folder, "psrr_output.txt"))[:2]
inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
amplitude = sine_amplitude(time[inside], value[inside], FREQUENCY)
print(f"ripple_out_uv = {amplitude * 1e6:.6g}")
print(f"psrr_db = {20 * math.log10(GAIN * RIPPLE / amplitude):.6g}")
