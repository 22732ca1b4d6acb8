import sys
from concurrent.futures import ThreadPoolExecutor

from juniper_rx.noise import finite
from juniper_rx.receiver import Setting
from juniper_rx.trim import (HIGH, LOW, RESET_CODE, STEP_TO_AC_DB, TARGET_DB, measure_response,
                             measure_step, procedure, zt_dbohm)

# POINTS
# trimmed once at production test, then used anywhere in the supply and temperature box
TEST_POINT = (1.2, 27)
BOX = ((1.08, 0), (1.08, 85), (1.32, 0), (1.32, 85))
FIGURES = (("zt", "dbohm"), ("bw", "ghz"), ("noise", "uarms"))  # as read_response names them


def label(point):
    vdd, temp = point
    return f"{vdd:.2f}".replace(".", "v") + f"_{temp:g}c"


def extremes(points, names=tuple(f"{stem}_{unit}" for stem, unit in FIGURES)):
    """Least and greatest of each figure over the points of the box."""
    if not isinstance(points, dict) or not points:
        raise ValueError("no points")
    result = {}
    for name in names:
        values = []
        for point, figures in points.items():
            if not isinstance(figures, dict) or name not in figures:
                raise ValueError(f"{name} is missing at {point}")
            values.append(finite(figures[name], f"{name} at {point}"))
        result[name] = (min(values), max(values))
    return result


def main(argv=None):
    setting = Setting(argv, prog="python3 -m juniper_rx.field")

    # production trim at the test point on this process, loop frozen
    test = setting.moved(*TEST_POINT)
    picked = procedure(lambda code: zt_dbohm(measure_step(test, code)["step_v"], HIGH - LOW),
                       RESET_CODE, TARGET_DB, STEP_TO_AC_DB)
    code = picked["code"]
    step = picked["corrected_db"][code] - STEP_TO_AC_DB

    # the code held, at the test point and at the corners of the box
    points = (TEST_POINT, *BOX)
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(points, pool.map(lambda point: measure_response(setting.moved(*point), code),
                                            points)))

    at_test = results[TEST_POINT]["zt_dbohm"]
    print(f"# trimmed at {TEST_POINT[0]:g} V, {TEST_POINT[1]:g} C: codes stepped {sorted(picked['corrected_db'])}, "
          f"predicted {picked['predicted']}, chosen {code}")
    print(f"trim_code = {code}")
    print(f"step_dbohm = {step:.4f}")
    print(f"zt_test_dbohm = {at_test:.4f}")
    print(f"step_to_ac_db = {at_test - step:.4f}")
    for point in BOX:
        for stem, unit in FIGURES:
            print(f"{stem}_{label(point)}_{unit} = {results[point][f'{stem}_{unit}']:.4f}")
    span = extremes({point: results[point] for point in BOX})
    for stem, unit in FIGURES:
        least, greatest = span[f"{stem}_{unit}"]
        print(f"{stem}_min_{unit} = {least:.4f}")
        print(f"{stem}_max_{unit} = {greatest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
