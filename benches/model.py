import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eisfir import model  # noqa: E402
from eisfir.wave import run_command  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise model.ModelError("SIGNOFF_DIR is not a folder")

    parameters = model.characterise(folder)
    for line in model.printed(parameters):
        print(line)

    rejection, worst, _ = model.sweep(parameters, folder, parameter_file=folder / "model_parameters.txt")
    print(f"worst_frequency_khz = {worst / 1e3:.1f}")
    print(f"rejection_db = {rejection:.2f}")
    return 0


if __name__ == "__main__":
    run_command(main)
