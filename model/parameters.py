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

# Spreads that a single-sample block run cannot give, by corner.
RECORDED = {
    "tt":      {"injection_mean": 0.0, "injection_sigma": 5e-6, "switch_sigma": 20.0},
}
RECORDED["ss_cold"] = RECORDED["tt"]
RECORDED["ff_hot"] = RECORDED["tt"]
