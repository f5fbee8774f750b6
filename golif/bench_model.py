# ------------------------------------------------------------------------------
# bench_model.py: state-space model against the transistor filter
# ------------------------------------------------------------------------------
import json

from golif import blocks, model, spice

NOISE_BAND_HZ = (0.5, 1000.0)


def figures(normal, test, filter_fc):
    """The model's figures at this corner, and its f_c against the transistors'."""
    marr, gauss = normal.at_rest("marr"), normal.at_rest("gauss")
    fc = marr.centre_frequency()
    found = {"model_fc_hz": fc, "filter_fc_hz": filter_fc,
             "fc_error_pct": 100.0 * abs(fc - filter_fc) / filter_fc,
             "signed_fc_error_pct": 100.0 * (fc - filter_fc) / filter_fc,
             "model_l2_marr_pct": marr.l2_error("marr", fc),
             "model_l2_gauss_pct": gauss.l2_error("gauss", fc),
             "model_rest_input_mv": 1e3 * max(abs(value) for value in normal.rest_inputs("marr"))}

    # test mode
    test_fc = test.at_rest("marr").centre_frequency()
    found["model_test_fc_hz"] = test_fc
    found["model_tm_ratio"] = test_fc / fc

    # range and noise
    for mode, rest in (("marr", marr), ("gauss", gauss)):
        amplitude = normal.largest_input(mode)
        noise = rest.input_noise(mode, NOISE_BAND_HZ)
        found[f"model_vin_max_mv_{mode}"] = 1e3 * amplitude
        found[f"model_noise_uv_rms_{mode}"] = 1e6 * noise
        found[f"model_dr_db_{mode}"] = model.dynamic_range_db(amplitude, noise)
    found["model_dr_db"] = min(found["model_dr_db_marr"], found["model_dr_db_gauss"])
    return found


def main():
    folder, header, netlist = spice.command_bench()
    normal, parameters = blocks.build(folder, header, netlist)
    test, test_parameters = blocks.build(folder, header, netlist, test=True)
    filter_fc = blocks.filter_centre(folder, header, netlist)

    found = figures(normal, test, filter_fc)
    record = {"normal": parameters, "test": test_parameters, "figures": found}
    (folder / "model.json").write_text(json.dumps(record, indent=2) + "\n")

    # parameters taken from the blocks
    cells = [parameters["otas"][str(index)] for index in range(1, model.ORDER + 1)]
    for index, cell in enumerate(cells, 1):
        print(f"tail{index}_na = {1e9 * cell['tail_a']:.6g}")
        print(f"gm{index}_ns = {1e9 * cell['gm_s']:.6g}")
    print(f"ga_gm_ns = {1e9 * parameters['otas']['a']['gm_s']:.6g}")
    print(f"pole_hz = {cells[0]['pole_hz']:.6g}")
    print(f"v_lin_mv = {1e3 * min(cell['v_lin_v'] for cell in cells):.6g}")
    for index, value in enumerate(parameters["capacitance_f"], 1):
        print(f"c{index}_pf = {1e12 * value:.6g}")

    spice.print_figures(found)
    return 0


if __name__ == "__main__":
    spice.exit_with(main)
