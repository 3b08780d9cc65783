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
# mismatch runs of the recorded runs document: the injection of the input
# chopper and of the stage-1 switches referred to the bridge (section 4, uV
# converted to V) and the sigma of one chopper switch's Ron (section 6).
RECORDED = {
    "tt":      {"input_chopper": (0.10e-6, 1.35e-6), "stage1_switches": (0.02e-6, 0.23e-6),
                "switch_sigma": 9.0},
    "ss_cold": {"input_chopper": (0.32e-6, 1.60e-6), "stage1_switches": (0.04e-6, 0.36e-6),
                "switch_sigma": 9.7},
    "ff_hot":  {"input_chopper": (0.08e-6, 1.40e-6), "stage1_switches": (0.01e-6, 0.16e-6),
                "switch_sigma": 8.7},
}
