# ==================================================================================================
# pavsc/drift.py
# Box-method temperature coefficient
# ==================================================================================================
from . import MeasureError

TEMPS_C = (-40, 0, 27, 65, 105)
T_NOM_C = 27


def box_ppm(temps_c, volts, t_nom_c=T_NOM_C):
    """(V_max - V_min) / (V_nom (T_max - T_min)) in ppm/C, V_nom the value at t_nom_c."""
    if len(temps_c) != len(volts) or len(temps_c) < 2:
        raise MeasureError("box method needs two or more (temperature, voltage) pairs")
    if t_nom_c not in temps_c:
        raise MeasureError(f"box method needs a value at {t_nom_c} C")
    v_nom = volts[list(temps_c).index(t_nom_c)]
    span = max(temps_c) - min(temps_c)
    if span <= 0 or v_nom <= 0:
        raise MeasureError("box method needs a temperature span and a positive nominal voltage")
    return (max(volts) - min(volts)) / (v_nom * span) * 1e6


def figure_name(temp_c):
    """Name of V_REF at temp_c in the tc bench: vref_m40, vref_27, ..."""
    return f"vref_{'m' if temp_c < 0 else ''}{abs(temp_c)}"
