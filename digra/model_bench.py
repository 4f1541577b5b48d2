"""The model bench: block runs at the corner, the channel model on their parameters, and both held gains."""

import importlib
import os
import sys
import time
from pathlib import Path

from digra import measure, model_blocks
from digra.measure import MeasureError

LONG_RUNS = ("quad", "window")
SHORT_RUNS = ("bank", "ota", "transconductance", "comparator", "noise")
CONTRACT = (
    "temperature_k", "resistor_p_ohm", "resistor_n_ohm", "feedback_p_f", "feedback_n_f", "hold_f", "integration_s",
    *(f"chopper_ron_q{number}_ohm" for number in range(1, 5)),
    *(f"chopper_ron_slope_q{number}_ohm_per_v" for number in range(1, 5)),
    *(f"chopper_ron_curvature_q{number}_ohm_per_v2" for number in range(1, 5)),
    "chopper_charge_rise_c", "chopper_charge_fall_c",
    *(f"chopper_charge_{kind}_{term}" for kind in ("rise", "fall")
      for term in ("slope_c_per_v", "curvature_c_per_v2", "cubic_c_per_v3")),
    "ota_gain", "ota_gain_compression_per_v2", "ota_gm_s",
    "ota_gm_compression_per_v2", "memory_fraction", "bank_a_gain", "bank_b_gain", "bank_a_pedestal_v",
    "bank_b_pedestal_v", "hold_skew_s", "bank_ron_ohm", "bank_ron_slope_ohm_per_v", "bank_ron_curvature_ohm_per_v2",
    "comparator_offset_v", "dac_step_v", "resistor_ota_noise_v",
)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def block_parameters(folder, logs):
    """Every parameter of the contract from the block runs' logs and tables in folder."""
    time_quad, quad = model_blocks.table(folder, "quad.txt", model_blocks.QUAD_COLUMNS)
    time_window, window = model_blocks.table(folder, "window.txt", 16)
    time_bank, bank = model_blocks.table(folder, "bank.txt", 5)
    sweep, (output,) = model_blocks.table(folder, "ota.txt", 1)
    _, (differential, current) = model_blocks.table(folder, "transconductance.txt", 2)
    if not (Path(folder) / "noise.raw").is_file():
        raise MeasureError(f"no {Path(folder) / 'noise.raw'}")
    noise = model_blocks.raw_ascii((Path(folder) / "noise.raw").read_text())
    values = {name: measure.values(text) for name, text in logs.items()}
    found = {"temperature_k": float(environment("SIGNOFF_TEMP")) + 273.15}
    found.update(model_blocks.quad_parameters(time_quad, quad))
    found.update(model_blocks.window_parameters(time_window, window, values["window"]["level"]))
    found.update(model_blocks.bank_parameters(time_bank, bank, values["bank"]["output_cm"]))
    found["ota_gain"], found["ota_gain_compression_per_v2"] = model_blocks.gain_compression(
        sweep, output, model_blocks.FULL_SCALE_OUTPUT)
    _, found["ota_gm_compression_per_v2"] = model_blocks.transconductance_compression(
        differential, current, model_blocks.SUMMING_REACH)
    found["comparator_offset_v"] = model_blocks.comparator_offset(values["comparator"])
    found["resistor_ota_noise_v"] = model_blocks.resistor_ota_noise(noise)
    return found


def main():
    started = time.process_time()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        model_blocks.write_spiceinit(folder)
        logs, cpu = model_blocks.run_all(LONG_RUNS + SHORT_RUNS, folder, header, netlist)
        for name, seconds in cpu.items():
            print(f"cpu_{name}_s = {seconds:.4g}")
        found = block_parameters(folder, logs)
        missing = [name for name in CONTRACT if name not in found]
        if missing:
            raise MeasureError(f"no value for {', '.join(missing)}")
        text = "".join(f"{name} = {found[name]!r}\n" for name in CONTRACT)
        (folder / "parameters.txt").write_text(text)
        print(text, end="")
        print(f"held_gain_blocks = {found['held_gain_blocks']:.6g}")
        print(f"memory_fraction_zero_windows = {found['memory_fraction_zero_windows']:.6g}")
        for kind in ("rise", "fall"):
            print(f"chopper_charge_{kind}_residual_c = {found[f'chopper_charge_{kind}_residual_c']:.6g}")

        # MODEL
        try:
            model = importlib.import_module("digra.model")
        except ImportError as error:
            raise MeasureError(f"the channel model can't be imported: {error}")
        if not hasattr(model, "evaluate") or not hasattr(model, "Parameters"):
            raise MeasureError("digra.model has no Parameters or evaluate")
        figures = model.evaluate(model.Parameters.from_text(text))
        for name, value in figures.items():
            print(f"{name} = {float(value):.6g}")
        print(f"cpu_s = {sum(cpu.values()) + time.process_time() - started:.4g}")
    except KeyError as error:
        sys.stdout.flush()
        raise SystemExit(f"model bench: a log or the model has no figure {error}")
    except (MeasureError, ValueError) as error:
        sys.stdout.flush()
        raise SystemExit(f"model bench: {error}")


if __name__ == "__main__":
    main()
