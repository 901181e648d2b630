# ============================================================================
# models.py   hand equations shared by sizing and comparison
# ============================================================================
#
# Differential definitions. Gm is i_diff / v_diff, where i_diff is the one
# current that enters the positive output and leaves the negative one.
# A floating capacitance C_d between the two sides equals C_g / 2 for a
# grounded C_g on each side. Units are SI throughout (S, ohm, A, V, F).
#
# Device voltages and currents are magnitudes, so the same equations serve
# NMOS and PMOS: vgs means |VGS|, vds |VDS| and vsb |VSB|.

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Card:
    """Level 1 parameters of one device at one length and corner."""
    vth:    float   # V, |VTH0| at VSB = 0
    kp:     float   # A/V2, mu Cox
    lam:    float   # 1/V, channel-length modulation at this length
    gamma:  float   # V^0.5, body-effect coefficient
    phi:    float   # V, 2 phi_F

    def __post_init__(self):
        values = (self.vth, self.kp, self.lam, self.gamma, self.phi)
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"card {self} has a value that is not finite")
        if not (self.vth > 0 and self.kp > 0 and self.lam >= 0 and self.gamma >= 0 and self.phi > 0):
            raise ValueError(f"card {self} has a value out of range")


def _positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"{name}={value} must be positive")


# ----------------------------------------------------------------------------
# Level 1 device
# ----------------------------------------------------------------------------
# Elementary Structures of Analog IC Building Blocks, section 4.1.1

def threshold(card, vsb=0.0):
    """|VTH| = VTH0 + gamma (sqrt(phi + VSB) - sqrt(phi))."""
    if vsb < -card.phi:
        raise ValueError(f"vsb={vsb} forward-biases the source junction past phi")
    return card.vth + card.gamma * (math.sqrt(card.phi + vsb) - math.sqrt(card.phi))


def drain_current(card, w, l, vgs, vds, vsb=0.0):
    """|ID| in cut-off, triode and saturation, with channel-length modulation in both."""
    _positive(w=w, l=l)
    if vds < 0:
        raise ValueError(f"vds={vds} must not be negative (swap drain and source)")
    overdrive = vgs - threshold(card, vsb)
    if overdrive <= 0:
        return 0.0
    beta = card.kp * w / l
    if vds <= overdrive:
        return beta * (overdrive * vds - vds ** 2 / 2) * (1 + card.lam * vds)
    return beta / 2 * overdrive ** 2 * (1 + card.lam * vds)


def overdrive(card, w, l, current, vds=0.0):
    """VGS - VTH = VDSAT that carries the current in saturation."""
    _positive(w=w, l=l, current=current)
    return math.sqrt(2 * current / (card.kp * w / l * (1 + card.lam * vds)))


def gate_source(card, w, l, current, vds=0.0, vsb=0.0):
    """|VGS| for the current in saturation."""
    return threshold(card, vsb) + overdrive(card, w, l, current, vds)


def gm_from_current(card, w, l, current, vds=0.0):
    """gm = sqrt(2 KP W/L ID (1 + lambda VDS))."""
    _positive(w=w, l=l, current=current)
    return math.sqrt(2 * card.kp * w / l * current * (1 + card.lam * vds))


def gm_from_overdrive(current, vov):
    """gm = 2 ID / (VGS - VTH)."""
    _positive(current=current, vov=vov)
    return 2 * current / vov


def gmb(card, gm, vsb=0.0):
    """gmb = gm gamma / (2 sqrt(phi + VSB))."""
    return gm * card.gamma / (2 * math.sqrt(card.phi + vsb))


def rds(card, current):
    """rDS = 1 / (lambda ID)."""
    _positive(current=current, lam=card.lam)
    return 1 / (card.lam * current)


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def parallel(*resistances):
    _positive(**{f"r{index}": value for index, value in enumerate(resistances)})
    return 1 / sum(1 / value for value in resistances)


def cs_gain(gm, rds_driver, rds_load):
    """|Av| = gm (rDS1 || rDS2) of a CS stage with an active load (section 4.2.2)."""
    return gm * parallel(rds_driver, rds_load)


def cascode_rout(rds_cascode, gm_cascode, gmb_cascode, rds_bottom):
    """rOUT = rDS2 (1 + (gm2 + gmb2) rDS4) + rDS4 of a cascode mirror (section 4.3.1).

    M2 is the cascode device and M4 the one below it.
    """
    _positive(rds_cascode=rds_cascode, gm_cascode=gm_cascode, rds_bottom=rds_bottom)
    return rds_cascode * (1 + (gm_cascode + gmb_cascode) * rds_bottom) + rds_bottom


def pair_input_range(vgs_input, vdsat_tail, vth_input, v_out):
    """(lowest, highest) input common mode of an NMOS pair (section 4.3.2).

    The tail leaves saturation below VGS + VDSAT_tail. The input devices
    leave it above U2 + VTH, from U2min = U1G - UTH with the outputs at v_out.
    vgs_input and vth_input are taken at the source potential of the pair.
    """
    return vgs_input + vdsat_tail, v_out + vth_input


def pair_output_range(vin_cm, vth_input, ceiling):
    """(lowest, highest) output common mode of an NMOS pair (section 4.3.2).

    The floor is U1G - UTH. The ceiling is VDD - |VDSAT| of a simple load,
    or cascode_ceiling() of a cascoded one.
    """
    return vin_cm - vth_input, ceiling


def cascode_ceiling(v_gate, vth_cascode):
    """Highest output of a PMOS cascode in saturation, Vg + |VTH| (VSD = VSG - |VTH|)."""
    return v_gate + vth_cascode


# ----------------------------------------------------------------------------
# Degenerated split-tail pair
# ----------------------------------------------------------------------------

def degeneration_factor(gm, rs, gmb=0.0):
    """n = 1 + (gm + gmb) Rs / 2 of a split-tail pair with Rs between its sources.

    Each side sees Rs / 2 to the virtual ground, and its source moves, so the
    body transconductance adds to gm (Lecture 3, Single Stage Amplifiers,
    Source Degeneration).
    """
    if gm <= 0 or rs < 0 or gmb < 0:
        raise ValueError(f"gm={gm}, rs={rs} and gmb={gmb} must be positive")
    return 1 + (gm + gmb) * rs / 2


def pair_gm(gm, rs, gmb=0.0):
    """Differential Gm = gm / (2 n) of the degenerated split-tail pair."""
    return gm / (2 * degeneration_factor(gm, rs, gmb))


def input_gm(target_gm, n):
    """Input device gm = 2 n Gm that a target cell Gm needs at factor n."""
    return 2 * n * target_gm


def floating_capacitance(grounded_per_side):
    """Differential capacitance C_d = C_g / 2 of a grounded C_g on each side."""
    return grounded_per_side / 2


# ----------------------------------------------------------------------------
# Kit resistor
# ----------------------------------------------------------------------------

def xhigh_po_ohms(length_um, width_um, sheet_ohms=2000.0, head_scale=1.0):
    """Body and two heads of sky130_fd_pr__res_xhigh_po as its model card writes them.

    Valid for widths of 0.69 um and more, where the card's current-crowding
    term is zero. sheet_ohms is 2000 at the nominal corner and 2000 +- 300 at
    the high and low resistor corners, where the heads move by +- 12.5 %.
    """
    if width_um < 0.69 or length_um <= 0.0592:
        raise ValueError(f"l={length_um} um, w={width_um} um is outside this equation")
    effective_width = width_um - 0.056
    body = sheet_ohms * (length_um - 0.0592) / effective_width
    head = head_scale * 188.2 / (effective_width + 1.41)
    return body + 2 * head


def xhigh_po_at(length_um, width_um, res_corner):
    """xhigh_po_ohms() at a resistor corner of the kit (typ, low or high)."""
    if res_corner not in SHEET_OHMS:
        raise ValueError(f"resistor corner {res_corner!r} is not one of {', '.join(SHEET_OHMS)}")
    return xhigh_po_ohms(length_um, width_um, SHEET_OHMS[res_corner], HEAD_SCALE[res_corner])


SHEET_OHMS = {"typ": 2000.0, "low": 1700.0, "high": 2300.0}
HEAD_SCALE = {"typ": 1.0, "low": 0.875, "high": 1.125}


def card_factor(temp_c, res_corner="typ", reference_c=27.0):
    """R(T) / R(reference) of the res_xhigh_po body with the model card's coefficients.

    The card states tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about 25 C,
    which ngspice does not apply to the body's behavioural resistance.
    """
    sheet = SHEET_OHMS[res_corner]
    tc1, tc2 = -1.47e-3 - 5e-7 * sheet, 2.7e-6

    def ratio(temp):
        return 1 + tc1 * (temp - 25.0) + tc2 * (temp - 25.0) ** 2

    return ratio(temp_c) / ratio(reference_c)
