import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from valphi import inductor
from valphi.errors import ConfigError, RangeError
from valphi.kit import Kit

ROOT = Path(__file__).parent.parent
MODEL = ROOT / "models" / "inductor3.spice"
TANK = dict(w=5e-6, s=2.1e-6, d=60e-6, nr_r=2)
TT = dict(rsh_tm2=0.011, rho_sub=50, temp=27)
SS = dict(rsh_tm2=0.0145, rho_sub=37.5, temp=85)
FF = dict(rsh_tm2=0.0075, rho_sub=62.5, temp=0)


# BY HAND

def test_inductance_of_three_turns_by_hand():
    # w 8 um, s 3 um, d 140 um: d_out 200 um, d_avg 170 um, fill 60/340
    fill = 60 / 340
    by_hand = 4e-7 * math.pi * 3 ** 2 * 170e-6 * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)
    model = inductor.inductor3(8e-6, 3e-6, 140e-6, 3, **TT)
    assert model.d_out == pytest.approx(200e-6, rel=1e-12)
    assert model.inductance == pytest.approx(by_hand, rel=1e-9)
    assert 2 * model.l_half * (1 + 0.5) == pytest.approx(by_hand, rel=1e-9)


def test_resistance_at_85_c_by_hand():
    rho = 0.0145 * 3e-6 * (1 + 3800e-6 * (85 - 27))
    depth = math.sqrt(rho / (math.pi * 19.2e9 * 4e-7 * math.pi))
    length = 2 * 8 * math.tan(math.radians(22.5)) * 72.1e-6
    by_hand = rho * length / (5e-6 * depth * (1 - math.exp(-3e-6 / depth)))
    model = inductor.inductor3(**TANK, **SS)
    assert model.skin_depth == pytest.approx(depth, rel=1e-9)
    assert model.resistance == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(6.235, abs=0.001)


def test_substrate_of_the_tank_by_hand():
    length = 2 * 8 * math.tan(math.radians(22.5)) * 72.1e-6
    radius = math.sqrt(length * 5e-6 / 2 / math.pi)
    model = inductor.inductor3(**TANK, **TT)
    assert model.c_ox == pytest.approx(8.8541878128e-12 * 3.9 * length * 5e-6 / 10.83e-6, rel=1e-9)
    assert model.r_sub == pytest.approx(0.5 / (4 * radius), rel=1e-9)
    assert model.c_si == pytest.approx(4 * radius * 8.8541878128e-12 * 11.9, rel=1e-9)
    assert model.r_sub_centre == pytest.approx(model.r_sub / math.sqrt(2), rel=1e-9)


def test_resistance_rises_with_temperature():
    cold = inductor.inductor3(**TANK, rsh_tm2=0.011, rho_sub=50, temp=0).resistance
    warm = inductor.inductor3(**TANK, rsh_tm2=0.011, rho_sub=50, temp=85).resistance
    assert cold < inductor.inductor3(**TANK, **TT).resistance < warm


def test_q_is_the_ratio_of_the_impedance():
    model = inductor.inductor3(**TANK, **TT)
    z = model.impedance(19.2e9)
    assert model.q(19.2e9) == pytest.approx(z.imag / z.real, rel=1e-12)
    assert 10 < model.q(19.2e9) < 15


# AGAINST NGSPICE

def simulate(folder, instance, params, temp):
    Kit("ihp-sg13g2").write_spiceinit(folder)
    (folder / "ac.sp").write_text(f"""inductor3 differential impedance
.include {MODEL}
{params}
.temp {temp}
X1 LA 0 LB 0 inductor3 {instance}
I1 LB LA dc 0 ac 1
.control
set numdgt=10
ac lin 1 1e9 1e9
print real(v(la)-v(lb)) imag(v(la)-v(lb))
ac lin 1 19.2e9 19.2e9
print real(v(la)-v(lb)) imag(v(la)-v(lb))
.endc
.end
""")
    return subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, PDK="ihp-sg13g2"))


@pytest.mark.parametrize("geometry, corner", [(TANK, TT), (TANK, SS), (dict(w=8e-6, s=3e-6, d=140e-6, nr_r=3), FF)])
def test_subcircuit_matches_the_module(tmp_path, geometry, corner):
    instance = " ".join(f"{name}={value!r}" for name, value in geometry.items())
    params = f".param rsh_tm2={corner['rsh_tm2']} rho_sub={corner['rho_sub']}"
    result = simulate(tmp_path, instance, params, corner["temp"])
    assert result.returncode == 0, result.stdout + result.stderr
    real = [float(value) for value in re.findall(r"^real\(.*\) = (\S+)", result.stdout, re.M)]
    imag = [float(value) for value in re.findall(r"^imag\(.*\) = (\S+)", result.stdout, re.M)]
    assert len(real) == len(imag) == 2, result.stdout
    model = inductor.inductor3(**geometry, **corner)

    # 1 GHz: the capacitors hardly load the coil
    assert real[0] == pytest.approx(model.resistance, rel=0.01)
    assert imag[0] / (2 * math.pi * 1e9) == pytest.approx(model.inductance, rel=0.01)

    # 19.2 GHz: the whole network
    assert complex(real[1], imag[1]) == pytest.approx(model.impedance(19.2e9), rel=1e-6)


@pytest.mark.parametrize("missing", ["rsh_tm2", "rho_sub"])
def test_subcircuit_without_a_corner_parameter_fails(tmp_path, missing):
    values = {name: value for name, value in TT.items() if name not in (missing, "temp")}
    params = ".param " + " ".join(f"{name}={value}" for name, value in values.items())
    result = simulate(tmp_path, "w=5u s=2.1u d=60u nr_r=2", params, 27)
    output = result.stdout + result.stderr
    assert result.returncode != 0 or re.search(r"error", output, re.I)
    assert f"Undefined parameter [{missing}]" in output


# GENERATED FILE

def test_committed_model_is_what_the_generator_writes():
    assert MODEL.read_text() == inductor.render()


def test_generator_writes_the_file(tmp_path):
    output = tmp_path / "inductor3.spice"
    assert inductor.main(["--output", str(output)]) == 0
    assert output.read_text().startswith("* Generated by `python -m valphi.inductor`")


def test_model_gives_no_default_to_the_corner_parameters():
    header = next(line for line in MODEL.read_text().splitlines() if line.startswith(".subckt"))
    assert "rsh_tm2" not in header and "rho_sub" not in header
    assert not re.search(r"^\.param\s+(rsh_tm2|rho_sub)\b", MODEL.read_text(), re.M)


# PCELL MINIMUM DIAMETER

# Figures of the kit's own inductor_minD, which rounds on 5 nm.
@pytest.mark.parametrize("w, s, nr_r, least", [
    (5, 2.1, 2, 50.585),
    (2, 2.1, 2, 25.84),
    (10, 3, 2, 95.755),
    (5, 2.1, 1, 29.25),
    (5, 2.1, 3, 84.76),
    (4, 2.1, 3, 71.675),
])
def test_minimum_diameter_of_the_kit(w, s, nr_r, least):
    assert inductor.minimum_diameter(w * 1e-6, s * 1e-6, nr_r) == pytest.approx(least, abs=1e-9)
    inductor.inductor3(w * 1e-6, s * 1e-6, least * 1e-6, nr_r, **TT)
    with pytest.raises(RangeError, match=f"minimum of {least:g} um"):
        inductor.inductor3(w * 1e-6, s * 1e-6, (least - 0.01) * 1e-6, nr_r, **TT)


def test_diameter_is_never_raised():
    above = inductor.inductor3(5e-6, 2.1e-6, 50.595e-6, 2, **TT)
    assert above.d == 50.595e-6
    with pytest.raises(RangeError, match="50.585"):
        inductor.inductor3(5e-6, 2.1e-6, 50.575e-6, 2, **TT)


def test_wider_trace_raises_the_minimum():
    # 60 um is enough for w 5 um but not for w 10 um
    inductor.inductor3(5e-6, 2.1e-6, 60e-6, 2, **TT)
    with pytest.raises(RangeError, match="minimum of 95.755 um"):
        inductor.inductor3(10e-6, 3e-6, 60e-6, 2, **TT)
    inductor.inductor3(10e-6, 3e-6, 95.755e-6, 2, **TT)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("name", ["rsh_tm2", "rho_sub", "temp"])
def test_missing_corner_value_fails(name):
    with pytest.raises(ConfigError, match=f"{name} is missing"):
        inductor.inductor3(**TANK, **dict(TT, **{name: None}))


@pytest.mark.parametrize("name, value", [
    ("rsh_tm2", "0.011"), ("rsh_tm2", float("nan")), ("rsh_tm2", 0), ("rho_sub", -50),
    ("w", None), ("d", float("inf")), ("nr_r", 0), ("nr_r", 2.5), ("nr_r", True),
])
def test_garbled_input_fails(name, value):
    arguments = dict(TANK, **TT)
    arguments[name] = value
    with pytest.raises(ConfigError, match=name):
        inductor.inductor3(**arguments)


def test_corner_without_sheet_resistance_fails(tmp_path):
    corners = tmp_path / "limits.toml"
    corners.write_text('[[corner]]\nname = "tt"\ntemp = 27\nparams = {rho_sub = 50}\n')
    with pytest.raises(ConfigError, match="rsh_tm2 is missing"):
        inductor.corner_table(ROOT / "design" / "lcvco16.toml", corners)
