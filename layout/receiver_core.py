# =============================================================================
# receiver_core.py  One-lane receiver core layout
# =============================================================================

import sys

from drawing import layout, pin, place, write
from lane import draw_lane
from shared_bias import draw_shared_bias

# The lane slice and the shared bias share one frame: the bias fills the bay
# between the lane's two lines and the room above its C-element.


def draw_receiver_core():
    top = layout.create_cell("receiver_core")
    bias, passives_y, bias_ports = draw_shared_bias()
    lane, lane_ports = draw_lane(passives_y)
    place(top, lane, 0, 0)
    place(top, bias, 0, 0)

    # every port labelled in the top cell
    for name, (metal, x, y) in {**lane_ports, **bias_ports}.items():
        pin(top, metal, name, x, y)
    return top


if __name__ == "__main__":
    write(draw_receiver_core(), sys.argv[1] if len(sys.argv) > 1 else "build/layout/receiver_core.gds")
