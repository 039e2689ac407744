import numpy as np

GM = 100e-6
CLOAD = 1e-12
GBW = GM / (2 * np.pi * CLOAD)
P_CASCODE = 50e-6 / (2 * np.pi * 0.5e-12)
P_MIRROR = 50e-6 / (2 * np.pi * 0.4e-12)
FREQ = np.logspace(5, 10, 200001)


def loop_gain(freq, a0, gbw, poles, zeros=()):
    s = 2j * np.pi * freq
    gain = a0 / (1 + s * a0 / (2 * np.pi * gbw))
    for pole in poles:
        gain = gain / (1 + s / (2 * np.pi * pole))
    for zero in zeros:
        gain = gain * (1 + s / (2 * np.pi * zero))
    return gain


def margin(gain):
    index = np.argmax(np.abs(gain) < 1)
    phase = np.unwrap(np.angle(gain))[index]
    return FREQ[index], 180 + np.degrees(phase)


def peaking_db(gain):
    closed = gain / (1 + gain)
    return 20 * np.log10(np.abs(closed).max() / np.abs(closed[0]))


# AS CLAIMED
print(f"GBW {GBW/1e6:.2f} MHz, cascode pole {P_CASCODE/1e6:.2f} MHz, mirror pole {P_MIRROR/1e6:.2f} MHz")
for a0 in (100, 1000):
    gain = loop_gain(FREQ, a0, GBW, (P_CASCODE, P_MIRROR))
    fc, pm = margin(gain)
    print(f"A0 {a0:5d}: crossover {fc/1e6:.2f} MHz, phase margin {pm:.1f} deg, closed-loop peaking {peaking_db(gain):.1f} dB")

# MIRROR POLE WITH ITS DOUBLET ZERO AT TWICE THE POLE
gain = loop_gain(FREQ, 100, GBW, (P_CASCODE, P_MIRROR), zeros=(2 * P_MIRROR,))
fc, pm = margin(gain)
print(f"mirror doublet: crossover {fc/1e6:.2f} MHz, phase margin {pm:.1f} deg")

# SCALE BOTH POLES FOR 50 DEG
for target in (50, 60):
    low, high = 1.0, 20.0
    for _ in range(60):
        scale = (low + high) / 2
        _, pm = margin(loop_gain(FREQ, 100, GBW, (scale * P_CASCODE, scale * P_MIRROR)))
        low, high = (scale, high) if pm < target else (low, scale)
    fc, pm = margin(loop_gain(FREQ, 100, GBW, (scale * P_CASCODE, scale * P_MIRROR)))
    print(f"{target} deg: poles x{scale:.2f} -> {scale*P_CASCODE/1e6:.1f} and {scale*P_MIRROR/1e6:.1f} MHz "
          f"({scale*P_CASCODE/GBW:.2f} and {scale*P_MIRROR/GBW:.2f} x GBW), crossover {fc/1e6:.2f} MHz, pm {pm:.1f}")

# ONE POLE FIXED AT 20 MHz, OTHER MOVED
low, high = 20e6, 1e10
for _ in range(60):
    pole = np.sqrt(low * high)
    _, pm = margin(loop_gain(FREQ, 100, GBW, (pole, P_MIRROR)))
    low, high = (pole, high) if pm < 50 else (low, pole)
print(f"mirror pole kept at {P_MIRROR/1e6:.1f} MHz: 50 deg needs {'no finite' if pole > 5e9 else f'{pole/1e6:.0f} MHz'} for the other pole")

# LOAD CAPACITANCE FOR 50 DEG WITH THE POLES AS CLAIMED
low, high = 1e-12, 20e-12
for _ in range(60):
    cload = (low + high) / 2
    _, pm = margin(loop_gain(FREQ, 100, GM / (2 * np.pi * cload), (P_CASCODE, P_MIRROR)))
    low, high = (cload, high) if pm < 50 else (low, cload)
print(f"poles as claimed: 50 deg needs a load of {cload*1e12:.2f} pF (GBW {GM/(2*np.pi*cload)/1e6:.2f} MHz)")
