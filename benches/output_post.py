"""Sink headroom of the output stage bench."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

SETTLE = 16e-9


def sink_headroom(time, outputs, settle=SETTLE):
    """Least voltage across either sink after settling; each sink sits between its output and vss."""
    if time[-1] <= settle:
        raise measure.MeasureError("the record ends before the outputs have settled")
    return min(measure.window_min(time, wave, settle, time[-1]) for wave in outputs)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, wave = measure.load_wrdata(os.path.join(folder, "output.txt"), ["outp", "outn"])
    for name in ("outp", "outn"):
        low = measure.window_min(time, wave[name], SETTLE, time[-1])
        high = wave[name][time >= SETTLE].max()
        print(f"{name} from {low:.4f} to {high:.4f} V")
    print(f"sink_headroom_v = {sink_headroom(time, [wave['outp'], wave['outn']]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"output_post: error: {error}")
        sys.exit(1)
