"""Parameter checks shared by the generators; every refusal names the parameter and its range."""


class ParameterError(ValueError):
    pass


def check_kind(name, value, allowed):
    if value not in allowed:
        raise ParameterError(f"{name}: {value!r} is not allowed; allowed: {', '.join(map(str, allowed))}")


def check_range(name, value, low, high, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: {value!r} is not a number; allowed: {low} to {high} {unit}")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise ParameterError(f"{name}: {value} {unit} is out of range; allowed: {low} to {high} {unit}")


def check_grid(name, value, grid):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name}: {value} um is off the {grid} um manufacturing grid")


def check_count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name}: {value!r} is not a whole number; allowed: {low} to {high}")
    if not low <= value <= high:
        raise ParameterError(f"{name}: {value} is out of range; allowed: {low} to {high}")
