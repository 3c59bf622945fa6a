#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# typed_params.py   Logic-bench parameter files from recorded figures
# ------------------------------------------------------------------------------------------------
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# inner tuning points in V; the table ends at -VDD and +VDD of the corner
VD_POINTS = (-1.2, -0.8, -0.6, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.2)

# ------------------------------------------------------------------------------------------------
# Recorded figures
# ------------------------------------------------------------------------------------------------
# Each entry is typed from a recorded schematic run. Bias, preset and reset figures come from the
# block sections, the static phase error from the README's table of results.
RECORDED = {
    #       vdd   vcm    ibcp_ua  reset_ps  bias_us  preset_us  spe_ps  fmin_ghz  fmax_ghz
    "tt": (1.80, 0.894, 24.95,   266,      0.391,   0.083,     6.4,    4.562,    5.409),
    "ss": (1.71, 0.846, 19.84,   353,      0.393,   0.142,     20.6,   4.374,    5.226),
    "ff": (1.89, 0.940, 31.22,   215,      0.344,   0.047,     2.4,    4.770,    5.587),
}

# Pump current at code 3 and its spread over VCM +-0.2 V, at tt; other corners follow IBCP.
ICP3_TT_A = 200.9e-6
RANGE_DEV = {"tt": 0.0060, "ss": 0.0060, "ff": 0.0045}

# Chop-phase split of the residue: worst phase 3.72 % against 3.59 % averaged, at tt.
PHASE_SPLIT = (3.72 - 3.59) / 3.59

# Filter: Rz from the IBCP x Rz ratio, C1 48 pF, C2 the whole differential capacitance (2.5 pF
# floating, 5 pF a side to ground, port loads), MIM at its corner.
IBCP_RZ_RATIO = 0.2786
C1_F = 48e-12
C2_F = 5.2e-12
MIM_SCALE = {"tt": 1.0, "ss": 1.115, "ff": 0.885}

# Tuning curve shape: slope at the steepest point for band 0, width of the tanh, the steepest
# point's Vd (the varactor knee moves with the corner) and the slope growth with frequency.
SHAPE = {
    #       kvco0_hz_v  width_v  knee_v
    "tt": (150e6,      0.80,     0.00),
    "ss": (148e6,      0.70,     0.15),
    "ff": (155e6,      0.70,    -0.15),
}
SLOPE_EXPONENT = 1.7

# HOLD is not in the recorded divider netlist, so the release delay is an estimate: the held
# divider one input edge short of DIV rising, one 1.25 GHz period plus converter and driver.
DIV_RELEASE_S = 0.9e-9


def band_curves(corner):
    """Centre frequency, slope at the knee and knee voltage of each band."""
    vdd, vcm, ibcp, reset, bias, preset, spe, fmin, fmax = RECORDED[corner]
    kvco0, width, knee = SHAPE[corner]

    def slope(f, f0):
        return kvco0 * (f / f0) ** SLOPE_EXPONENT

    # band 0 and band 15 placed on the recorded range ends, bank steps by 1 / sqrt(C)
    f0 = fmin * 1e9 - kvco0 * width * math.tanh((-0.4 - knee) / width)
    f15 = fmax * 1e9
    for _ in range(20):
        f15 = fmax * 1e9 - slope(f15, f0) * width * math.tanh((0.4 - knee) / width)
    ratio = (f15 / f0) ** 2
    fixed = 15.0 / (ratio - 1.0)
    centres = [f15 * math.sqrt(fixed / (fixed + 15 - b)) for b in range(16)]
    return [(fc, slope(fc, f0), knee, width) for fc in centres]


def write(corner):
    vdd, vcm, ibcp, reset, bias, preset, spe, fmin, fmax = RECORDED[corner]
    scale = ibcp / RECORDED["tt"][2]
    unit = ICP3_TT_A / 4 * scale
    icp3 = 4 * unit
    rz = IBCP_RZ_RATIO * vcm / (ibcp * 1e-6)
    mean = spe * 1e-12 * icp3
    dev = RANGE_DEV[corner]

    lines = [
        "# " + "-" * 94,
        f"# model_params_{corner}.txt   Typed block figures at {corner} for the logic bench",
        "# " + "-" * 94,
        f"# Written by tools/typed_params.py from the recorded schematic runs at {corner}: the sign-off",
        "# run of make test (README.md results, doc/runs.rst) and the block sections in doc/blocks",
        "# (todlc_bias.md, todlc_lf.md, todlc_cp.md, todlc_pfd.md, todlc_vco.md). The tuning table is a",
        "# tanh fit to the recorded range ends, band step and Kvco, not a recorded table. The compliance",
        "# outside VCM +-0.2 V, the UP-to-DN split of the residue and div_release_s were not recorded and",
        "# are estimates, given in tools/typed_params.py with their reasons.",
        "",
        "fref_hz       156.25e6",
        "ndiv          32",
        f"vdd           {vdd}",
        f"vcm           {vcm}",
        "",
    ]
    for code in range(8):
        lines.append(f"icp_up        {code}  {unit * (code + 1):.5e}")
    for code in range(8):
        lines.append(f"icp_dn        {code}  {unit * (code + 1):.5e}")
    lines.append("")
    points = [(0.0, 0.0), (0.15, 0.3), (0.3, 0.8), (vcm - 0.45, 0.97), (vcm - 0.2, 1 - dev),
              (vcm, 1.0), (vcm + 0.2, 1 - dev), (vcm + 0.45, 0.97), (vdd - 0.3, 0.8),
              (vdd - 0.15, 0.3), (vdd, 0.0)]
    for v, f in points:
        lines.append(f"compliance    {v:.3f}  {f:.4f}")
    lines += [
        "",
        f"residue       0  {mean * (1 + PHASE_SPLIT):.4e}",
        f"residue       1  {mean * (1 - PHASE_SPLIT):.4e}",
        f"reset_s       {reset}e-12",
        f"rz_ohm        {rz:.0f}",
        f"c1_f          {C1_F * MIM_SCALE[corner]:.4e}",
        f"c2_f          {C2_F * MIM_SCALE[corner]:.4e}",
        f"bias_start_s  {bias}e-6",
        f"preset_s      {preset}e-6",
        f"div_release_s {DIV_RELEASE_S:.2e}",
        "",
    ]
    for b, (fc, kvco, knee, width) in enumerate(band_curves(corner)):
        for vd in (-vdd,) + VD_POINTS + (vdd,):
            hz = fc + kvco * width * math.tanh((vd - knee) / width)
            lines.append(f"tune          {b:2d}  {vd:+.2f}  {hz:.6e}")
    path = ROOT / "tests" / "cases" / f"model_params_{corner}.txt"
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    for name in RECORDED:
        write(name)
