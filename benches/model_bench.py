"""Model f0 against the transistor filter"""

from benches import blocks
from benches.bench import figure, main, say, sweep
from wimtrimfilter import model
from wimtrimfilter.measure import peak
from wimtrimfilter.trim import MID_CODE

BENCH = "model"

# refits of the parameters at the model's own f0
REFITS = 3


def model_parameters(raw, freq_hz, temp):
    """Both cores and the passives of the model, fitted at one frequency."""
    core = model.cfoa_from_dict(blocks.core_parameters(raw, freq_hz))
    fitted = blocks.passive_parameters(raw, freq_hz)
    passives = model.passives_from_dict({
        "rs": 200.0, "cin": fitted["cin"],
        "r1": fitted["r1"], "r1_in_cap": fitted["in_cap"], "r1_x_cap": fitted["x1_cap"],
        "rq": fitted["rq"], "rq_o_cap": fitted["o1_cap"], "rq_x_cap": 0.0,
        "rb": fitted["rb"], "rb_o_cap": 0.0, "rb_x_cap": fitted["x2_cap"],
        "c1": fitted["c1"], "rs1": fitted["rs1"], "c2": fitted["c2"],
        "buffer_gain": fitted["buffer_gain"], "buffer_tau": fitted["buffer_tau"],
        "buffer_in_cap": fitted["buffer_cap"], "temperature_c": temp,
    })
    return core, passives


def model_f0(raw, temp, bench=BENCH):
    """f0 of the model, its parameters refitted at its own f0 until it settles."""
    freq_hz = blocks.FIT_HZ
    for _ in range(REFITS):
        core, passives = model_parameters(raw, freq_hz, temp)
        freq_hz = model.f0(core, core, passives)
        say(bench, f"model f0 {freq_hz / 1e6:.3f} MHz")
    return freq_hz, core, passives


def run_bench(run):
    say(BENCH, f"block runs at code {MID_CODE}, {run.temp:g} C and {run.vdd:g} V (corner {run.corner})")
    raw = blocks.run_blocks(run, "blocks", MID_CODE)
    predicted, core, passives = model_f0(raw, run.temp)
    say(BENCH, "core " + ", ".join(f"{name} {getattr(core, name):.4g}" for name in ("ax", "rn", "kz", "cn", "rz", "cz", "ao", "ro")))
    say(BENCH, "passives " + ", ".join(f"{name} {getattr(passives, name):.4g}" for name in ("r1", "rq", "rb", "c1", "rs1", "c2")))

    # transistor filter at the same code and conditions
    say(BENCH, f"transistor filter at code {MID_CODE}")
    freq, to_emf, to_pin = sweep(run, "filter_mid_code", MID_CODE)
    measured = peak(freq, to_emf, "Vout/Vemf").freq_hz

    figure("f0_model_mhz", predicted / 1e6)
    figure("f0_transistors_mhz", measured / 1e6)
    figure("f0_err_pct", abs(predicted / measured - 1) * 100)

    # planning figures of the model beside the transistors', judged by no row
    figure("gain_model_db", model.peak_gain_db(core, core, passives))
    figure("gain_transistors_db", peak(freq, to_pin, "Vout/Vin").gain_db)
    noise = model.input_noise(core, core, passives)
    figure("noise_model_nv", noise.density * 1e9)
    say(BENCH, "noise shares " + ", ".join(f"{name} {share:.3f}" for name, share in noise.shares.items()))
    figure("offset_model_mv", model.output_offset(core, core, passives) * 1e3)


if __name__ == "__main__":
    main(BENCH, run_bench)
