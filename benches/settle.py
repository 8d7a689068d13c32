"""Start-up settle time"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from shivga.benchmath import Watch, WaveformError, band_width, drift, latest_settle, read_wrdata  # noqa: E402

CURRENTS = ("idd_ua", "iss_ua", "rx_drop")
CURRENT_TOLERANCE = 0.05
CM_TOLERANCE_V = 10e-3

# Every band must hold over the last 10 us of the record, and each final value
# is the mean of the last 2 us. A record shorter than 30 us is refused.
HOLD_S = 10e-6
FINAL_WINDOW_S = 2e-6
MIN_SPAN_S = 30e-6
MIN_ROWS = 200

# A slow tail can look settled against its own last value. The last 10 us
# may therefore move by no more than a fifth of each band.
DRIFT_FRACTION = 0.2

# A block that never starts sits with its outputs at GND and every current
# nearly zero, which would pass the bands. Leakage and the resistor strings
# draw a few uA even then, so the floors are set well above that.
STARTED_IDD_UA = 20.0
STARTED_RX_DROP_V = 0.05


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "startup.txt"

    # read the waveforms
    try:
        columns = read_wrdata(path, MIN_ROWS)
    except WaveformError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    missing = [name for name in ("time", "cm", *CURRENTS) if name not in columns]
    if missing:
        print(f"settle: {path} lacks {', '.join(missing)}", file=sys.stderr)
        return 1
    times = columns["time"]
    if times[-1] - times[0] < MIN_SPAN_S:
        print(f"settle: {path} spans {(times[-1] - times[0]) * 1e6:.3g} us, "
              f"at least {MIN_SPAN_S * 1e6:.3g} us are needed", file=sys.stderr)
        return 1

    # watch each current against its final value, the common mode against GND
    tail = times >= times[-1] - FINAL_WINDOW_S
    watches = [Watch(name, columns[name], float(np.mean(columns[name][tail])),
                     tolerance_rel=CURRENT_TOLERANCE) for name in CURRENTS]
    watches.append(Watch("cm", columns["cm"], 0.0, tolerance_abs=CM_TOLERANCE_V))
    for watch in watches:
        print(f"settle: {watch.name} ends at {float(np.mean(watch.values[tail])):.6g}")

    # refuse a block that stayed off
    finals = {watch.name: watch.final for watch in watches}
    if finals["idd_ua"] < STARTED_IDD_UA or finals["rx_drop"] < STARTED_RX_DROP_V:
        print(f"settle: the block did not start, idd_ua ends at {finals['idd_ua']:.4g} "
              f"and rx_drop at {finals['rx_drop']:.4g}", file=sys.stderr)
        return 1

    # refuse a record that ends while still moving
    for watch in watches:
        width = band_width(watch.final, watch.tolerance_abs, watch.tolerance_rel)
        moved = drift(times, watch.values, HOLD_S)
        if moved > DRIFT_FRACTION * width:
            print(f"settle: no settle time, {watch.name} still moves by {moved:.4g} over the last "
                  f"{HOLD_S * 1e6:.3g} us, band {width:.4g}", file=sys.stderr)
            return 1

    # take the slowest
    try:
        settled, name = latest_settle(times, watches, HOLD_S)
    except WaveformError as error:
        print(f"settle: no settle time, {error}", file=sys.stderr)
        return 1
    print(f"settle: {name} settles last")

    # the ramp starts at 0 s in the deck
    print(f"bias_settle_us = {settled * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
