"""Bench driver: its calibration at each corner and its figures."""

from setup import BenchError


def tx_instance(corner, din, dq, vddq, vss, name="xtx"):
    """SPICE line(s) that place the bench driver, calibrated for this corner."""
    return f"{name} {din} {dq} {vddq} {vss} pod_tx"


def tx_figures(setup):
    """Pull-up and pull-down resistance at 0.7 VDDQ and 20 to 80 % edges into 60 ohm:
    tx_pu_ohm, tx_pd_ohm, tx_rise_ps, tx_fall_ps."""
    raise BenchError("the driver's figures are not measured yet")
