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


def route_um(slot_x):
    """Decoder right of the array at mid-height, slices at the u exits above and below."""
    width = unit_array.SLOTS * unit_array.PITCH_X
    height = unit_array.SLOTS * unit_array.PITCH_Y
    decoder_edge = width + 0.7 + unit_array.BAR_WIDTH
    exit_x, _ = unit_array.slot_origin(slot_x, 1)
    exit_x += unit_array.TRACK_X0 + unit_array.TRACK_WIDTH / 2
    return (decoder_edge - exit_x) + (height / 2 + 0.5)


def unit_route_um(unit):
    """Route to the slice of unit 64q + 8r + c, whose column sets the exit."""
    quadrant, column = unit // 64, unit % 8
    return route_um(1 + unit_array.QUADRANT * (quadrant % 2) + column)


def longest_route_um():
    return route_um(1)


def main():
    length = longest_route_um()
    print(f"route_um = {length:.1f}")
    print(f"wire_ff = {length * CAPACITANCE_FF_PER_UM:.1f}")
    print(f"wire_ohm = {length * RESISTANCE_OHM_PER_UM:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
