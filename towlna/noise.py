"""Noise figure from the input-referred noise of an ngspice .noise run."""

import numpy as np

from towlna.spice import SpiceOutputError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(input_noise_v2_per_hz, source_resistance, source_temperature_k,
                    reference_temperature_k=T0):
    """Noise figure in dB from the input-referred noise in V^2/Hz.

    ngspice refers the output noise to the EMF of the input source, and that
    includes the thermal noise of the source resistor at the circuit
    temperature. We take it out and refer the rest to the source at T0:

        F = 1 + (vn_in^2 - 4 k T_source R) / (4 k T0 R)

    Note that ngspice's inoise_spectrum is in V/sqrt(Hz) unless sqrnoise is
    set, so it must be squared first; noise_figure_from_plot does that from
    the vector type.
    """
    density = np.asarray(input_noise_v2_per_hz, dtype=float)
    resistance = float(source_resistance)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("input noise must be finite and not negative")
    if not resistance > 0 or not source_temperature_k > 0 or not reference_temperature_k > 0:
        raise ValueError("source resistance and temperatures must be positive")

    source_noise = 4 * BOLTZMANN * source_temperature_k * resistance
    reference_noise = 4 * BOLTZMANN * reference_temperature_k * resistance
    factor = 1 + (density - source_noise) / reference_noise

    # F below 1 means the resistance or the temperature given is not the simulated one
    if np.any(factor < 1 - 1e-6):
        raise ValueError("input noise is below the source resistor's own noise")
    return 10 * np.log10(np.maximum(factor, 1.0))


def noise_figure_from_plot(plot, source_resistance, source_temperature_k,
                           reference_temperature_k=T0):
    """Noise figure in dB from the spectrum plot of an ngspice .noise run."""
    spectrum = plot.get("inoise_spectrum")
    kind = plot.types["inoise_spectrum"]
    if kind == "voltage-density":
        density = spectrum**2
    elif kind == "voltage^2-density":
        density = spectrum
    else:
        raise SpiceOutputError(f"{plot.source}: inoise_spectrum is a '{kind}', not a voltage density")
    return noise_figure_db(density, source_resistance, source_temperature_k, reference_temperature_k)
