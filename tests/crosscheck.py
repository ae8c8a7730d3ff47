# ==============================================================================
# crosscheck.py        two-port figures against scikit-rf
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy
import skrf

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ROOT / "tcl" / "twoport" / "figures.tcl"
TOLERANCE = 1e-6

READABLE = ["symmetric_half", "real_gain4", "notes_800mhz", "tangent_8r33",
            "worst_first", "worst_last", "bw_lna_tt"]
UNREADABLE = ["garbled", "short_record", "empty"]


def tcl_figures(path):
    run = subprocess.run(["tclsh", str(FIGURES), str(path)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        return None
    return numpy.array([[float(x) for x in line.split()]
                        for line in run.stdout.splitlines()])


def skrf_figures(path):
    network = skrf.Network(str(path))
    s = network.s
    delta = numpy.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    msg_db = 10 * numpy.log10(network.max_stable_gain)
    return numpy.column_stack([network.f, network.stability, delta, msg_db])


def main():
    failures = 0

    # readable files agree point by point
    for name in READABLE:
        path = ROOT / "tests" / "cases" / f"{name}.s2p"
        ours = tcl_figures(path)
        try:
            theirs = skrf_figures(path)
        except Exception as error:
            print(f"FAIL {name}: scikit-rf could not read it ({error})")
            failures += 1
            continue
        if ours is None or ours.shape != theirs.shape:
            print(f"FAIL {name}: the Tcl package gave no figures or a different count")
            failures += 1
            continue
        error = numpy.max(numpy.abs(ours - theirs) / numpy.maximum(numpy.abs(theirs), 1e-300))
        verdict = "ok  " if error <= TOLERANCE else "FAIL"
        failures += error > TOLERANCE
        print(f"{verdict} {name}: {len(ours)} points, largest relative difference {error:.2e}")

    # unreadable files fail in both
    for name in UNREADABLE:
        path = ROOT / "tests" / "cases" / f"{name}.s2p"
        ours = tcl_figures(path)
        try:
            skrf.Network(str(path))
            theirs_failed = False
        except Exception:
            theirs_failed = True
        verdict = "ok  " if ours is None and theirs_failed else "FAIL"
        failures += verdict == "FAIL"
        print(f"{verdict} {name}: Tcl {'refused' if ours is None else 'read'} it, "
              f"scikit-rf {'refused' if theirs_failed else 'read'} it")

    print(f"crosscheck: {failures} failure(s), scikit-rf {skrf.__version__}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
