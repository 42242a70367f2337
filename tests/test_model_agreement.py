import json
import shutil

import numpy as np
import pytest

from model import agreement, channel, prbs, response

UI = 625e-12
PARAMS = {"dq_input_cap_ff": 87.5, "vdd": 1.2}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    shutil.copy(channel.RLGC_FILE, folder / agreement.RLGC_NAME)
    dq = prbs.prbs7(48)
    aggressors = [prbs.prbs7(48, 0x1B), prbs.prbs7(48, 0x65)]
    levels = {"DQ": dq, "A1": aggressors[0], "A2": aggressors[1]}
    responses = agreement._responses(str(folder / agreement.RLGC_NAME), PARAMS["dq_input_cap_ff"] * 1e-15)
    t = np.arange(0, 48 * UI, 2e-12)
    v = response.waveform(t, levels, UI, 0.0, responses)
    samples = (np.arange(8, 40) + 0.5) * UI + 60e-12
    return folder, t, v, dq, aggressors, samples


def call(run, v, vref=0.6, aggressors=None, params=PARAMS, samples=None):
    folder, t, _, dq, default, default_samples = run
    return agreement.compare(t, v, np.full_like(t, vref), dq, aggressors or default, UI, 0.0, params, folder,
                             default_samples if samples is None else samples)


def test_same_waveform_agrees(run):
    found = call(run, run[2])
    assert found["error_pct"] < 1.0
    assert found["bits"] == 32
    assert 250 < found["model_height_mv"] < 400
    assert 450 < found["model_width_ps"] < 625


def test_smaller_lane_eye_reads_its_error(run):
    # a lane eye at 0.8 of the swing about 0.6 V makes the model 25% high
    found = call(run, 0.6 + 0.8 * (run[2] - 0.6))
    assert found["error_pct"] == pytest.approx(25.0, abs=1.0)
    assert found["lane_height_mv"] == pytest.approx(0.8 * found["model_height_mv"], rel=0.01)


def test_larger_lane_eye_reads_its_error(run):
    found = call(run, 0.6 + 1.25 * (run[2] - 0.6))
    assert found["error_pct"] == pytest.approx(20.0, abs=1.0)


def test_eye_known_answer():
    t = np.arange(-UI, 5 * UI, 1e-12)
    bits = np.array([1, 0, 1, 0])
    v = np.where(bits[np.clip((t // UI).astype(int), 0, 3)] == 1, 0.8, 0.4)
    height, width = agreement.eye(t, v, 0.6, (np.arange(4) + 0.5) * UI, bits, UI)
    assert height == pytest.approx(0.4)
    assert width == pytest.approx(UI, abs=3e-12)


def test_garbled_inputs_fail(run, tmp_path):
    folder, t, v, dq, aggressors, samples = run
    with pytest.raises(agreement.AgreementError):
        call(run, v, aggressors=[aggressors[0]])
    with pytest.raises(agreement.AgreementError):
        call(run, v, params={"vdd": 1.2})
    with pytest.raises(agreement.AgreementError):
        call(run, v, samples=np.array([60 * UI]))
    with pytest.raises(agreement.AgreementError):
        agreement.compare(t, v, np.full_like(t, 0.6), dq, aggressors, UI, 0.0, PARAMS, tmp_path, samples)
    with pytest.raises(agreement.AgreementError):
        call(run, np.full_like(v, 0.6))
    with pytest.raises(agreement.AgreementError):
        call(run, v[:-1])


def test_parameter_file_by_path(run, tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(PARAMS))
    assert call(run, run[2], params=path)["error_pct"] < 1.0
