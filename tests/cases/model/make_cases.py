"""Writes the test cases of tests/test_model.py in this folder (python3 make_cases.py):
good.json, a parameter file of round figures near the typical corner's, and one broken copy
of it for each way that riglume.model.read_params must refuse a file."""

import json
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
SIDE = {"a0": 15.0, "tau_a": 57e-12, "c_in": 1.11e-12, "r_in": 250e3, "r_f": 4800.0, "i_b1": 0.65e-6,
        "e_n": 1.5e-9, "g_b0": 0.964, "tau_b": 8e-12, "v_nb": 1.0e-9}
SUPPLY = {"h_s": [[0.01, 0.0], [0.01, 0.001], [0.012, 0.004]],
          "i_sc": [[0.0, 1e-6], [0.0, 1e-5], [0.0, 1e-4]],
          "h_b": [[0.001, 0.0], [0.001, 0.0], [0.001, 0.0]]}
GOOD = {"about": "test case for riglume.model, written by tests/cases/model/make_cases.py",
        "temp_c": 27.0, "signal": SIDE, "replica": dict(SIDE, r_f=4801.0),
        "supply": {"f": [1e5, 1e6, 5e7], "signal": SUPPLY, "replica": SUPPLY}}


def dump(name, data):
    with open(HERE / name, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


def copy():
    return json.loads(json.dumps(GOOD))


def main():
    dump("good.json", GOOD)
    text = (HERE / "good.json").read_text()
    (HERE / "truncated.json").write_text(text[: len(text) // 2])
    (HERE / "nan_e_n.json").write_text(text.replace('"e_n": 1.5e-09', '"e_n": NaN', 1))
    bad = copy(); del bad["signal"]["r_f"]; dump("missing_r_f.json", bad)
    bad = copy(); bad["replica"]["a0"] = "15"; dump("string_a0.json", bad)
    bad = copy(); bad["signal"]["c_in"] = -1.1e-12; dump("negative_c_in.json", bad)
    bad = copy(); bad["signal"]["a0"] = -15.0; dump("negative_a0.json", bad)
    bad = copy(); bad["signal"]["gain"] = 3; dump("unknown_name.json", bad)
    bad = copy(); bad["supply"]["signal"]["h_s"] = bad["supply"]["signal"]["h_s"][:2]; dump("short_table.json", bad)


if __name__ == "__main__":
    main()
