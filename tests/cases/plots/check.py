"""Known answers of doc/plots.py on the case that make_case.py writes, and
its errors on a missing or garbled file.

usage: python3 tests/cases/plots/check.py WORK_FOLDER
"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PROJECT = HERE.parents[2]
sys.path.insert(0, str(PROJECT / "doc"))
import plots  # noqa: E402

FIGURES = ["tot_width.png", "dac_code.png", "delay_walk.png", "noise.png",
           "calibration.png", "recovery.png"]
misses = []


def check(name, condition):
    print(("ok   " if condition else "MISS ") + name)
    if not condition:
        misses.append(name)


def draw(case, out, *extra):
    return subprocess.run([sys.executable, str(PROJECT / "doc" / "plots.py"), "--corners", "tt",
                           "--out", str(out), *extra, str(case)],
                          capture_output=True, text=True)


def fresh(work, name):
    case = work / name
    shutil.rmtree(case, ignore_errors=True)
    subprocess.run([sys.executable, str(HERE / "make_case.py"), str(case)], check=True)
    return case


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: check.py WORK_FOLDER")
    work = Path(sys.argv[1]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    case = fresh(work, "case")
    roots = [case]

    # crossings, both directions
    times = np.array([0.0, 1.0, 2.0])
    check("rising crossing", plots.crossing(times, np.array([0.0, 1.0, 0.0]), 0.25, "rise") == 0.25)
    check("falling crossing", plots.crossing(times, np.array([0.0, 1.0, 0.0]), 0.25, "fall") == 1.75)
    check("no crossing after start",
          plots.crossing(times, np.array([0.0, 1.0, 0.0]), 0.25, "rise", 0.5) is None)

    # delay and walk
    run = plots.corner_folder(roots, "tot", "tt")
    drop, bench_delay = plots.threshold_drop(plots.corner_folder(roots, "delay", "tt"))
    check("threshold 1 mV below rest", abs(drop - 1e-3) < 1e-9)
    one = plots.edges(run, 1, drop, 0.9)
    ten = plots.edges(run, 10, drop, 0.9)
    check("delay 4.0 ns at 1 PE", abs((one[1] - one[0]) - 4.0e-9) < 1e-12)
    check("delay 3.0 ns at 10 PE", abs((ten[1] - ten[0]) - 3.0e-9) < 1e-12)
    check("walk 5.5 ns", abs((one[1] - ten[1]) - 5.5e-9) < 1e-12)

    # dnl around the high code
    idac, dnl, inl = plots.dac_codes(plots.corner_folder(roots, "dac", "tt"))
    check("dnl +0.25 into code 32 and -0.25 out of it",
          abs(dnl[31] - 0.25) < 1e-9 and abs(dnl[32] + 0.25) < 1e-9
          and np.all(np.abs(np.delete(dnl, [31, 32])) < 1e-9))

    # noise integrals
    frequency = np.logspace(4, 8, 41)
    flat = plots.noise_power(frequency, np.full(41, 2.0))
    check("flat density", abs(flat[-1] / (2.0 * (1e8 - 1e4)) - 1) < 1e-9)
    falling = plots.noise_power(frequency, 3.0e4 / frequency)
    check("1/f density", abs(falling[-1] / (3.0e4 * np.log(1e4)) - 1) < 1e-9)

    # the whole script
    out = work / "out"
    shutil.rmtree(out, ignore_errors=True)
    result = draw(case, out, "--model", str(work / "absent.csv"))
    check("all curves drawn", result.returncode == 0
          and all((out / name).is_file() for name in FIGURES))
    check("each curve under 150 kB", all((out / name).is_file()
                                          and (out / name).stat().st_size < 150e3
                                          for name in FIGURES))
    check("noise ends at 9.9995%", "integrates to 9.999" in result.stdout)

    model = work / "model.csv"
    model.write_text("pe,model_tot_ns,transistor_tot_ns\n1,11.5,12.0\n10,51.0,\n100,150.0,\n")
    check("model record drawn", draw(case, out, "--model", str(model)).returncode == 0)
    model.write_text("pe,model_tot_ns\n1,11.5\n10,fifty\n")
    result = draw(case, out, "--model", str(model))
    check("garbled model record fails", result.returncode != 0 and "model.csv" in result.stderr)

    # a missing or garbled file names itself
    for name, spoil in (("noise_din.txt", lambda path: path.unlink()),
                        ("dac_codes.txt", lambda path: path.write_text("0 1 2\n1 2 3\n")),
                        ("tot_10pe.txt", lambda path: path.unlink()),
                        ("search.txt", lambda path: path.write_text("0 x\n"))):
        spoiled = fresh(work, "spoiled")
        spoil(next(spoiled.rglob(name)))
        shutil.rmtree(work / "spoiled_out", ignore_errors=True)
        result = draw(spoiled, work / "spoiled_out")
        check(f"{name} spoiled fails and writes nothing", result.returncode != 0
              and name in result.stderr and not list((work / "spoiled_out").glob("*.png")))

    result = draw(case, work / "none_out", "--corners", "tt,ss_cold")
    check("missing corner fails", result.returncode != 0 and "ss_cold" in result.stderr)

    print(f"{len(misses)} missed" + (": " + ", ".join(misses) if misses else ""))
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
