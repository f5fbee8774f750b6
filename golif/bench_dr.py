# ------------------------------------------------------------------------------
# bench_dr.py: dynamic range at 1% THD with transistor noise
# ------------------------------------------------------------------------------
import math

import numpy as np

from golif import blocks, measure, model, spice, wavelet

NOISE_BAND_HZ = (0.5, 1000.0)
NOISE_POINTS_PER_DECADE = 50
STEPS_PER_PERIOD = 256


# ------------------------------------------------------------------------------
# transistor noise
# ------------------------------------------------------------------------------
def noise_deck(header, netlist, mode):
    low, high = NOISE_BAND_HZ
    control = ["save v(vout)",
               f"ac dec 200 {low:g} {high:g}", "let magnitude = vm(vout)", "wrdata gain.txt magnitude",
               "save all",
               f"noise v(vout) vsignal dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g}",
               "setplot previous", "wrdata noise.txt onoise_spectrum"]
    return blocks.filter_deck(f"Golif dynamic_range: {mode} output noise", header, netlist, mode, control)


def transistor_noise(folder, header, netlist, mode):
    """Output noise of the whole filter over the band, referred to the input by its peak gain (V rms)."""
    place = folder / f"noise_{mode}"
    spice.run(noise_deck(header, netlist, mode), place, "noise", own_init=False)
    frequency, (magnitude,) = measure.read_columns(place / "gain.txt", 1)
    peak = measure.peak_of_magnitude(frequency, magnitude)
    gain = float(np.exp(np.interp(math.log(peak), np.log(frequency), np.log(magnitude))))
    frequency, (spectrum,) = measure.read_columns(place / "noise.txt", 1)
    if np.any(spectrum <= 0):
        raise ValueError(f"{mode}: the output noise spectrum holds a value that is not positive")
    total = float(np.trapezoid(spectrum ** 2, frequency))
    return math.sqrt(total) / gain, peak, gain


# ------------------------------------------------------------------------------
# transistor distortion
# ------------------------------------------------------------------------------
def sine_deck(header, netlist, mode, amplitude, frequency, settle):
    """A sine on VIN from the settled operating point, its last periods written on an even grid."""
    period = 1.0 / frequency
    stop = settle + model.THD_PERIODS * period
    step = period / STEPS_PER_PERIOD
    control = ["save v(vout)", f"tran {step:.6g} {stop:.6g} {settle - step:.6g} {step:.6g}",
               "linearize v(vout)", "wrdata sine.txt v(vout)"]
    signal = f"dc 0 sin(0 {amplitude:.6g} {frequency:.6g})"
    return blocks.filter_deck(f"Golif dynamic_range: {mode} sine at the model's 1% THD input", header, netlist,
                              mode, control, signal=signal)


def transistor_thd(folder, header, netlist, mode, amplitude, frequency, settle):
    place = folder / f"sine_{mode}"
    spice.run(sine_deck(header, netlist, mode, amplitude, frequency, settle), place, "sine", own_init=False)
    time, (vout,) = measure.read_columns(place / "sine.txt", 1)
    start = settle
    grid = start + np.arange(model.THD_PERIODS * STEPS_PER_PERIOD) / (frequency * STEPS_PER_PERIOD)
    if time[0] > grid[0] + 1e-9 or time[-1] < grid[-1] - 1e-9:
        raise ValueError(f"{mode}: the transient does not cover the analysed periods")
    return model.harmonic_distortion(np.interp(grid, time, vout), model.THD_PERIODS)


def main():
    folder, header, netlist = spice.command_bench()
    filter_model, _ = blocks.build(folder, header, netlist)

    found = {}
    for mode in wavelet.MODES:
        rest = filter_model.at_rest(mode)
        amplitude = filter_model.largest_input(mode)
        frequency = rest.peak(mode)[0]
        settle = math.ceil(rest.settling_time(mode) * frequency) / frequency
        noise, peak, gain = transistor_noise(folder, header, netlist, mode)
        found[f"vin_max_mv_{mode}"] = 1e3 * amplitude
        found[f"frequency_hz_{mode}"] = frequency
        found[f"thd_model_pct_{mode}"] = filter_model.thd(mode, amplitude, frequency)
        found[f"thd_transistor_pct_{mode}"] = transistor_thd(folder, header, netlist, mode, amplitude,
                                                             frequency, settle)
        found[f"noise_uv_rms_{mode}"] = 1e6 * noise
        found[f"peak_gain_{mode}"] = gain
        found[f"dr_db_{mode}"] = model.dynamic_range_db(amplitude, noise)
    found["dr_db"] = min(found[f"dr_db_{mode}"] for mode in wavelet.MODES)

    spice.print_figures(found)
    return 0


if __name__ == "__main__":
    spice.exit_with(main)
