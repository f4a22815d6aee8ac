import math


class SpecificationError(ValueError):
    """A specification or an input that the tool cannot use.

    The message starts with the quantity at fault, so that a run that stops
    says what to change.
    """

    def __init__(self, quantity: str, reason: str):
        self.quantity = quantity
        self.reason = reason
        super().__init__(f"{quantity}: {reason}")


def require_finite(quantity: str, value) -> float:
    # a TOML true or a quoted number would otherwise pass as 1.0 or as the number
    if isinstance(value, (bool, str, bytes)):
        raise SpecificationError(quantity, f"expected a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpecificationError(quantity, f"expected a number, got {value!r}") from None
    if not math.isfinite(number):
        raise SpecificationError(quantity, f"must be finite, got {number}")
    return number


def require_positive(quantity: str, value) -> float:
    number = require_finite(quantity, value)
    if number <= 0.0:
        raise SpecificationError(quantity, f"must be greater than zero, got {number}")
    return number
