# ============================================================================
# models.py   hand equations shared by sizing and comparison
# ============================================================================
#
# Differential definitions. Gm is i_diff / v_diff, where i_diff is the one
# current that enters the positive output and leaves the negative one.
# A floating capacitance C_d between the two sides equals C_g / 2 for a
# grounded C_g on each side. Units are SI throughout (S, ohm, A, V, F).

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


# ----------------------------------------------------------------------------
# Kit resistor
# ----------------------------------------------------------------------------

def xhigh_po_ohms(length_um, width_um, sheet_ohms=2000.0):
    """Body and two heads of sky130_fd_pr__res_xhigh_po as its model card writes them.

    Valid for widths of 0.69 um and more, where the card's current-crowding
    term is zero. sheet_ohms is 2000 at the nominal corner and 2000 +- 300 at
    the high and low resistor corners.
    """
    if width_um < 0.69 or length_um <= 0.0592:
        raise ValueError(f"l={length_um} um, w={width_um} um is outside this equation")
    effective_width = width_um - 0.056
    body = sheet_ohms * (length_um - 0.0592) / effective_width
    head = 188.2 / (effective_width + 1.41)
    return body + 2 * head

