# =============================================================================
# parameters.py  bench conditions of the model
# =============================================================================

CLOCK = {
    "f_chop":     50e3,      # CHOP_CLK
    "duty_error": 0.0007,    # 50% +- 0.07%, the port table's tolerance
}

BRIDGE = {
    "r_source":   5e3,       # differential, two 2.5 kOhm arm pairs
    "delta_rs":   25.0,      # 1% of one 2.5 kOhm output resistance
}

# Gate step of the sensitivity runs, small against every switch's overdrive
# and large against the solver's tolerance on the period averages.
STEP = 0.01
