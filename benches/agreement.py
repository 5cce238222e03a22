import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eisfir import agreement
from eisfir.wave import run_command


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise agreement.AgreementError(f"{name} is not set; run this bench through signoff")
    return value


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vddd = float(environment("SIGNOFF_VDDD"))

    # transistors
    transistor_cpu = agreement.simulate(agreement.DECK, folder / "transistors", header, netlist)
    transistor_db = agreement.transistor_rejection(folder / "transistors" / "wave.txt", vddd)
    print(f"transistor_rejection_100k_db = {transistor_db:.2f}", flush=True)
    print(f"transistor_cpu_s = {transistor_cpu:.0f}", flush=True)

    # model
    start = cpu_seconds()
    model_db = agreement.model_rejection(folder / "model")
    print(f"model_rejection_100k_db = {model_db:.2f}")
    print(f"model_cpu_s = {cpu_seconds() - start:.0f}")

    delta, signed = agreement.difference(model_db, transistor_db)
    print(f"model_minus_transistor_100k_db = {signed:.2f}")
    print(f"delta_100k_db = {delta:.2f}")
    return 0


if __name__ == "__main__":
    run_command(main)
