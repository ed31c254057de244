import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from lkmon import model

ROOT = Path(__file__).resolve().parent.parent

# a surface with every coefficient different, so that a swapped term shows
KNOWN = {"x00": 0.02, "x10": -0.03, "x20": 0.015, "x01": 0.04, "x11": -0.01,
         "x21": 0.005, "x02": 0.012, "x12": 0.007, "x22": -0.004}


def grid():
    temps, wells = numpy.meshgrid([0, 25, 50, 75, 100], [1.2, 1.5, 1.8])
    return temps.ravel(), wells.ravel()


def test_fit_magnification_recovers_a_known_surface():
    temps, wells = grid()
    ratios = model.magnification(KNOWN, temps, wells)
    fitted = model.fit_magnification(temps, wells, ratios)
    for key, value in KNOWN.items():
        assert fitted[key] == pytest.approx(value, abs=1e-9)
    # at the centre, X is exp(x00)
    assert model.magnification(KNOWN, 50, 1.5)[0] == pytest.approx(math.exp(0.02))
    assert model.magnification(KNOWN, 100, 1.5)[0] == pytest.approx(math.exp(0.02 - 0.03 + 0.015))


@pytest.mark.parametrize("change", ["two temperatures", "negative", "nan", "short"])
def test_fit_magnification_refuses_bad_input(change):
    temps, wells = grid()
    ratios = model.magnification(KNOWN, temps, wells)
    if change == "two temperatures":
        keep = temps <= 25
        temps, wells, ratios = temps[keep], wells[keep], ratios[keep]
    elif change == "negative":
        ratios[3] = -ratios[3]
    elif change == "nan":
        ratios[3] = numpy.nan
    else:
        ratios = ratios[:-1]
    with pytest.raises(ValueError):
        model.fit_magnification(temps, wells, ratios)


def test_fit_offset_recovers_a_known_plane():
    temps = numpy.array([0, 0, 0, 50, 50, 100, 100, 100])
    refs = numpy.array([5e-9, 50e-9, 500e-9, 20e-9, 2e-6, 80e-9, 800e-9, 5e-6])
    known = (0.01, -0.02, 0.03, -0.005)
    offsets = model.offset(known, temps, refs)
    assert model.fit_offset(temps, refs, offsets) == pytest.approx(known, abs=1e-12)


def test_fit_offset_at_one_temperature_has_no_temperature_terms():
    temps = numpy.full(3, 100.0)
    refs = numpy.array([8e-9, 18e-9, 41e-9])
    u = numpy.log10(refs / model.IC) / model.US
    fitted = model.fit_offset(temps, refs, -0.01 + 0.02 * u)
    # t = 1 at 100 C, so the constant takes what the temperature term would have carried
    assert fitted[0] == pytest.approx(-0.01, abs=1e-12)
    assert fitted[2] == pytest.approx(0.02, abs=1e-12)
    assert fitted[1] == 0 and fitted[3] == 0


def test_fit_offset_refuses_no_points():
    with pytest.raises(ValueError):
        model.fit_offset([], [], [])


def test_trip_offset_is_the_mean_in_log_against_the_window():
    # both orders of falling and rising give the same mean
    assert model.trip_offset([1.2e-8], [1.4e-8], [1e-8], 1.3)[0] == pytest.approx(math.sqrt(1.68) / 1.3 - 1)
    assert model.trip_offset([1.4e-8], [1.2e-8], [1e-8], 1.3)[0] == pytest.approx(math.sqrt(1.68) / 1.3 - 1)
    # the window counts: half the window gives twice the trip ratio
    assert model.trip_offset([1e-8], [1e-8], [1e-8], 0.5)[0] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        model.trip_offset([1e-8], [0.0], [1e-8], 1.0)


def test_trim_step():
    # the design law (9 + code) / 12 gives 1/12 a step
    assert model.trim_step(0.75, 1.0, 16 / 12) == pytest.approx(1 / 12)
    assert model.trim_step(0.70, 1.0, 1.40) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        model.trim_step(0.75, 1.0, 16 / 12, low=7, high=0)
    with pytest.raises(ValueError):
        model.trim_step(0.0, 1.0, 1.3)


def test_card():
    text = model.card("fit", {"x00": 0.5, "trimstep": 1 / 12})
    assert text.splitlines() == [".model fit lkmon", "+ x00=0.5", "+ trimstep=0.0833333333"]
    with pytest.raises(ValueError):
        model.card("fit", {})


# the compiled model itself: each flag trips where its equation says

DECK = """model trips
.model fit lkmon x00={x00} dnom0={dnom0} trimstep={trimstep}
vsup vdd 0 1.2
vwell vnw 0 1.5
ven en 0 {en}
vtrim2 trim2 0 {trim2}
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}
iref 0 iref 10n
irep 0 rep 5u
nmodel vdd 0 vnw iref en trim2 trim1 trim0 flag_hi flag_nom flag_lo rep fit
.control
pre_osdi {osdi}
option temp = 50
dc irep 1u 30u 2n
let leak = v(rep)
foreach flag hi nom lo
  meas dc trip find leak when v(flag_$flag)=0.6 rise=1
  echo "trip_$flag = $&trip"
end
let flagged = v(flag_lo)
let last = flagged[length(flagged) - 1]
echo "top_flag = $&last"
.endc
.end
"""


def run_model(tmp_path, **values):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    osdi = tmp_path / "lkmon.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "lkmon.va"), "-o", str(osdi)], check=True,
                   capture_output=True, timeout=300)
    inputs = {"x00": 0.0, "dnom0": 0.0, "trimstep": 1 / 12, "en": 1.2, "trim2": 0, "trim1": 1.2,
              "trim0": 1.2, "osdi": osdi, **values}
    (tmp_path / "deck.sp").write_text(DECK.format(**inputs))
    env = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=env)
    printed = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("trip_hi", "trip_nom", "trip_lo", "top_flag"):
            try:
                printed[words[0]] = float(words[2])
            except ValueError:
                pass
    return printed


def test_compiled_model_trips_at_its_windows(tmp_path):
    # X = 1.1 and a +2% offset on the 1x flag: 1x trip at 1000 * 10 nA * 1.02 / 1.1
    printed = run_model(tmp_path, x00=math.log(1.1), dnom0=0.02)
    assert printed["trip_nom"] == pytest.approx(1000 * 10e-9 * 1.02 / 1.1, rel=1e-3)
    assert printed["trip_hi"] == pytest.approx(1000 * 10e-9 * 1.3 / 1.1, rel=1e-3)
    assert printed["trip_lo"] == pytest.approx(1000 * 10e-9 * 0.75 / 1.1, rel=1e-3)
    assert printed["top_flag"] == pytest.approx(1.2, abs=1e-6)


def test_compiled_model_reads_the_trim_code(tmp_path):
    # code 110: (9 + 6) / 12 of the windows
    printed = run_model(tmp_path, trim2=1.2, trim1=1.2, trim0=0)
    assert printed["trip_nom"] == pytest.approx(1000 * 10e-9 * 15 / 12, rel=1e-3)


def test_compiled_model_holds_the_flags_low_when_disabled(tmp_path):
    printed = run_model(tmp_path, en=0)
    assert "trip_nom" not in printed
    assert printed["top_flag"] == pytest.approx(0, abs=1e-6)


def test_png_comment():
    from lkmon.png import with_comment

    header = b"\x89PNG\r\n\x1a\n" + b"\x00\x00\x00\x0dIHDR" + bytes(13) + b"\x00\x00\x00\x00"
    marked = with_comment(header + b"rest", "made here")
    assert marked.startswith(header)
    assert marked.endswith(b"rest")
    assert b"tEXtComment\x00made here" in marked
    with pytest.raises(ValueError):
        with_comment(b"GIF89a" + bytes(40), "made here")
