"""The datasheet's curves, from the run folder of make sweep (convert at the typical corner).

    python3 -m redvane.plots [RUN_FOLDER]
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model
from . import sequence as seq

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/redvane.sim.convert/spec/convert/typical"


def main(argv=sys.argv[1:]):
    run = Path(argv[0]) if argv else RUN
    block = np.load(run / "block_run.npz")
    results = json.loads((run / "codes.json").read_text())
    time = block["time"] - seq.half_start(1)

    # coil current, pickup and CMP over one period
    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(1e6 * time, block["coil_ma"])
    axes[0].set_ylabel("coil (mA)")
    axes[1].plot(1e6 * time, 1e3 * block["pick"])
    axes[1].set_ylabel("pickup (mV)")
    axes[2].plot(1e6 * time, block["cmp"])
    axes[2].set_ylabel("CMP (V)")
    axes[2].set_xlabel("time from a valley (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle("One excitation period after trim, typical corner, 0 uT\n"
                    "(readout core extracted, the rest schematic; make sweep)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/excitation_period.png", dpi=80)

    # code against field: the model and the whole circuit
    excitation = model.Excitation.from_waveform(block["time"], block["coil_ma"], seq.half_start(0), seq.half_start(1))
    fields = np.linspace(-100, 100, 81)
    codes = [model.code(excitation, field, results["delay_rise"], results["delay_fall"]) for field in fields]
    figure, axis = plt.subplots(figsize=(7, 4))
    axis.plot(fields, codes, label="model, from the block run")
    measured = {float(field): code for field, code in results["codes"].items()}
    axis.plot(list(measured), list(measured.values()), "o", label="whole circuit with the logic (readout core extracted)")
    axis.set_xlabel("external field (uT)")
    axis.set_ylabel("CODE")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.suptitle("First code after enable, typical corner (make sweep)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/code_against_field.png", dpi=80)
    print(f"plots drawn from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
