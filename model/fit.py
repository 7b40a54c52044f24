"""VREF of varve_core from its bias loop and PTAT stage equations, and their fit.

The equations are those of Zhang et al., "A Nano-Watt MOS-Only Voltage Reference With
High-Slope PTAT Voltage Generators" (section II): VCTAT from the bias loop's law
(equation 4), each stage's gate-to-gate voltage as n*VT times the log of its ratios plus a
threshold offset (equation 8), and the trim as the log of the D1 bank's units (equation 9).
model/varve_ref.va carries the same equations for the simulator.

Parameters (names are stable, other tools draw mismatch of them):

================ ====== ================================================================
Name             Unit   Meaning
================ ====== ================================================================
vctat0           V      VCTAT at 27 C
kctat            V/K    slope of VCTAT at 27 C
ctat_curvature   1      eta*(mN - mP), the log-T term of the loop current in VCTAT
n1               1      slope factor of the first stage's log terms
dvth1            V      threshold offset of the first stage (D5 against D6)
n2               1      slope factor of the second stage's log terms
dvth2            V      threshold offset of the second stage (D2 against D1)
leak             V      VREF shift for each on D1 unit from its junction leakage, at 27 C
leak_ea          eV     activation energy of that leakage
line_gain        V/V    DC gain from vdd to vref
pole_hz          Hz     pole of the supply gain
vdd0             V      supply at which the temperature and code terms were fitted
================ ====== ================================================================
"""
import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0 = 27.0 + KELVIN

# log arguments of the stages, fixed by the drawn unit counts
# first stage: mirror 4:1 in D1/D2 and again in D3/D4, seven D5 units against one D6
STAGE1_RATIO = 4 * 4 * 7
# second stage: mirror 1:4 squared, D3 six units against three of D4, D6 at 0.8 of D5
STAGE2_RATIO = 16 * 2 * 0.8
# D1 of the second stage: eight base units plus `code` trim units, against one D2 unit
D1_BASE_UNITS = 8
D2_UNITS = 1
CODES = 64

NAMES = (
    "vctat0", "kctat", "ctat_curvature",
    "n1", "dvth1",
    "n2", "dvth2",
    "leak", "leak_ea",
    "line_gain", "pole_hz", "vdd0",
)


class ModelError(ValueError):
    pass


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def check_params(params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    unknown = [name for name in params if name not in NAMES]
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
