"""Parameters of the behavioural model from the block runs at one corner.

Each block is reduced to its differential Y-parameters at the carrier, referred to
the 100 ohm differential reference of towlna/network.py. The stages add the correlated white
noise currents at their two ports and the saturation current of their forward transadmittance.
"""

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from towlna.network import mixed_mode, s_to_y
from towlna.tone import tone_amplitude

DIFFERENTIAL_Z0 = 100.0


def differential_y(s):
    """Differential Y of a block from its single-ended S at 50 ohm.

    A 4-port (in+, in-, out+, out-) gives the 2x2 differential two-port, a 2-port
    (+, -) the 1x1 admittance of a differential one-port.
    """
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] == (4, 4):
        return s_to_y(mixed_mode(s)["dd"], DIFFERENTIAL_Z0)
    if s.shape[-2:] == (2, 2):
        sdd = (s[..., 0, 0] - s[..., 0, 1] - s[..., 1, 0] + s[..., 1, 1]) / 2
        return s_to_y(sdd[..., np.newaxis, np.newaxis], DIFFERENTIAL_Z0)
    raise ValueError(f"a block has 2 or 4 single-ended ports, not shape {s.shape}")


def port_noise(y, runs):
    """Noise currents at the two ports of a stage, from noise runs between known terminations.

    Each run is (termination, input_psd, output_psd): the 2x2 admittance across the
    ports, and the voltage densities (V^2/Hz) that a noise run gave across the input and
    the output. With Z the inverse of y plus the termination, each density is

        |z_r1|^2 s1 + |z_r2|^2 s2 + 2 Re(z_r1 conj(z_r2) c)

    for the row r of its port, where s1 and s2 are the current densities (A^2/Hz) and c
    their correlation <i1 conj(i2)>. Two runs whose terminations differ at both ports
    give the four real unknowns. Returns (s1, s2, c).
    """
    y = np.asarray(y, dtype=complex)
    if y.shape != (2, 2):
        raise ValueError(f"a stage is one 2x2 Y matrix, not shape {y.shape}")
    rows, densities = [], []
    for termination, input_psd, output_psd in runs:
        z = np.linalg.inv(y + np.asarray(termination, dtype=complex))
        for row, value in ((0, input_psd), (1, output_psd)):
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"noise density must be positive, got {value}")
            cross = z[row, 0] * np.conj(z[row, 1])
            rows.append([abs(z[row, 0]) ** 2, abs(z[row, 1]) ** 2, 2 * cross.real, -2 * cross.imag])
            densities.append(value)
    if len(rows) != 4:
        raise ValueError(f"need exactly two noise runs, got {len(rows) // 2}")
    matrix = np.array(rows)
    scale = np.max(np.abs(matrix), axis=0)
    if np.linalg.cond(matrix / scale) > 1e9:
        raise ValueError("the two noise runs do not tell the correlation apart; their terminations must differ at both ports")
    s1, s2, real, imaginary = np.linalg.solve(matrix / scale, densities) / scale
    correlation = complex(real, imaginary)
    # a correlation a little above one is the rounding of the noise runs
    if s1 <= 0 or s2 <= 0 or abs(correlation) ** 2 > 1.001 * s1 * s2:
        raise ValueError(f"the noise runs give no physical port noise (s1 {s1:.3g}, s2 {s2:.3g}, c {correlation:.3g})")
    return float(s1), float(s2), correlation


_ANGLES = (np.arange(2048) + 0.5) * np.pi / 2048


def tanh_ratio(x):
    """Fundamental of tanh(x sin t) over x: the large-signal share of the small-signal
    gain of a tanh transconductor driven to x times its saturation level."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    if np.any(x < 0) or not np.all(np.isfinite(x)):
        raise ValueError("drive must be finite and not negative")
    result = np.ones_like(x)
    driven = x > 1e-6
    values = x[driven, np.newaxis]
    fundamental = 2 / np.pi * np.sum(np.tanh(values * np.sin(_ANGLES)) * np.sin(_ANGLES), axis=1) * np.pi / _ANGLES.size
    result[driven] = fundamental / x[driven]
    return result


def saturation_current(drive, ratio):
    """Saturation current of the tanh law that fits a stage's compression.

    drive holds the amplitudes |y21 v1| of the linear forward current, ratio the
    measured fundamental over it at each step. Steps between 0.5 and 0.99 are fitted,
    in log ratio, and at least two are needed.
    """
    drive = np.asarray(drive, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if drive.ndim != 1 or drive.shape != ratio.shape:
        raise ValueError("drive and ratio must be 1-D and of equal length")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(ratio))) or np.any(drive <= 0):
        raise ValueError("drive must be positive and both finite")
    used = (ratio > 0.5) & (ratio < 0.99)
    if np.count_nonzero(used) < 2:
        raise ValueError(f"need two steps with 1% to 50% of compression, the ratios are {np.round(ratio, 3)}")

    # a first guess from the most compressed step
    strongest = np.argmin(np.where(used, ratio, np.inf))
    level = brentq(lambda x: tanh_ratio(x)[0] - ratio[strongest], 1e-4, 50.0)
    guess = np.log(drive[strongest] / level)

    def misfit(log_isat):
        return np.sum(np.log(tanh_ratio(drive[used] / np.exp(log_isat)) / ratio[used]) ** 2)

    best = minimize_scalar(misfit, bracket=(guess - 0.5, guess, guess + 0.5))
    return float(np.exp(best.x))


def step_phasors(time, signal, frequency, step_ends, cycles):
    """Complex amplitude of the tone over the last whole cycles before each step end."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    # the last time point may fall short of the stop time by a rounding
    slack = 0.01 / frequency
    phasors = []
    for end in step_ends:
        if end > time[-1] + slack:
            raise ValueError(f"the record ends at {time[-1]:.4g} s, before the step that ends at {end:.4g} s")
        inside = time <= end
        amplitude, phase = tone_amplitude(time[inside], signal[inside], frequency, cycles)
        phasors.append(amplitude * np.exp(1j * phase))
    return np.array(phasors)


def forward_compression(y, v1, v2, i2):
    """Forward current of a stage over its linear value, at each step.

    v1 and v2 are the differential port voltage phasors and i2 the current into the
    output port. The model's forward source is y21 - y12 (the rest of y21 is the pi's
    series branch), so the linear terms y12 v1 and y22 v2 are taken out. The ratio is
    referred to the weakest step, so that the transient's own small error in gain cancels.
    """
    y = np.asarray(y, dtype=complex)
    v1 = np.asarray(v1, dtype=complex)
    forward = np.asarray(i2) - y[1, 1] * np.asarray(v2) - y[0, 1] * v1
    linear = (y[1, 0] - y[0, 1]) * v1
    ratio = np.abs(forward) / np.abs(linear)
    if abs(ratio[0] - 1) > 0.1:
        raise ValueError(f"the weakest step gives {ratio[0]:.3f} of the small-signal forward current, not near 1")
    return np.abs(linear), ratio / ratio[0]


BLOCK_KEYS = {"match_in": "mi", "lna_stage1": "s1", "match_inter": "mm", "lna_stage2": "s2", "match_out": "mo"}


def model_parameters(blocks, detector, noise, saturation, frequency):
    """The instance parameters of towlna_lna.

    blocks maps each cell of BLOCK_KEYS to its 2x2 differential Y, detector is the
    detector's input admittance, noise maps each stage to its two port densities and
    their correlation, and saturation each stage to its saturation current.
    """
    parameters = {"freq": float(frequency)}
    for cell, key in BLOCK_KEYS.items():
        y = np.asarray(blocks[cell], dtype=complex)
        if y.shape != (2, 2):
            raise ValueError(f"{cell}: expected a 2x2 Y matrix, got shape {y.shape}")
        for row in range(2):
            for column in range(2):
                parameters[f"{key}_g{row + 1}{column + 1}"] = float(y[row, column].real)
                parameters[f"{key}_b{row + 1}{column + 1}"] = float(y[row, column].imag)
    for cell in ("lna_stage1", "lna_stage2"):
        key = BLOCK_KEYS[cell]
        first, second, correlation = noise[cell]
        parameters[f"{key}_in1"], parameters[f"{key}_in2"] = float(first), float(second)
        parameters[f"{key}_cr"], parameters[f"{key}_ci"] = complex(correlation).real, complex(correlation).imag
        parameters[f"{key}_isat"] = float(saturation[cell])
    detector = complex(np.asarray(detector).reshape(()))
    parameters["det_g"] = detector.real
    parameters["det_b"] = detector.imag
    for name, value in parameters.items():
        if not np.isfinite(value):
            raise ValueError(f"model parameter {name} is {value}")
    return parameters


def model_card(name, parameters):
    """A .model line of towlna_lna with these parameters, continued over lines."""
    lines = [f".model {name} towlna_lna"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"
