# ----------------------------------------------------------------------------
# transfer.py    input levels read from a static transfer curve
# ----------------------------------------------------------------------------

import math

FIELDS = ("input_v", "output_v", "vdd")


class TransferError(RuntimeError):
    """A transfer curve that gives no single input voltage for a level."""


def number(value, name, where):
    if isinstance(value, (bool, str, bytes)):
        raise TransferError(f"{where}: {name} {value!r} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise TransferError(f"{where}: {name} {value!r} is not a number") from None
    if not math.isfinite(result):
        raise TransferError(f"{where}: {name} {value!r} is not finite")
    return result


def numbers(values, name, where):
    if isinstance(values, (str, bytes, dict)):
        raise TransferError(f"{where}: {name} is not a list of numbers")
    try:
        return [number(value, name, where) for value in values]
    except TypeError:
        raise TransferError(f"{where}: {name} is not a list of numbers") from None


def crossing(inputs, outputs, level, name, where):
    # Samples exactly on the level are stepped over, so one of them between
    # the two sides counts as a single crossing.
    crossings = []
    previous = None
    for index, value in enumerate(outputs):
        if value == level:
            continue
        if previous is not None and (value > level) != (outputs[previous] > level):
            crossings.append((previous, index))
        previous = index
    if not crossings:
        raise TransferError(f"{where}: the output never crosses the {name}")
    if len(crossings) > 1:
        raise TransferError(f"{where}: the output crosses the {name} "
                            f"{len(crossings)} times")

    before, after = crossings[0]
    if after - before > 1:
        return (inputs[before + 1] + inputs[after - 1]) / 2
    low, high = outputs[before] - level, outputs[after] - level
    return inputs[before] + (inputs[after] - inputs[before]) * low / (low - high)


def levels(input_v, output_v, vdd, shares, where):
    """Related input voltage in V at which the output sits at each share of vdd."""
    inputs = numbers(input_v, "input sweep", where)
    outputs = numbers(output_v, "output", where)
    if len(inputs) != len(outputs):
        raise TransferError(f"{where}: {len(inputs)} input points against "
                            f"{len(outputs)} output points")
    if len(inputs) < 2:
        raise TransferError(f"{where}: {len(inputs)} points are too few for a curve")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise TransferError(f"{where}: the input sweep is not strictly increasing")
    supply = number(vdd, "supply", where)
    if supply <= 0:
        raise TransferError(f"{where}: supply {vdd!r} V is not positive")

    found = {}
    for share in shares:
        fraction = number(share, "level share", where)
        if not 0 < fraction < 1:
            raise TransferError(f"{where}: level share {share!r} is not between 0 and 1")
        level = fraction * supply
        found[share] = crossing(inputs, outputs, level,
                                f"{fraction * 100:g} % level ({level:.4g} V)", where)
    return found


def arc_levels(bench_result, shares, where):
    """levels() of the transfer record of a drive bench."""
    if not isinstance(bench_result, dict):
        raise TransferError(f"{where}: transfer record {bench_result!r} is not a mapping")
    missing = [field for field in FIELDS if field not in bench_result]
    if missing:
        raise TransferError(f"{where}: transfer record has no {', '.join(missing)}")
    return levels(bench_result["input_v"], bench_result["output_v"], bench_result["vdd"],
                  shares, where)
