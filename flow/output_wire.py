# ------------------------------------------------------------------------------
# output_wire.py : longest decoder-to-latch route of the floorplan
# ------------------------------------------------------------------------------

import sys

from layout import unit_array

# ------------------------------------------------------------------------------
# Layer figures
# ------------------------------------------------------------------------------

# The flow platform's layer RC: the highest capacitance of met1 to met3 (met3)
# and the resistance of a minimum met1 or met2 wire.
CAPACITANCE_FF_PER_UM = 0.215
RESISTANCE_OHM_PER_UM = 0.893


def longest_route_um():
    """Decoder right of the array at mid-height, slices at the u exits above and below."""
    width = unit_array.SLOTS * unit_array.PITCH_X
    height = unit_array.SLOTS * unit_array.PITCH_Y
    decoder_edge = width + 0.7 + unit_array.BAR_WIDTH
    far_exit, _ = unit_array.slot_origin(1, 1)
    far_exit += unit_array.TRACK_X0 + unit_array.TRACK_WIDTH / 2
    return (decoder_edge - far_exit) + (height / 2 + 0.5)


def main():
    length = longest_route_um()
    print(f"route_um = {length:.1f}")
    print(f"wire_ff = {length * CAPACITANCE_FF_PER_UM:.1f}")
    print(f"wire_ohm = {length * RESISTANCE_OHM_PER_UM:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
