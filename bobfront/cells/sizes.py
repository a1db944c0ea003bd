"""Device sizes of the front end in nanometres, each as (kind, finger width, length, fingers), from the sizing code."""

from functools import cache

from bobfront.sizing.frontend import size


@cache
def sizes(kit_name: str) -> dict:
    return size(kit_name).table
