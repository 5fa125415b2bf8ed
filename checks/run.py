import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import CheckError, Result, load  # noqa: E402
import guard_ring  # noqa: E402
import lu_b  # noqa: E402
import shield  # noqa: E402
import wide_metal  # noqa: E402


def nets(text):
    return [name for name in text.split(",") if name]


def main(argv):
    parser = argparse.ArgumentParser(prog="checks/run.py")
    parser.add_argument("--pair", type=nets, default=[],
                        help="the sense and reference nets whose pmos gates are the input pair")
    parser.add_argument("--shield", type=nets, default=[],
                        help="nets that must run on Metal3 or above over a vss plate")
    parser.add_argument("gds")
    options = parser.parse_args(argv)

    cell = os.path.splitext(os.path.basename(options.gds))[0]
    try:
        layout, top = load(options.gds)
    except CheckError as error:
        print(Result("all", "fail", str(error)).line(cell))
        return 1
    cell = top.name

    # RULES
    # A rule that stops with an error fails, whatever the error.
    results = []
    for rule, module in (("guard_ring", guard_ring), ("shield", shield),
                         ("lu_b", lu_b), ("wide_metal", wide_metal)):
        try:
            results.extend(module.check(layout, top, options))
        except CheckError as error:
            results.append(Result(rule, "fail", str(error)))
        except Exception as error:  # noqa: BLE001
            results.append(Result(rule, "fail", f"stopped: {type(error).__name__}: {error}"))

    for result in results:
        print(result.line(cell))
    return 1 if any(result.status == "fail" for result in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
