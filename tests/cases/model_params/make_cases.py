"""Write the access run cases of the model's parameter sets"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# corner ss at each end of both modes, and the typical corner's own point inside the fast range
RUNS = {
    ("ss", "1.0", "-20.0", "1.62"): 1.0,
    ("ss", "1.0", "-20.0", "1.98"): 0.7,
    ("ss", "1", "85", "1.62"): 0.95,
    ("ss", "1", "85", "1.98"): 0.75,
    ("ss", "0.0", "0.0", "1.35"): 1.7,
    ("ss", "0.0", "0.0", "1.45"): 1.4,
    ("ss", "0", "70", "1.35"): 1.5,
    ("ss", "0", "70", "1.45"): 1.3,
    ("tt", "1", "27", "1.8"): 0.8,
}


def log(scale, vdd):
    """An access testbench's printout whose terms scale together, the trip at half the supply."""
    terms = {"t_launch_ns": 0.9 * scale, "t_wordline_ns": 0.2 * scale, "bitline_transient_ns": 0.15 * scale,
             "t_tap_ns": 0.5 * scale, "t_sae_q_ns": 0.6 * scale, "c_rbl_ff": 17.5, "v_trip": float(vdd) / 2,
             "i_read_ua": 150 / scale}
    lines = ["access: replica testbench", "access: critical path"]
    lines += [f"{name} = {value:.5g}" for name, value in terms.items()]
    lines += ["t_access_ns = 2.7", "access: model in Icarus with SRAM16X16_SS", "model_access_ns = 2.6",
              "model_error_pct = 3.7"]
    return "\n".join(lines) + "\n"


def main():
    for (corner, mode, temp, vdd), scale in RUNS.items():
        folder = HERE / f"{corner}_mode_{mode}_temp_{temp}_vdd_{vdd}"
        folder.mkdir(exist_ok=True)
        (folder / "command.log").write_text(log(scale, vdd))
        print(f"make_cases: wrote {folder.relative_to(HERE)}/command.log")


if __name__ == "__main__":
    main()
