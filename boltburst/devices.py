"""The amplifier's eight HBTs, by block and position, as the benches name them."""

DEVICES = ("stage_ce_p", "stage_ce_n", "stage_cb_p", "stage_cb_n",
           "driver_ce_p", "driver_ce_n", "driver_cb_p", "driver_cb_n")
