# ---------------------------------------------------------------------------
# drift_post.py: ring drift against the span left after band search
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from ring_post import MeasureError, frequency, read_run  # noqa: E402

TEMPERATURES = ("-40", "27", "125")
SUPPLIES = ("0.95", "1", "1.05")


def span_left_pct(low, mid, high, neighbours):
    """Room on the tighter side of vmid once the band search has ended.

    The search keeps the band whose vmid frequency is nearer the target, so
    the target can sit half of the larger step to a neighbour away from mid.
    """
    if not low < mid < high:
        raise MeasureError("band does not tune upwards across the usable range")
    if not neighbours:
        raise MeasureError("no neighbouring band")
    step = max(abs(mid - other) for other in neighbours)
    side = min(high - mid, mid - low)
    return 100 * (side - step / 2) / mid


def drift_pct(frequencies, reference):
    """Full spread of the swept frequencies, as a share of the reference."""
    if len(frequencies) < 2 or reference <= 0:
        raise MeasureError("drift needs two runs or more and a positive reference")
    return 100 * (max(frequencies) - min(frequencies)) / reference


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    def measure(name):
        time, signal, _ = read_run(folder / name)
        return frequency(time, signal)

    low, mid, high = (measure(f"drift_span_{point}.data") for point in ("low", "mid", "high"))
    neighbours = [measure(f"drift_neighbour_b{band}.data") for band in (6, 8)]
    swept = [measure(f"drift_t{t}_s{s}.data") for t in TEMPERATURES for s in SUPPLIES]
    span = span_left_pct(low, mid, high, neighbours)
    drift = drift_pct(swept, mid)
    print(f"span_left_pct = {span:.4g}")
    print(f"drift_pct = {drift:.4g}")
    print(f"margin_pct = {span - drift:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"drift_post: {error}", file=sys.stderr)
        sys.exit(1)
