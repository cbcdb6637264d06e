import pytest

from idle_leakage_lib.cells import device_sizes, retarget
from idle_leakage_lib.leakage import check_size, model_lines

TEMPS = (25, 125)


def deck(models, sizes, vdd):
    lines = ["* subset against whole section", models, f"vhigh high 0 {vdd}"]
    for index, (model, w, l) in enumerate(sizes):
        nmos = model.removeprefix("sky130_fd_pr__").startswith("n")
        rail, drain = ("0", vdd) if nmos else ("high", 0.0)
        for bias, gate in (("on", drain), ("off", 0.0 if nmos else vdd)):
            lines += [f"x{bias}{index} d{bias}{index} g{bias}{index} {rail} {rail} {model} w={w} l={l}",
                      f"vd{bias}{index} d{bias}{index} 0 {drain}",
                      f"vg{bias}{index} g{bias}{index} 0 {gate}"]
    lines.append(".control")
    for temp in TEMPS:
        lines += [f"option temp={temp} gmin=1e-18 abstol=1e-20", "op"]
        for index in range(len(sizes)):
            for bias in ("on", "off"):
                lines += [f"let t{temp}{bias}{index} = i(vd{bias}{index})", f"print t{temp}{bias}{index}"]
    lines += ["echo ngspice-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_subset_equals_the_whole_section(kit, flavours, runner, cdl):
    cells = [retarget(kit, subckt, flavour) for subckt in cdl.values() for flavour in flavours.values()]
    sizes = device_sizes(cells)
    assert {m for m, _, _ in sizes} >= {flavours["lvt"].pfet, flavours["g5v0"].nfet, flavours["std"].pfet}
    params, whole_includes = kit.section("tt")
    expected = [f"t{t}{b}{i}" for t in TEMPS for b in ("on", "off") for i in range(len(sizes))]
    subset = runner.run("subset", deck(model_lines(params, kit.subset_includes()), sizes, 1.8),
                        kit.subset_includes(), expected)
    whole = runner.run("whole", deck(model_lines(params, whole_includes), sizes, 1.8), whole_includes, expected)
    assert subset.failures == [] and whole.failures == []
    for name in expected:
        assert subset.measures[name] == pytest.approx(whole.measures[name], rel=1e-6, abs=1e-18), name
    for index in range(len(sizes)):
        assert abs(subset.measures[f"t25on{index}"]) > 1e-6
        assert abs(subset.measures[f"t125off{index}"]) > 3 * abs(subset.measures[f"t25off{index}"])


def test_every_device_moved_off_the_kit_size_has_a_model_that_refuses_that_size(kit, flavours, runner, cdl,
                                                                                 subset_models):
    """A retargeted device keeps the kit's W and L unless its model refuses them at a one-device operating point."""
    moved = {}
    for flavour in flavours.values():
        for subckt in cdl.values():
            cell = retarget(kit, subckt, flavour)
            for device, original in zip(cell.devices, subckt.devices):
                assert device.name == original.name
                if (device.w, device.l) != (original.w, original.l):
                    moved.setdefault((device.model, original.w, original.l), []).append(f"{cell.name} {device.name}")
    assert {model for model, _, _ in moved} >= {flavours["lvt"].pfet, flavours["g5v0"].nfet, flavours["g5v0"].pfet}
    taken = []
    for (model, w, l), devices in sorted(moved.items()):
        failures, _ = check_size(runner, model, w, l, *subset_models)
        if not failures:
            taken.append(f"{model} W = {w} um L = {l} um ({', '.join(devices)})")
    assert taken == [], "sizes moved although their model takes them"
