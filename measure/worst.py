import math

SENSES = ("min", "max")


def worst(values, sense):
    """Index and value of the worst entry: the smallest for "min", the largest for "max"."""
    if sense not in SENSES:
        raise ValueError(f"unknown sense {sense!r}, expected one of {SENSES}")
    values = list(values)
    if not values:
        raise ValueError("no values to judge")
    checked = []
    for index, value in enumerate(values):
        if value is None:
            raise ValueError(f"value {index} is None")
        try:
            number = float(value)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"value {index} is not a number: {value!r}") from exc
        if math.isnan(number):
            raise ValueError(f"value {index} is NaN")
        checked.append(number)
    pick = min if sense == "min" else max
    index = pick(range(len(checked)), key=checked.__getitem__)
    return index, checked[index]
