import argparse
import math
import sys

import numpy as np
from scipy.optimize import least_squares

KEYWORDS = ("residual", "jacobian", "codes", "lower", "upper")
BANKS = 3
TOLERANCE = 1e-12


class InputError(Exception):
    pass


def parse_numbers(fields, what):
    values = []
    for text in fields:
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"cannot parse {what}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{what} holds {text!r}, not a finite number")
        values.append(value)
    return values


def read_problem(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise InputError(f"{path}: cannot read the problem file: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: the problem file is not text") from None
    found = {keyword: [] for keyword in KEYWORDS}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        keyword = fields[0]
        if keyword not in found:
            raise InputError(f"{path}:{number}: cannot parse the line, {keyword!r} is not one of {', '.join(KEYWORDS)}")
        if not fields[1:]:
            raise InputError(f"{path}:{number}: cannot parse the line, {keyword} has no values")
        try:
            found[keyword].append(parse_numbers(fields[1:], keyword))
        except InputError as problem:
            raise InputError(f"{path}:{number}: {problem}") from None

    # counts of lines and values
    for keyword in ("residual", "codes", "lower", "upper"):
        if len(found[keyword]) != 1:
            raise InputError(f"{path}: {len(found[keyword])} {keyword} lines, expected 1")
    residual = np.array(found["residual"][0])
    rows = found["jacobian"]
    if len(rows) != len(residual):
        raise InputError(f"{path}: {len(rows)} jacobian rows for {len(residual)} residual entries")
    for index, row in enumerate(rows, 1):
        if len(row) != BANKS:
            raise InputError(f"{path}: jacobian row {index} has {len(row)} columns, expected {BANKS}")
    for keyword in ("codes", "lower", "upper"):
        if len(found[keyword][0]) != BANKS:
            raise InputError(f"{path}: {keyword} has {len(found[keyword][0])} values, expected {BANKS}")
    codes, lower, upper = (np.array(found[keyword][0]) for keyword in ("codes", "lower", "upper"))
    if np.any(lower >= upper):
        raise InputError(f"{path}: the lower bounds {lower.tolist()} are not below the upper bounds {upper.tolist()}")
    if np.any(codes < lower) or np.any(codes > upper):
        raise InputError(f"{path}: the codes {codes.tolist()} are outside the bounds")
    return residual, np.array(rows), codes, lower, upper


def solve(residual, jacobian, codes, lower, upper):
    result = least_squares(lambda x: residual + jacobian @ (x - codes), codes, jac=lambda x: jacobian,
                           bounds=(lower, upper), method="trf", ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE)
    if result.status <= 0:
        raise InputError(f"least_squares stopped without converging: {result.message}")
    continuous = np.clip(result.x, lower, upper)
    return np.floor(continuous + 0.5).astype(int), continuous


def main(arguments):
    parser = argparse.ArgumentParser(prog="trim_scipy",
                                     description="Solve the linear trim problem within the code bounds.")
    parser.add_argument("problem", help="problem file written by trim_solver::write_problem")
    options = parser.parse_args(arguments)
    try:
        problem = read_problem(options.problem)
        codes, continuous = solve(*problem)
    except InputError as failure:
        print(f"trim_scipy: {failure}", file=sys.stderr)
        return 2
    print("codes = " + " ".join(str(code) for code in codes))
    print("continuous = " + " ".join(f"{value:.6f}" for value in continuous))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
