"""Detector block figures: time amplifier transfer and gain codes, preset settling."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import detector_cp  # noqa: E402
import detector_ta  # noqa: E402
import pllmeas  # noqa: E402


def main():
    workdir = pllmeas.signoff_paths()[2]
    figures = {}
    for part, measure in (("ta", detector_ta.measure), ("preset", detector_cp.measure)):
        folder = os.path.join(workdir, part)
        os.makedirs(folder, exist_ok=True)
        for name, value in measure(folder).items():
            if name == "power_mw":
                name = f"{part}_power_mw"
            if name in figures:
                raise pllmeas.BenchError(f"figure {name} comes from two parts")
            figures[name] = value
    for name, value in figures.items():
        pllmeas.emit(name, value)


if __name__ == "__main__":
    pllmeas.main(main)
