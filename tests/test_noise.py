# ==============================================================================
# test_noise.py           readings and choices of benches/noise.py
# ==============================================================================
import math

import pytest

import noise

SWITCH = "m.xdut.xtop.xreg.xcore.x67.msky130_fd_pr__nfet_g5v0d10v5"
SERIES = "m.xdut.xtop.xreg.xss.xsw.msky130_fd_pr__nfet_g5v0d10v5"
PAIR = "m.xdut.xtop.xreg.xamp.xsp1.msky130_fd_pr__nfet_g5v0d10v5"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def listing(points):
    return "".join(f"@{path}[vgs] = {vgs:.10e}\n@{path}[vds] = {vds:.10e}\n"
                   for path, (vgs, vds) in points)


# ------------------------------------------------------------------------------
# Netlist hierarchy
# ------------------------------------------------------------------------------

NETLIST = """* test netlist
.subckt top_cell VDD VSS OUT
xa   VDD A VSS  leaf_cell
* a comment line
xsw  OUT A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
+    nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
xp   OUT A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w = 2 l = 1 $ pull-up
.ends top_cell
.subckt leaf_cell VDD A VSS
X67  A VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
xr   A VSS VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
.ends leaf_cell
xdut vdd 0 out top_cell
"""


def test_device_paths_from_the_top_level_down():
    assert noise.device_paths(NETLIST) == [
        "m.xdut.xa.x67.msky130_fd_pr__nfet_g5v0d10v5",
        "m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5",
    ]
    assert noise.device_paths(NETLIST, "sky130_fd_pr__pfet_g5v0d10v5") == [
        "m.xdut.xp.msky130_fd_pr__pfet_g5v0d10v5"]


def test_repeated_subcircuit_keeps_its_first_definition():
    first = ".subckt leaf_cell VDD A VSS\nX9 A VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n.ends leaf_cell\n"
    assert noise.device_paths(first + NETLIST) == [
        "m.xdut.xa.x9.msky130_fd_pr__nfet_g5v0d10v5",
        "m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5",
    ]
    assert noise.device_paths(NETLIST + first)[0] == "m.xdut.xa.x67.msky130_fd_pr__nfet_g5v0d10v5"


def test_header_includes_reads_the_project_files_only(tmp_path):
    project = tmp_path / "project"
    (project / "benches").mkdir(parents=True)
    (project / "benches" / "variant.inc").write_text(".subckt top_cell A\n.include benches/leaf.inc\n.ends top_cell\n")
    (project / "benches" / "leaf.inc").write_text("xa A leaf_cell\n")
    kit = write(tmp_path, "models.spice", ".subckt kit_cell A\n.ends kit_cell\n")
    header = write(tmp_path, "header.spice",
                   f".include {kit}\n.temp 27\n.include \"{project}/benches/variant.inc\"\n")
    text = noise.header_includes(header, str(project))
    assert "top_cell" in text and "xa A leaf_cell" in text
    assert "kit_cell" not in text


def test_header_include_missing_fails(tmp_path):
    header = write(tmp_path, "header.spice", f'.include "{tmp_path}/benches/variant.inc"\n')
    with pytest.raises(OSError):
        noise.header_includes(header, str(tmp_path))


def test_undefined_subcircuit_fails():
    with pytest.raises(noise.NoiseError, match="leaf_cell is not defined"):
        noise.device_paths(NETLIST.replace(".subckt leaf_cell", ".subckt other_cell"))


@pytest.mark.parametrize("text", [
    "xdut vdd 0 out cell\n.subckt cell A B\nxr A B sky130_fd_pr__res_high_po w=1 l=1\n.ends\n",
    "",
])
def test_netlist_without_nfet_fails(text):
    with pytest.raises(noise.NoiseError, match="no sky130_fd_pr__nfet_g5v0d10v5"):
        noise.device_paths(text)


def test_unclosed_subcircuit_fails():
    with pytest.raises(noise.NoiseError, match="no .ends"):
        noise.device_paths(NETLIST.replace(".ends leaf_cell", ""))


def test_short_name():
    assert noise.short_name(SWITCH) == "xdut.xtop.xreg.xcore.x67"


# ------------------------------------------------------------------------------
# Triode devices
# ------------------------------------------------------------------------------

POINTS = [(SWITCH, (3.3, 0.0012)), (SERIES, (2.1, 7.9e-9)), (PAIR, (0.78, 0.0))]


@pytest.mark.parametrize("order", [POINTS, POINTS[::-1]])
def test_triode_devices_in_both_orders(order):
    paths = [path for path, _ in order]
    points = noise.read_operating_points(listing(order), paths)
    assert points[SWITCH] == (3.3, 0.0012)
    assert noise.triode_devices(points) == [SWITCH, SERIES]


@pytest.mark.parametrize("vgs, vds, chosen", [
    (3.3, 0.019, True),
    (3.3, 0.021, False),
    (3.3, -0.019, True),
    (3.3, -0.021, False),
    (1.01, 0.001, True),
    (0.99, 0.001, False),
    (-0.5, -1.5, False),
    (0.995, -0.01, True),
])
def test_triode_bounds(vgs, vds, chosen):
    points = {SWITCH: (vgs, vds), SERIES: (3.3, 0.0)}
    assert (SWITCH in noise.triode_devices(points)) is chosen


def test_no_triode_device_fails():
    with pytest.raises(noise.NoiseError, match="no device in deep triode"):
        noise.triode_devices({PAIR: (0.78, 0.5)})
    with pytest.raises(noise.NoiseError, match="no device in deep triode"):
        noise.triode_devices({})


@pytest.mark.parametrize("text", [
    "",
    "no listing here\n",
    listing(POINTS).replace("[vds] = 1.2", "[vds] = 1.x2"),
    listing(POINTS).replace("@" + SERIES + "[vds]", "@" + SERIES + "[vdd]"),
    listing(POINTS).replace("2.1000000000e+00", "nan"),
])
def test_garbled_listing_fails(text):
    with pytest.raises(noise.NoiseError):
        noise.read_operating_points(text, [path for path, _ in POINTS])


def test_listing_without_devices_asked_fails():
    with pytest.raises(noise.NoiseError, match="no devices"):
        noise.read_operating_points(listing(POINTS), [])


# ------------------------------------------------------------------------------
# Densities and integrals
# ------------------------------------------------------------------------------

def sweep(start, stop, per_decade=20):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def test_flat_density_integral():
    frequencies = sweep(10, 100e3)
    densities = [10e-9] * len(frequencies)
    expected = 10e-9 * math.sqrt(100e3 - 10)
    assert noise.integral_rms(frequencies, densities, 10, 100e3) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_integral():
    frequencies = sweep(10, 100e3)
    densities = [1e-6 / math.sqrt(frequency) for frequency in frequencies]
    expected = 1e-6 * math.sqrt(math.log(1e4))
    assert noise.integral_rms(frequencies, densities, 10, 100e3) == pytest.approx(expected, rel=1e-9)


def test_integral_of_part_of_the_sweep():
    frequencies = sweep(1, 1e8, 7)
    densities = [20e-9] * len(frequencies)
    assert noise.integral_rms(frequencies, densities, 15, 2500) == pytest.approx(
        20e-9 * math.sqrt(2485), rel=1e-9)
    rising = [1e-9 * frequency for frequency in frequencies]
    assert noise.integral_rms(frequencies, rising, 100, 200) == pytest.approx(
        1e-9 * math.sqrt((200 ** 3 - 100 ** 3) / 3), rel=1e-9)


def test_integral_outside_the_sweep_fails():
    frequencies = sweep(10, 100e3)
    densities = [10e-9] * len(frequencies)
    with pytest.raises(noise.NoiseError, match="spans"):
        noise.integral_rms(frequencies, densities, 1, 100e3)
    with pytest.raises(noise.NoiseError, match="empty band"):
        noise.integral_rms(frequencies, densities, 1e3, 1e3)


@pytest.mark.parametrize("bad", [math.nan, -1e-9, 0.0])
def test_integral_of_a_bad_density_fails(bad):
    frequencies = sweep(10, 100e3)
    densities = [10e-9] * len(frequencies)
    densities[40] = bad
    with pytest.raises(noise.NoiseError, match="density"):
        noise.integral_rms(frequencies, densities, 10, 100e3)


def test_density_on_a_point_and_between_points():
    frequencies, densities = [1e3, 1e4, 1e5], [100e-9, 10e-9, 10e-9]
    assert noise.density_at(frequencies, densities, 1e4) == 10e-9
    assert noise.density_at(frequencies, densities, 10 ** 3.5) == pytest.approx(10 ** -7.5, rel=1e-12)
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.density_at(frequencies, densities, 2e5)


def test_thermal_ratio_known_answer():
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    assert noise.thermal_ratio(density, 1e3, 27.0) == pytest.approx(1.0, rel=1e-12)
    assert noise.thermal_ratio(density, 2e3, 27.0) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.thermal_ratio(density, -1e3, 27.0)


CURVE = " 1.0000000000e+01  1.0e-06 \n 1.0000000000e+02  4.0e-07 \n 1.0000000000e+03  2.0e-07 \n"


def test_curve_read(tmp_path):
    frequencies, densities = noise.read_curve(write(tmp_path, "noise_1ma.txt", CURVE))
    assert frequencies == [10.0, 100.0, 1000.0]
    assert densities == [1e-06, 4e-07, 2e-07]


@pytest.mark.parametrize("text", [
    CURVE.replace("4.0e-07", "nan"),
    CURVE.replace("4.0e-07", "-nan"),
    CURVE.replace("4.0e-07", "-4.0e-07"),
    CURVE.replace("4.0e-07", "4.0e-0x7"),
    CURVE.replace("4.0e-07", ""),
    CURVE.replace("1.0000000000e+02", "1.0000000000e+04"),
    CURVE.replace("1.0000000000e+01", "-1.0000000000e+01"),
    " 1.0e+01  1.0e-06 \n",
    "",
])
def test_bad_curve_fails(tmp_path, text):
    with pytest.raises(noise.NoiseError):
        noise.read_curve(write(tmp_path, "noise_1ma.txt", text))


def test_missing_curve_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_curve(str(tmp_path / "noise_1ma.txt"))


def test_kit_curve_may_hold_nan(tmp_path):
    frequencies, densities = noise.read_curve(write(tmp_path, "kit.txt", CURVE.replace("4.0e-07", "-nan")),
                                              finite=False)
    assert frequencies == [10.0, 100.0, 1000.0]
    assert math.isnan(densities[1])


# ------------------------------------------------------------------------------
# Breakdown
# ------------------------------------------------------------------------------

BREAKDOWN_NAMES = [
    "frequency", "inoise_spectrum",
    "onoise.m.xdut.xtop.xreg.xcore.x67.msky130_fd_pr__nfet_g5v0d10v5",
    "onoise.m.xdut.xtop.xreg.xcore.x67.msky130_fd_pr__nfet_g5v0d10v5.id",
    "onoise_r.xdut.xtop.xreg.xcore.x3.rbody",
    "onoise_r.xdut.xtop.xreg.xcore.x3.rbody_thermal",
    "onoise_r.xdut.xtop.xreg.xss.xr1.rbody",
    "onoise_r.xdut.xtop.xreg.xss.xr1.rhead",
    "onoise_r.xdut.xtop.xreg.xamp.xrsp1.rbody",
    "onoise_rref",
    "onoise_rref_thermal",
    "onoise_spectrum",
]
BREAKDOWN_ROWS = [
    [1e3, 1e-7, 5e-9, 5e-9, 30e-9, 30e-9, 40e-9, 30e-9, 120e-9, 20e-9, 20e-9, 150e-9],
    [1e6, 1e-7, 2e-9, 2e-9, 3e-9, 3e-9, 4e-9, 0.0, 4e-9, 6e-9, 6e-9, 100e-9],
]


def raw_text(names=BREAKDOWN_NAMES, rows=BREAKDOWN_ROWS):
    lines = ["Title: * noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_breakdown_elements_and_groups(tmp_path):
    path = write(tmp_path, "breakdown.raw", raw_text())
    elements, generators = noise.breakdown(path, 1e3)
    assert set(elements) == {
        "m.xdut.xtop.xreg.xcore.x67.msky130_fd_pr__nfet_g5v0d10v5",
        "r.xdut.xtop.xreg.xcore.x3.rbody", "r.xdut.xtop.xreg.xss.xr1.rbody", "r.xdut.xtop.xreg.xss.xr1.rhead",
        "r.xdut.xtop.xreg.xamp.xrsp1.rbody", "rref"}
    assert generators["onoise_spectrum"] == 150e-9
    parts = noise.groups(elements, [SWITCH])
    assert parts["poly"] == pytest.approx(1e-9 * math.sqrt(30 ** 2 + 40 ** 2 + 30 ** 2 + 120 ** 2), rel=1e-12)
    assert parts["core_poly"] == pytest.approx(30e-9, rel=1e-12)
    assert parts["softstart_poly"] == pytest.approx(50e-9, rel=1e-12)
    assert parts["bench"] == pytest.approx(20e-9, rel=1e-12)
    assert parts["triode"] == pytest.approx(5e-9, rel=1e-12)
    elements, _ = noise.breakdown(path, 1e6)
    assert noise.groups(elements, [])["softstart_poly"] == pytest.approx(4e-9, rel=1e-12)
    assert noise.groups(elements, [])["triode"] == 0.0


def test_breakdown_nan_generator_is_found(tmp_path):
    rows = [list(BREAKDOWN_ROWS[0]), list(BREAKDOWN_ROWS[1])]
    rows[0][3] = math.nan
    elements, generators = noise.breakdown(write(tmp_path, "kit.raw", raw_text(rows=rows)), 1e3)
    assert noise.not_finite(generators) == [
        "onoise.m.xdut.xtop.xreg.xcore.x67.msky130_fd_pr__nfet_g5v0d10v5.id"]
    assert noise.not_finite(elements) == []


def test_breakdown_without_poly_fails(tmp_path):
    names = [name for name in BREAKDOWN_NAMES if "rbody" not in name and "rhead" not in name]
    rows = [[value for name, value in zip(BREAKDOWN_NAMES, row) if name in names] for row in BREAKDOWN_ROWS]
    elements, _ = noise.breakdown(write(tmp_path, "breakdown.raw", raw_text(names, rows)), 1e3)
    with pytest.raises(noise.NoiseError, match="no poly"):
        noise.groups(elements, [])


def test_breakdown_off_its_points_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no point"):
        noise.breakdown(write(tmp_path, "breakdown.raw", raw_text()), 1e4)


@pytest.mark.parametrize("old, new", [
    ("No. Points: 2", "No. Points: 3"),
    ("No. Variables: 12", "No. Variables: 11"),
    ("\t4.2e-08", "\t4.2e-0x8"),
    ("Values:", "Binary:"),
    ("\t3\tonoise", "\t4\tonoise"),
])
def test_garbled_raw_fails(tmp_path, old, new):
    text = raw_text().replace("\t4e-08\n", "\t4.2e-08\n", 1)
    assert old in text
    with pytest.raises(noise.NoiseError):
        noise.breakdown(write(tmp_path, "breakdown.raw", text.replace(old, new, 1)), 1e3)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.breakdown(str(tmp_path / "breakdown.raw"), 1e3)


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------

def test_printed_figures():
    text = "noise: a note\nband_total_v = 4.9e-05\nop_vout_v = 1.799\n"
    assert noise.printed(text, ["band_total_v"]) == {"band_total_v": 4.9e-05}
    with pytest.raises(noise.BenchError, match="missing"):
        noise.printed(text, ["band_total_v", "switch_vgs_v"])
    with pytest.raises(noise.BenchError, match="unparsed"):
        noise.printed("band_total_v = 4.9e-0x5\n", ["band_total_v"])


def test_analysis_temperature():
    assert noise.analysis_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.0\n") == -40.0
    with pytest.raises(noise.NoiseError):
        noise.analysis_temperature("no analysis\n")
    with pytest.raises(noise.NoiseError):
        noise.analysis_temperature("Doing analysis at TEMP = 27.0 and\nDoing analysis at TEMP = 85.0 and\n")
