import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, distortion_dbc, fail, least_headroom, read_columns, read_headroom,
                     read_waveform)

PERIODS = 10

folder = os.environ.get("SIGNOFF_DIR", ".")
try:
    time, output = read_waveform(os.path.join(folder, "hd3_output.txt"))
    frequency = read_columns(os.path.join(folder, "hd3_tone.txt"), 2)[0, 1]
    hd3 = distortion_dbc(time, output, frequency, PERIODS)
    margin, device = least_headroom(read_headroom(os.path.join(folder, "hd3_headroom.txt"), PERIODS))
except MeasureError as error:
    fail(str(error))
print(f"hd3_dbc = {hd3:.2f}")
print(f"least headroom at {device}")
print(f"headroom_mv = {margin * 1e3:.1f}")
