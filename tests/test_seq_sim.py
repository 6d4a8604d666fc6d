import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RUNNER = os.path.join(ROOT, "scripts", "seq_sim.py")
RTL = os.path.join(ROOT, "rtl", "seq.sv")
PARAMS = os.path.join(HERE, "cases", "model_design.params")
FAULT = os.path.join(HERE, "faults", "seq_held_range.patch")


def figure(text, name):
    values = re.findall(rf"(?m)^{name} = (\d+)$", text)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return int(values[0])


def start(work, rtl=RTL, params=PARAMS):
    return subprocess.Popen([sys.executable, RUNNER, "--rtl", str(rtl), "--params", str(params), "--work", str(work)],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("seq_sim")

    # apply the planted fault to a copy
    patched = base / "patched"
    (patched / "rtl").mkdir(parents=True)
    shutil.copy(RTL, patched / "rtl" / "seq.sv")
    subprocess.run(["patch", "-p1", "-s", "-i", FAULT], cwd=patched, check=True)

    # leave POL out of the reset
    unreset = base / "unreset.sv"
    text = open(RTL).read()
    assert text.count("            pol   <= 1'b0;\n") == 1
    unreset.write_text(text.replace("            pol   <= 1'b0;\n", ""))

    # run the three side by side
    started = {
        "clean": start(base / "clean"),
        "fault": start(base / "fault", rtl=patched / "rtl" / "seq.sv"),
        "unreset": start(base / "unreset", rtl=unreset),
    }
    results = {}
    for name, process in started.items():
        out, err = process.communicate()
        results[name] = (process.returncode, out, err)
    return results


def test_clean_rtl_passes(runs):
    code, out, err = runs["clean"]
    print(out)
    assert code == 0, err
    assert figure(out, "failures") == 0
    assert figure(out, "unknown_outputs") == 0
    assert "FAIL" not in out


def test_planted_fault_is_caught(runs):
    code, out, err = runs["fault"]
    assert code == 0, err
    assert figure(out, "failures") > 0
    assert re.search(r"(?m)^FAIL .*wide at half peak", out)


def test_output_left_out_of_reset_is_unknown(runs):
    code, out, err = runs["unreset"]
    assert code == 0, err
    assert figure(out, "unknown_outputs") >= 1
    assert "POL is x just after the reset edge" in out


def test_rtl_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "seq.sv"
    broken.write_text(open(RTL).read().replace("endmodule", ""))
    process = start(tmp_path / "work", rtl=broken)
    out, err = process.communicate()
    assert process.returncode != 0
    assert "iverilog failed" in err
    assert not re.search(r"(?m)^(failures|unknown_outputs) = ", out)


def garble(lines):
    return [line.replace("slope_up_code2 = 0.0182", "slope_up_code2 = fast") for line in lines]


@pytest.mark.parametrize("edit", [
    None,
    lambda lines: [line for line in lines if not line.startswith("slope_down_code1 ")],
    garble,
    lambda lines: lines + ["gain_a1 = 1.6\n"],
    lambda lines: [line.replace("slope_up_code2 = 0.0182", "slope_up_code2 = 0.01.82") for line in lines],
], ids=["missing_file", "parameter_missing", "not_a_number", "given_twice", "trailing_text"])
def test_bad_parameter_file_fails(tmp_path, edit):
    params = tmp_path / "model.params"
    if edit is not None:
        lines = open(PARAMS).readlines()
        changed = edit(lines)
        assert changed != lines
        params.write_text("".join(changed))
    process = start(tmp_path / "work", params=params)
    out, err = process.communicate()
    print(out, err)
    assert process.returncode != 0
    assert not re.search(r"(?m)^(failures|unknown_outputs) = ", out)
