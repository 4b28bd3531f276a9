# Reference phase step of the loop and settle benches

from benches.calibrate import filter_values
from benches.sim import FREF

PERIOD = 1 / FREF
STEP_SIZE = 200e-12

# The model settles a 200 ps step to a tail under 15 ps within 60 reference cycles at tt, and the last 50 are judged
LOOP_STOP = 0.225e-6


def corner_filter(corner):
    return filter_values(corner)
