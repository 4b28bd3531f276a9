"""Cases of the logic bench"""

from dataclasses import dataclass, field

from tb.analog import Analog, Options, Tables

# Divider limits from the div2 bench (schematic)
DIVIDER_LIMIT = {"tt": 5.5e9, "ss_hot": 4.3e9, "ff_cold": 6.0e9}


@dataclass
class Case:
    name: str
    corner: str
    options: Options
    expect: str = "lock"
    hold: float = 2e-6
    limit: float = 60e-6
    about: str = ""
    checks: list = field(default_factory=list)


def fref_for(corner, band, vctrl, spread=1.0):
    """Reference that puts the target at a band and vctrl of a corner's tables."""
    analog = Analog(Tables.read(corner), Options(band_spread=spread))
    return analog.vco(band, vctrl) / 24


def ring_scale_for(corner, code, counts=200.0, fref=500e6):
    """Ring scale that gives a code a count of counts in an 800 ns window."""
    return 8 * fref * counts / 200.0 / Tables.read(corner).ring[code]


def cases():
    tables = {corner: Tables.read(corner) for corner in ("tt", "ss_hot", "ff_cold")}
    between = (Analog(tables["tt"], Options()).vco(6, 0.575) + Analog(tables["tt"], Options()).vco(7, 0.575)) / 48
    return [
        Case("normal_tt", "tt", Options(), about="normal calibration at tt"),
        Case("normal_ss_hot", "ss_hot", Options(), about="normal calibration at ss_hot"),
        Case("normal_ff_cold", "ff_cold", Options(), about="normal calibration at ff_cold"),
        Case("vin_late", "tt", Options(pgood_delay=100e-6), limit=140e-6,
             about="pgood 100 us after reset (M1)"),
        Case("fb_absent", "tt", Options(fb_absent=True), expect="no_fb", about="no fb at all (M1)"),
        Case("trim_top", "ss_hot", Options(fref=510.4e6, ring_scale=ring_scale_for("ss_hot", 127, 199.6, 510.4e6)),
             checks=["trim_top"], about="ss_hot ring 11% slow, 510.4 MHz: target at code 127 (M4)"),
        Case("trim_bottom", "ff_cold",
             Options(fref=489.6e6, ring_scale=ring_scale_for("ff_cold", 0, 200.4, 489.6e6)),
             checks=["trim_bottom"], about="ff_cold ring 5% fast, 489.6 MHz: target at code 0 (M4)"),
        Case("trim_beyond_top", "ss_hot",
             Options(fref=510.4e6, ring_scale=ring_scale_for("ss_hot", 127, 194.0, 510.4e6)), expect="fail",
             limit=120e-6, checks=["trim_end"], about="code 127 still 3% slow, a calibration failure (M4)"),
        Case("in_phase", "tt", Options(ring_scale=ring_scale_for("tt", 69, 201.0), pin_phase=True), hold=6e-6,
             about="half-count trim and fb edges on ref edges in lock (M5)"),
        Case("between_bands", "tt", Options(fref=between), about="target midway between bands 6 and 7 (B1)"),
        Case("target_078", "tt", Options(band_spread=1.35, fref=fref_for("tt", 6, 0.78, 1.35)),
             checks=["no_retry"], about="target at 0.78 V in one band and below 0.38 V in the next (S1)"),
        Case("drift_in_lock", "tt", Options(drift_rate=12e12), hold=14e-6,
             checks=["drift"], about="vctrl drifts past 0.77 V in lock (S1)"),
        Case("first_probe_unlocked", "ss_hot", Options(fref=510.4e6, lock_range=0.08),
             about="first band probe outside an 8% lock range at ss_hot, 510.4 MHz (S3)"),
        Case("first_probe_narrow", "ss_hot", Options(fref=510.4e6, lock_range=0.045),
             about="first band probe outside the plan's 4.5% lock range at ss_hot, 510.4 MHz (S3)"),
        Case("dividers_ff_cold", "ff_cold", Options(divider_limit=DIVIDER_LIMIT["ff_cold"]), checks=["divider"],
             about="dividers drop cycles above 6.0 GHz at ff_cold (L6)"),
        Case("dividers_ss_hot", "ss_hot", Options(fref=510.4e6, divider_limit=DIVIDER_LIMIT["ss_hot"]),
             checks=["divider"], about="dividers drop cycles above 4.3 GHz at ss_hot, 510.4 MHz (L6)"),
        Case("slipping", "tt", Options(vco_ceiling=12.0e9 - 50e6), expect="fail", limit=120e-6,
             about="VCO stops 50 MHz short of target, the loop slips (M2)"),
        Case("out_of_reach", "ss_hot", Options(fref=530e6), expect="fail", limit=120e-6,
             about="12.72 GHz above every band at ss_hot (M2)"),
        Case("rail_at_every_start", "tt", Options(pgood_rise=[(1.0e-6, 3.0e-6)]), expect="fail", limit=120e-6,
             hold=4e-6, checks=["rail_fail"],
             about="pgood low from 1 to 3 us after every vco_en rise, the VCO tail's dip on the rail (T1)"),
        Case("vdd_first", "tt", Options(false_pgood=[(0.5e-6, 1.8e-6)], pgood_delay=5e-6),
             checks=["false_pgood", "no_retry"],
             about="vdd first: a false pgood from 0.5 to 1.8 us after reset with no fb, the supply up at 5 us"),
        Case("rail_in_lock", "tt", Options(pgood_after_lock=[(2e-6, 5e-6)]), checks=["relock"],
             about="pgood low from 2 to 5 us after lock, then a restart to lock (T1)"),
    ]
