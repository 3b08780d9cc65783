# =============================================================================
# equations.py  gain, offset, ripple, noise and CMRR of mirrorchop
# =============================================================================

import math

import numpy as np

BOLTZMANN = 1.380649e-23


# -----------------------------------------------------------------------------
# Gain
# -----------------------------------------------------------------------------

def mim_unit(width, length, ca, dw):
    """cap_mim_m3_1 of the kit, C = Ca (W + dw)(L + dw), W and L in um."""
    return ca * (width + dw) * (length + dw)


def feedback_factor(c_in, c_f, c_p):
    """beta = Cf / (Cin + Cf + Cp) at the virtual ground."""
    return c_f / (c_in + c_f + c_p)


def loop_gain_error(a0, beta):
    """Closed-loop factor 1 / (1 + 1 / (A0 beta)) of a finite open-loop gain."""
    return 1.0 / (1.0 + 1.0 / (a0 * beta))


def sampling_term(f_chop, r_source, r_on, c_in):
    """Fraction of the chop-period average lost while each input plate
    recharges after a flip, 4 fch (Rs/2 + Ron) Cin, Rs differential."""
    return 4.0 * f_chop * (r_source / 2.0 + r_on) * c_in


def feedback_delay_term(f_chop, delay):
    """Fraction gained while the feedback chopper makes `delay` after the
    input chopper: for that time the input has flipped and the feedback has
    not, so the loop drives the output outward by about 2 Vin (Cin/Cf)
    2 pi fu delay, and the closed loop returns it within 1 / (2 pi fu).
    Twice a period this adds 4 fch delay of the output."""
    return 4.0 * f_chop * delay


def closed_loop_gain(c_in, c_f, c_p, a0, f_chop, r_source, r_on, delay=0.0):
    """Chop-period-averaged gain for a DC input."""
    beta = feedback_factor(c_in, c_f, c_p)
    return (c_in / c_f * loop_gain_error(a0, beta)
            * (1.0 - sampling_term(f_chop, r_source, r_on, c_in))
            * (1.0 + feedback_delay_term(f_chop, delay)))


# -----------------------------------------------------------------------------
# Offset
# -----------------------------------------------------------------------------

def offset_unchopped(v_os_after, a1):
    """Cascode and stage-2 mismatch, which stay at baseband, divided by the
    stage-1 gain."""
    return v_os_after / a1


def offset_duty(duty, v_os):
    """Residue of a chopping duty D away from 0.5, 2 (D - 0.5) Vos."""
    return 2.0 * (duty - 0.5) * v_os


def offset_total(mean, sigmas):
    """|mean| + 3 sigma of independent terms."""
    return abs(mean) + 3.0 * math.sqrt(sum(s * s for s in sigmas))


# -----------------------------------------------------------------------------
# Chopped ripple
# -----------------------------------------------------------------------------

def ripple_after_reset(v_os, c_in, c_f, c_p):
    """Square-wave amplitude right after reset, Vos (Cin + Cf + Cp) / Cf, while
    the virtual grounds hold the charge that cancels Vos."""
    return v_os * (c_in + c_f + c_p) / c_f


def ripple_settled(v_os, gbw, f_chop):
    """Amplitude once the pseudo-resistors have drained that charge,
    Vos 2 pi GBW T/4. The drain stops where the area that the settling of each
    edge leaves on the virtual grounds cancels Vos over the period, so the
    output is a square wave with exponential edges of that amplitude."""
    return v_os * 2.0 * math.pi * gbw / (4.0 * f_chop)


# -----------------------------------------------------------------------------
# Noise under chopping
# -----------------------------------------------------------------------------

def power_law(frequency, psd):
    """Fit psd = k f^-alpha by least squares in log-log; returns (k, alpha)."""
    frequency, psd = np.asarray(frequency), np.asarray(psd)
    keep = psd > 0
    if keep.sum() < 2:
        return 0.0, 1.0
    slope, intercept = np.polyfit(np.log(frequency[keep]), np.log(psd[keep]), 1)
    return float(np.exp(intercept)), float(-slope)


def flicker(frequency, k, alpha):
    return k * np.power(np.asarray(frequency, dtype=float), -alpha)


def chopped_flicker(frequency, k, alpha, f_chop, harmonics=99):
    """Baseband density of a flicker source that the choppers move to the odd
    harmonics, with the square wave's weights (2 / pi n)^2 on both sides."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros_like(frequency)
    for n in range(1, harmonics + 1, 2):
        weight = (2.0 / (math.pi * n)) ** 2
        total += weight * (flicker(np.abs(n * f_chop - frequency), k, alpha)
                           + flicker(n * f_chop + frequency, k, alpha))
    return total


def period_average(frequency, period):
    """Power response of an average over one chopping period, sinc^2."""
    return np.sinc(np.asarray(frequency) * period) ** 2


def chopped_noise(frequency, white, baseband, modulated, f_chop):
    """Input-referred density (V^2/Hz) of the averaged output. white is the
    summed white power, baseband and modulated are lists of (k, alpha) for
    flicker sources behind and ahead of the demodulation."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.full_like(frequency, white)
    for k, alpha in baseband:
        psd += flicker(frequency, k, alpha)
    for k, alpha in modulated:
        psd += chopped_flicker(frequency, k, alpha, f_chop)
    return psd * period_average(frequency, 1.0 / f_chop)


# -----------------------------------------------------------------------------
# Common-mode rejection
# -----------------------------------------------------------------------------

def chop_residue(frequency, period):
    """What a period average leaves of an error that the demodulation moves to
    the chopping frequency, |(1/T) integral of chop(t) exp(j w t)|
    = 4 sin^2(w T / 4) / (w T), about pi f T / 2."""
    wt = 2.0 * math.pi * np.asarray(frequency, dtype=float) * period
    return 4.0 * np.sin(wt / 4.0) ** 2 / wt


def cm_source_imbalance(frequency, c_cm, delta_rs):
    """Input-referred differential per volt of common mode: the common-mode
    current of each pin, j w Ccm, through unequal source resistances."""
    return 2.0 * math.pi * np.asarray(frequency) * c_cm * delta_rs


def cm_switch_imbalance(frequency, c_cm, sigma_ron):
    """Baseband part of the same current through mismatched chopper switches:
    half the difference of the two phases' imbalances, one switch sigma."""
    return 2.0 * math.pi * np.asarray(frequency) * c_cm * sigma_ron


def cm_capacitor_mismatch(frequency, c_cm, c_in, mismatch, period):
    """Unequal input capacitors turn the plate-to-ground common mode into a
    differential charge on the virtual grounds, ahead of the demodulation."""
    return mismatch * c_cm / c_in * chop_residue(frequency, period)


def cm_amplifier(frequency, vg_cm, conversion, mismatch_ahead, mismatch_behind, period):
    """Common mode at the pair's gates turned differential by mismatch. The
    tail's output conductance gives a common-mode current of conversion =
    g_tail / (2 gm) of the pair's differential one, which mismatch ahead of
    the demodulation leaves at the chop residue and mismatch behind it (the
    cascodes and stage 2) leaves at baseband."""
    return (np.abs(vg_cm) * conversion
            * (mismatch_ahead * chop_residue(frequency, period) + mismatch_behind))


def cmrr_db(*terms):
    """Rejection in dB from input-referred differentials per volt of common
    mode, added in amplitude."""
    total = np.sum(np.abs(np.array(terms, dtype=float)), axis=0)
    return -20.0 * np.log10(total)
