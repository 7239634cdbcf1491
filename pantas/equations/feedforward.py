"""Hold-mode feedthrough of the SEF and its feedforward capacitor."""

import math

# npn13G2 base-emitter junction, from the kit's VBIC card (scaled by (Nx/4)^0.975)
CJE_FF = 8.418          # fF at Nx = 4
CBEO_FF = 0.8           # fF at Nx = 4, overlap
PE_V = 0.92
ME = 0.12
AREA_EXPONENT = 0.975


def cbe_npn13g2_ff(nx, vbe_v, cje_scale=1.0):
    """Base-emitter capacitance of an npn13G2 held off, at a forward bias below the knee."""
    if nx <= 0:
        raise ValueError(f"Nx = {nx} is not positive")
    if vbe_v >= 0.5 * PE_V:
        raise ValueError(f"Vbe = {vbe_v} V is past the depletion region this formula covers")
    area = (nx * 0.25) ** AREA_EXPONENT
    return area * (CBEO_FF + CJE_FF * cje_scale * (1 - vbe_v / PE_V) ** -ME)


def feedthrough_db(c_be_ff, c_ff_ff, c_node_ff, same_polarity=False):
    """Differential gain from the input to the held nodes relative to a track gain of one.

    c_node_ff is everything on a held node, C_be and C_FF included. C_FF normally comes from the
    opposite input, so its charge cancels that of C_be.
    """
    if c_node_ff <= 0 or c_be_ff < 0 or c_ff_ff < 0:
        raise ValueError("capacitances must be positive")
    residual = abs(c_be_ff + (c_ff_ff if same_polarity else -c_ff_ff)) / c_node_ff
    return 20 * math.log10(residual) if residual > 0 else -math.inf
