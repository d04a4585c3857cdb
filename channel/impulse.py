import numpy as np

from fit import loss_np

REFERENCE_LOSS_DB = 14.0  # the loss formula's length 1
TRANSFORM_POINTS = 1 << 16


def loss_impulse(loss_db, step, length, delay=1e-9, echo=0.0, echo_delay=1.5e-9):
    """Impulse response (1/s, every step seconds, length seconds long) of the loss formula scaled to
    loss_db at 800 MHz, with the minimum phase that its magnitude implies, starting delay late.
    An echo adds a copy echo times as large, echo_delay later."""
    if not (step > 0 and length > delay >= 0 and loss_db >= 0):
        raise ValueError("the impulse needs a positive step, a length beyond its delay and a loss of 0 dB or more")
    count = int(round(length / step))
    if count > TRANSFORM_POINTS // 2:
        raise ValueError(f"{count} samples exceed half of the {TRANSFORM_POINTS}-point transform")
    frequency = np.fft.fftfreq(TRANSFORM_POINTS, step)
    magnitude = np.exp(-loss_np(np.abs(frequency), loss_db / REFERENCE_LOSS_DB))

    # MINIMUM PHASE
    # The real cepstrum of the log magnitude, folded onto positive quefrencies
    cepstrum = np.fft.ifft(np.log(magnitude)).real
    folded = np.zeros(TRANSFORM_POINTS)
    half = TRANSFORM_POINTS // 2
    folded[0] = cepstrum[0]
    folded[1:half] = 2 * cepstrum[1:half]
    folded[half] = cepstrum[half]
    response = np.fft.ifft(np.exp(np.fft.fft(folded))).real / step

    shifted = np.zeros(TRANSFORM_POINTS)
    first = int(round(delay / step))
    shifted[first:] = response[:TRANSFORM_POINTS - first]
    if echo:
        later = int(round(echo_delay / step))
        shifted[later:] += echo * shifted[:TRANSFORM_POINTS - later].copy()
    return shifted[:count]
