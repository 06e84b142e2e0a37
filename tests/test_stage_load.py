# Copies of drawn blocks that benches carry as kit devices must follow the sheets: the power stage
# that loads the phase generator, and the drivers that the power stage's own bench puts on its gates.
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SHEET = ROOT / "xschem" / "power_stage.sch"
COPY = ROOT / "bench" / "stage_load.spice"
# flying units as drawn, 31.43 um MIM squares
UNITS = {"C1": 5, "C2": 5}


def sheet_devices(text):
    """Transistors and MIM capacitors of the sheet, by instance name."""
    devices = {}
    for match in re.finditer(r"^C \{sky130_fd_pr/(\w+)\.sym\} [^{]*\{name=(\S+) ([^}]*)", text, re.MULTILINE):
        symbol, name, rest = match.groups()
        values = dict(re.findall(r"\b(W|L|nf)=([0-9.]+)", rest))
        devices[name] = {"symbol": symbol, **{key: float(value) for key, value in values.items()}}
    return devices


def copy_devices(text):
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if not models:
            continue
        values = {key: float(value) for key, value in re.findall(r"\b(W|L|nf|ad|as|pd|ps)=([0-9.]+)", line)}
        devices[words[0]] = {"model": models[0], **values}
    return devices


def junctions(width, fingers):
    finger = width / fingers
    return {"ad": int((fingers + 1) / 2) * finger * 0.29, "as": int((fingers + 2) / 2) * finger * 0.29,
            "pd": 2 * int((fingers + 1) / 2) * (finger + 0.29), "ps": 2 * int((fingers + 2) / 2) * (finger + 0.29)}


def differences(sheet_text, copy_text):
    sheet, copy = sheet_devices(sheet_text), copy_devices(copy_text)
    found = []
    for name, device in sheet.items():
        if device["symbol"] == "cap_mim_m3_1":
            base = name.split("[")[0]
            if base == "COUT":
                continue
            prefix = "xboot" if base == "CBOOT" else f"x{base.lower()}_"
            units = [key for key in copy if key == prefix or (prefix.endswith("_") and key.startswith(prefix))]
            if len(units) != UNITS.get(base, 1):
                found.append(f"{name}: {len(units)} units in the copy")
            for unit in units:
                if (copy[unit].get("W"), copy[unit].get("L")) != (device["W"], device["L"]):
                    found.append(f"{unit}: W and L differ from {name}")
            continue
        key = "x" + re.sub(r"^M(S)?", lambda hit: "s" if hit.group(1) else "", name).lower()
        if key not in copy:
            found.append(f"{name}: no {key} in the copy")
            continue
        entry = copy[key]
        if device["symbol"] not in entry["model"]:
            found.append(f"{key}: {entry['model']} against {device['symbol']}")
        for size in ("W", "L", "nf"):
            if entry.get(size) != device[size]:
                found.append(f"{key}: {size} {entry.get(size)} against {device[size]}")
        for area, value in junctions(device["W"], int(device["nf"])).items():
            if area not in entry or abs(entry[area] - value) > 1e-3 * max(value, 1):
                found.append(f"{key}: {area} {entry.get(area)} against {value:.4g}")
    return found


def test_copy_follows_the_sheet():
    assert differences(SHEET.read_text(), COPY.read_text()) == []


def test_every_switch_is_compared():
    names = set(sheet_devices(SHEET.read_text()))
    assert {"MS1A", "MS1B", "MS2A", "MS2B", "MS3A", "MS3B", "MS4A", "MS4B", "MS5",
            "MBPRE", "MBUP", "MBDN", "CBOOT"} <= names


@pytest.mark.parametrize("old, new", [
    ("xs4b b2 par 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=26", "xs4b b2 par 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=34"),
    ("xboot boot ser sky130_fd_pr__cap_mim_m3_1 W=17 L=17", "xboot boot ser sky130_fd_pr__cap_mim_m3_1 W=14 L=14"),
])
def test_a_changed_size_is_found(old, new):
    text = COPY.read_text()
    assert old in text
    assert differences(SHEET.read_text(), text.replace(old, new))


def test_a_missing_device_or_unit_is_found():
    lines = COPY.read_text().splitlines()
    without_s5 = "\n".join(line for line in lines if not line.startswith("xs5 "))
    without_unit = "\n".join(line for line in lines if not line.startswith("xc2_5 "))
    assert any("MS5" in item for item in differences(SHEET.read_text(), without_s5))
    assert any("C2" in item for item in differences(SHEET.read_text(), without_unit))


def test_an_unreadable_sheet_fails():
    with pytest.raises(KeyError):
        differences("C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MS1A L=0.5 nf=2}", COPY.read_text())


# The power stage's own bench drives its gates through copies of the phase generator's drivers.
DRIVERS = {"xsn1": "MS2n0", "xsp1": "MS2p0", "xsn2": "MS2n1", "xsp2": "MS2p1",
           "xbn1": "MS1n0", "xbp1": "MS1p0", "xbn2": "MS1n1", "xbp2": "MS1p1",
           "xpn1": "MPARn0", "xpp1": "MPARp0", "xpn2": "MPARn1", "xpp2": "MPARp1"}


def test_series_bench_drivers_follow_the_phase_generator():
    sheet = sheet_devices((ROOT / "xschem" / "phase_gen.sch").read_text())
    bench = copy_devices((ROOT / "bench" / "power_stage_series.sp").read_text())
    for copy_name, sheet_name in DRIVERS.items():
        for size in ("W", "L", "nf"):
            assert bench[copy_name][size] == sheet[sheet_name][size], (copy_name, sheet_name, size)
