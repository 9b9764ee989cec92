import math
import os
import random
import re
import sys

from . import model, trim
from .design import VREF, gain as design_gain

LOADS = ["10u", "1m", "5m"]
SUPPLIES = [2.7, 3.3, 3.6]
VIN_TRIM = 3.3
LIMIT_PCT = 1.0
SEED = 1
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class YieldError(ValueError):
    """A run or figure that the yield can't use."""


def read_figures(path):
    """{name: value} from a bench's `name = value` lines; an error line or a garbled one fails."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise YieldError(f"can't read {path}: {error}") from None
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            raise YieldError(f"{path}: not a figure: {line.strip()!r}")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise YieldError(f"{path}: {match[1]} = {match[2]!r} is no number") from None
    return found


def parameters(figures, where):
    """The part's vector (vos at each load, divider ratio error at code 16) and the loop terms."""
    try:
        vector = [figures[f"vos_{load}_mv"] * 1e-3 for load in LOADS] + [figures["beta_16"] * design_gain(16) - 1]
        loop = {"gain": figures["gain_1m"],
                "vout_bench": figures["vout_bench_1m_v"], "line": figures["line_uv_per_v"] * 1e-6,
                "ratio_spread": max(abs(figures[f"beta_{code}"] * design_gain(code) - 1 - vector[3]) for code in (0, 31))}
    except KeyError as error:
        raise YieldError(f"{where}: no figure {error}") from None
    return vector, loop


def covariance(rows):
    count, size = len(rows), len(rows[0])
    if count < 3:
        raise YieldError(f"{count} samples are too few for a spread")
    mean = [sum(row[k] for row in rows) / count for k in range(size)]
    return [[sum((row[i] - mean[i]) * (row[j] - mean[j]) for row in rows) / (count - 1) for j in range(size)]
            for i in range(size)]


def cholesky(matrix):
    size = len(matrix)
    lower = [[0.0] * size for _ in range(size)]
    for i in range(size):
        for j in range(i + 1):
            rest = matrix[i][j] - sum(lower[i][k] * lower[j][k] for k in range(j))
            if i == j:
                if rest <= 0:
                    raise YieldError("the samples' covariance is not positive definite")
                lower[i][i] = math.sqrt(rest)
            else:
                lower[i][j] = rest / lower[j][j]
    return lower


def draw(nominal, lower, rng):
    normal = [rng.gauss(0.0, 1.0) for _ in nominal]
    return [mean + sum(lower[i][k] * normal[k] for k in range(i + 1)) for i, mean in enumerate(nominal)]


# Each part gets ea input errors at 10 uA, 1 mA and 5 mA and a divider ratio error, drawn
# together from the samples' covariance about the nominal run; it is trimmed at 1 mA and 3.3 V
# by the production procedure and judged at the three loads and 2.7, 3.3 and 3.6 V.
def run(folder, count, parts):
    nominal, loop = parameters(read_figures(os.path.join(folder, "tt", "command.log")), "tt")
    names = sorted((name for name in os.listdir(folder) if re.fullmatch(r"tt_sample_\d+", name)),
                   key=lambda name: int(name.rsplit("_", 1)[1]))
    if names != [f"tt_sample_{k}" for k in range(1, count + 1)]:
        raise YieldError(f"{folder}: expected samples 1 to {count}, found {len(names)}")
    samples = [parameters(read_figures(os.path.join(folder, name, "command.log")), name) for name in names]
    rows = [vector for vector, _ in samples]
    lower = cholesky(covariance(rows))
    sigma = [math.sqrt(sum(value * value for value in row)) for row in lower]

    rng = random.Random(SEED)
    errors, out_of_range, codes = [], 0, {}
    for _ in range(parts):
        vector = draw(nominal, lower, rng)
        vos = dict(zip(LOADS, vector[:3]))
        try:
            code = model.trimmed(VREF, vos, vector[3], loop["gain"], loop["vout_bench"])
        except trim.TrimError:
            out_of_range += 1
            continue
        codes[code] = codes.get(code, 0) + 1
        errors.append(model.trimmed_error_pct(VREF, vos, vector[3], loop["gain"], loop["vout_bench"], loop["line"],
                                              SUPPLIES, VIN_TRIM))
    errors.sort()
    over = sum(error > LIMIT_PCT for error in errors)
    return {"samples": len(rows), "parts": parts, "out_of_range": out_of_range, "over_limit": over,
            "sigma_vos_mv": [1e3 * value for value in sigma[:3]], "sigma_ratio_pct": 100 * sigma[3],
            "ratio_spread_pct": 100 * max(loop["ratio_spread"] for _, loop in samples),
            "error_median_pct": errors[len(errors) // 2], "error_999_pct": errors[int(0.999 * len(errors))],
            "error_worst_pct": errors[-1], "code_low": min(codes), "code_high": max(codes)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m begin_rail.trim_yield RUNS SAMPLES PARTS", file=sys.stderr)
        return 2
    try:
        result = run(argv[0], int(argv[1]), int(argv[2]))
    except (YieldError, ValueError, OSError) as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 2
    print(f"samples = {result['samples']}")
    print(f"parts = {result['parts']}")
    for load, value in zip(LOADS, result["sigma_vos_mv"]):
        print(f"sigma_vos_{load}_mv = {value:.4f}")
    print(f"sigma_ratio_pct = {result['sigma_ratio_pct']:.4f}")
    print(f"ratio_spread_pct = {result['ratio_spread_pct']:.4f}")
    print(f"out_of_range = {result['out_of_range']}")
    print(f"over_limit = {result['over_limit']}")
    print(f"yield_loss_pct = {100 * (result['out_of_range'] + result['over_limit']) / result['parts']:.3f}")
    print(f"error_median_pct = {result['error_median_pct']:.4f}")
    print(f"error_999_pct = {result['error_999_pct']:.4f}")
    print(f"error_worst_pct = {result['error_worst_pct']:.4f}")
    print(f"code_low = {result['code_low']}")
    print(f"code_high = {result['code_high']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
