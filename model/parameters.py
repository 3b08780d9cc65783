# =============================================================================
# parameters.py  bench conditions and recorded spreads used by the model
# =============================================================================

CLOCK = {
    "f_chop":     50e3,      # CHOP_CLK
    "duty_error": 0.0007,    # 50% +- 0.07%, the port table's tolerance
}

BRIDGE = {
    "r_source":   5e3,       # differential, two 2.5 kOhm arm pairs
    "delta_rs":   25.0,      # 1% of one 2.5 kOhm output resistance
}

# Spreads that a single-sample block run cannot give, by corner, from the
# mismatch runs of the recorded runs document (switch sigma, section 5).
RECORDED = {
    "tt":      {"injection_mean": 0.0, "injection_sigma": 5e-6, "switch_sigma": 9.0},
    "ss_cold": {"injection_mean": 0.0, "injection_sigma": 5e-6, "switch_sigma": 9.7},
    "ff_hot":  {"injection_mean": 0.0, "injection_sigma": 5e-6, "switch_sigma": 8.7},
}
