import numpy as np
import pytest

from model import overstress

# A sampler with a nested gate stage and one switch, an inverter outside it
# that must be ignored, and both samplers under a parent like the core.
NETLIST = """* synthetic run
.subckt stage top gate vss
xpass gate z top top sg13_lv_pmos w=4u l=0.13u $ pass
xhold z gate
+ vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends stage
.subckt drytwin_boot inp top sample vdda vss
xstage boost gate vss stage
xswitch top gate inp vss sg13_lv_nmos w=20u l=0.13u ng=10
.ends drytwin_boot
.subckt core inp sample_a sample_b vdda vss
xboot_a inp top_a sample_a vdda vss drytwin_boot
xboot_b inp top_b sample_b vdda vss drytwin_boot
xlogic out inp vss vss sg13_lv_nmos w=1u l=0.13u
.ends core
vdda vdda 0 1.3
xcore inp sa sb vdda 0 core
.control
run
write overstress.raw
.endc
.end
"""

TIME = np.linspace(0, 10e-9, 11)


def write_raw(path, waves):
    names = list(waves)
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:"]
    header += [f"\t{index}\t{name if name == 'time' else f'v({name})'}\tvoltage"
               for index, name in enumerate(names)]
    data = np.column_stack([waves[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(data.tobytes())


def quiet_waves():
    """Every net of both samplers at rest, all differences well under the limit."""
    level = np.full_like(TIME, 0.6)
    waves = {"time": TIME, "vdda": np.full_like(TIME, 1.3), "inp": level.copy(),
             "xcore.inp": level.copy(), "xcore.out": np.full_like(TIME, 5.0)}
    for sampler in ("xcore.xboot_a", "xcore.xboot_b"):
        waves[f"{sampler}.gate"] = level.copy()
        waves[f"{sampler}.boost"] = level.copy()
        waves[f"{sampler}.xstage.z"] = level.copy()
        waves[f"xcore.top_{sampler[-1]}"] = level.copy()
    return waves


def run_folder(tmp_path, waves, netlist=NETLIST):
    (tmp_path / "run.sp").write_text(netlist)
    write_raw(tmp_path / "overstress.raw", waves)
    return tmp_path


def test_known_worst_device_and_pair(tmp_path):
    waves = quiet_waves()
    # the deselected pass device: boosted top at 2.18 V, switch gate at vss
    waves["xcore.xboot_a.boost"][4] = 2.18
    waves["xcore.xboot_a.gate"][4] = 0.0
    waves["xcore.xboot_a.xstage.z"][4] = 2.0
    waves["xcore.top_a"][7] = 1.5
    result = overstress.measure(str(run_folder(tmp_path, waves)))
    overall, by_sampler = result.overall, result.worst_by_sampler
    assert result.devices == 6
    assert result.devices_over == 2
    assert result.limit == pytest.approx(1.4, abs=1e-9)
    assert overall.volts == pytest.approx(2.18, abs=1e-9)
    assert overall.device.path == "xcore.xboot_a.xstage.xpass"
    assert overall.pair == "drain to source"
    assert overall.time == pytest.approx(4e-9)
    assert by_sampler["xcore.xboot_b"].volts == pytest.approx(0.6, abs=1e-9)


def test_devices_outside_the_sampler_are_ignored(tmp_path):
    result = overstress.measure(str(run_folder(tmp_path, quiet_waves())))
    assert result.devices == 6
    assert result.devices_over == 0
    assert result.overall.volts < 1.0


@pytest.mark.parametrize("larger", ["a", "b"])
def test_picks_the_worst_in_either_order(tmp_path, larger):
    waves = quiet_waves()
    smaller = "b" if larger == "a" else "a"
    waves[f"xcore.top_{larger}"][3] = 1.9
    waves[f"xcore.top_{smaller}"][5] = 1.7
    result = overstress.measure(str(run_folder(tmp_path, waves)))
    overall, by_sampler = result.overall, result.worst_by_sampler
    assert overall.device.sampler == f"xcore.xboot_{larger}"
    assert overall.volts == pytest.approx(1.3, abs=1e-9)
    assert by_sampler[f"xcore.xboot_{smaller}"].volts < overall.volts


def test_inversion_is_mirrored_for_pmos():
    gate = np.array([0.4, 0.4])
    source = np.array([1.2, 0.6])
    assert list(overstress.inverted("p", gate, source, source, 0.5)) == [True, False]
    assert list(overstress.inverted("n", gate + 1.0, source, source, 0.5)) == [False, True]


def single_device(polarity, gate, channel, bulk):
    device = overstress.Device("x1", f"sg13_lv_{polarity}mos", polarity,
                               {"d": "d", "g": "g", "s": "s", "b": "b"}, "xboot")
    waves = {"time": TIME, "g": np.full_like(TIME, gate), "d": np.full_like(TIME, channel),
             "s": np.full_like(TIME, channel), "b": np.full_like(TIME, bulk)}
    return overstress.worst(overstress.device_stress(device, waves, np.ones_like(TIME, dtype=bool)))


@pytest.mark.parametrize("polarity, gate, channel, bulk, pair, volts", [
    # switch on: gate 2.4 V, channel 1.0 V, bulk at vss; gate to bulk is exempt
    ("n", 2.4, 1.0, 0.0, "gate to source", 1.4),
    # gate 1.6 V but only 0.3 V above the channel, so not inverted
    ("n", 1.6, 1.3, 0.0, "gate to bulk", 1.6),
    # PMOS with its bulk on a boosted 2.0 V: inverted at 0.8 V of drive
    ("p", 0.4, 1.2, 2.0, "gate to source", 0.8),
    # and not inverted at 0.2 V
    ("p", 0.4, 0.6, 2.0, "gate to bulk", 1.6),
])
def test_gate_to_bulk_in_both_states(polarity, gate, channel, bulk, pair, volts):
    worst = single_device(polarity, gate, channel, bulk)
    assert worst.pair == pair
    assert worst.volts == pytest.approx(volts, abs=1e-9)


def test_included_cells_are_read(tmp_path):
    cells, top = NETLIST.split(".subckt core")
    (tmp_path / "cells.spice").write_text(cells.replace("* synthetic run", "* cells"))
    netlist = "* synthetic run\n.include cells.spice\n.subckt core" + top
    result = overstress.measure(str(run_folder(tmp_path, quiet_waves(), netlist)))
    assert result.devices == 6


def test_window_drops_the_power_up(tmp_path):
    waves = quiet_waves()
    waves["xcore.top_b"][1] = 3.0
    result = overstress.measure(str(run_folder(tmp_path, waves)), start_ns=2)
    assert result.overall.volts < 1.0


def test_report_names_device_pair_and_limit(tmp_path):
    waves = quiet_waves()
    waves["xcore.xboot_a.boost"][4] = 2.18
    waves["xcore.xboot_a.gate"][4] = 0.0
    waves["xcore.xboot_a.xstage.z"][4] = 2.0
    lines = overstress.report(overstress.measure(str(run_folder(tmp_path, waves))))
    assert "overstress_v = 2.1800" in lines
    assert "overstress_limit_v = 1.4000" in lines
    assert "overstress_boot_a_v = 2.1800" in lines
    assert any("xcore.xboot_a.xstage.xpass" in line and "drain to source" in line
               and "vdda + 0.1 V" in line and "over" in line for line in lines)


def test_missing_waveforms_fail(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    assert overstress.main(["--from-ns", "0", str(tmp_path)]) != 0


def test_missing_net_fails(tmp_path):
    waves = quiet_waves()
    del waves["xcore.xboot_b.xstage.z"]
    run_folder(tmp_path, waves)
    assert overstress.main([str(tmp_path)]) != 0


def test_truncated_waveforms_fail(tmp_path):
    run_folder(tmp_path, quiet_waves())
    raw = tmp_path / "overstress.raw"
    raw.write_bytes(raw.read_bytes()[:-40])
    assert overstress.main([str(tmp_path)]) != 0


def test_garbled_header_fails(tmp_path):
    run_folder(tmp_path, quiet_waves())
    (tmp_path / "overstress.raw").write_bytes(b"Title: x\nNo. Variables: three\n")
    assert overstress.main([str(tmp_path)]) != 0


def test_missing_netlist_fails(tmp_path):
    write_raw(tmp_path / "overstress.raw", quiet_waves())
    assert overstress.main([str(tmp_path)]) != 0


def test_netlist_without_sampler_devices_fails(tmp_path):
    netlist = NETLIST.replace("drytwin_boot", "other_block")
    run_folder(tmp_path, quiet_waves(), netlist)
    assert overstress.main([str(tmp_path)]) != 0


def test_main_prints_figures(tmp_path, capsys):
    run_folder(tmp_path, quiet_waves())
    assert overstress.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "overstress_v = 0.6000" in printed
    assert "overstress_devices = 6" in printed
