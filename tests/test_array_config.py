# ------------------------------------------------------------------------------
# test_array_config.py : corners of the array's own configuration
# ------------------------------------------------------------------------------

import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def corners(name):
    with open(ROOT / "signoff" / name, "rb") as handle:
        return tomllib.load(handle)["corner"]


# The lock check passes signoff/unit_array.toml with the note that it includes no
# locked limits, so its corners are a copy that nothing else holds to the locked file.
def test_array_corners_equal_the_locked_corners():
    assert corners("unit_array.toml") == corners("hohen_steer.limits.toml")
