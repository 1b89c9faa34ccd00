import numpy as np
import pytest

from pirouette import loopbench, model


def bands(centres, gain=100e6):
    """Frequencies at vd = -0.3 and +0.3 V for bands centred at the given frequencies."""
    return [[centre - 0.3 * gain, centre + 0.3 * gain] for centre in centres]


# TRIM

def test_trim_picks_the_band_with_lock_point_nearest_zero():
    # band 1 locks at +0.05 V, band 2 at -0.20 V
    band, lock_point, gain = loopbench.trim(bands([3.10e9, 3.195e9, 3.22e9]))
    assert band == 1
    assert lock_point == pytest.approx(0.05, abs=1e-9)
    assert gain == pytest.approx(100e6)


def test_trim_worst_pick_in_both_orders():
    # the nearer lock point wins wherever it stands in the list
    first = loopbench.trim(bands([3.21e9, 3.17e9]))
    second = loopbench.trim(bands([3.17e9, 3.21e9]))
    assert first[0] == 0 and first[1] == pytest.approx(-0.1, abs=1e-9)
    assert second[0] == 1 and second[1] == pytest.approx(-0.1, abs=1e-9)


def linear(gain, curvature=0.0):
    return model.BandFit(centre=3.2e9, slope=gain, curvature=curvature)


def test_pump_code_follows_the_local_gain():
    # 90 MHz/V gives 34 or 35 counts across the held step: 137 / 34.6 - 1 rounds to code 3
    assert loopbench.pump_code(linear(90e6), 0.0) == 3
    assert loopbench.pump_code(linear(60e6), 0.0) == 5
    assert loopbench.pump_code(linear(150e6), 0.0) == 1


def test_pump_code_takes_the_slope_at_the_lock_point_in_both_directions():
    # 100 MHz/V at vd = 0 and -60 MHz/V^2: 76 MHz/V at +0.2 V, 124 MHz/V at -0.2 V
    bent = linear(100e6, curvature=-60e6)
    assert loopbench.pump_code(bent, 0.2) == 4
    assert loopbench.pump_code(bent, -0.2) == 2


def test_trim_fails_when_no_band_reaches_the_target():
    with pytest.raises(loopbench.CalibrationError, match="lock point"):
        loopbench.trim(bands([3.0e9, 3.05e9]))


def test_pump_code_fails_when_the_code_leaves_its_range():
    with pytest.raises(loopbench.CalibrationError, match="pump code"):
        loopbench.pump_code(linear(30e6), 0.0)


def test_pump_code_fails_on_a_falling_band():
    with pytest.raises(loopbench.CalibrationError, match="do not rise"):
        loopbench.pump_code(linear(-90e6), 0.0)


def test_trim_fails_on_a_falling_band():
    with pytest.raises(loopbench.CalibrationError, match="does not rise"):
        loopbench.trim([[3.25e9, 3.15e9]])


@pytest.mark.parametrize("garbled", [[], [[3.2e9]], [[3.2e9, float("nan")]], [[3.1e9, 3.3e9, 3.4e9]]])
def test_trim_refuses_garbled_input(garbled):
    with pytest.raises(loopbench.CalibrationError):
        loopbench.trim(garbled)


# REFERENCE EDGES

def test_reference_rises_follow_the_anchor_and_the_step():
    rises = loopbench.reference_rises(45e-9, 100e-9, [(70e-9, 1e-9)])
    expected = np.array([5, 15, 25, 35, 45, 55, 65, 76, 86, 96]) * 1e-9
    assert rises == pytest.approx(expected, abs=1e-15)


def test_reference_rises_lead_is_a_negative_shift():
    rises = loopbench.reference_rises(40e-9, 60e-9, [(35e-9, -300e-12)])
    assert rises == pytest.approx(np.array([10e-9, 20e-9, 30e-9, 39.7e-9, 49.7e-9, 59.7e-9]), abs=1e-15)


# OPERATING POINT PRESETS

OP_LOG = """
No. of Data Rows : 1
v(xcore.vctp) = 8.298179e-01
v(xcore.vctn) = 9.898179e-01
v(xcore.xlf.zero_p) = 8.298000e-01
v(xcore.xlf.zero_n) = 9.898000e-01
v(xcore.xcp.cmfb) = 8.039727e-01
"""


def test_operating_point_reads_every_node():
    values = loopbench.parse_operating_point(OP_LOG)
    assert values["xcore.vctp"] == pytest.approx(0.8298179)
    assert values["xcore.vctn"] == pytest.approx(0.9898179)
    assert values["xcore.xcp.cmfb"] == pytest.approx(0.8039727)
    assert list(values) == list(loopbench.PRESET_NODES)


def test_operating_point_keeps_the_nodes_apart():
    # vctp and vctn must not be swapped, and zero_p must not be taken for vctp
    values = loopbench.parse_operating_point(OP_LOG)
    assert values["xcore.vctp"] < values["xcore.vctn"]
    assert values["xcore.xlf.zero_p"] == pytest.approx(0.8298)


def test_preset_line_sets_every_node():
    line = loopbench.preset_line(loopbench.parse_operating_point(OP_LOG))
    assert line.startswith(".ic ")
    assert "v(xcore.xcp.cmfb)=0.80397" in line
    assert "v(xcore.vctn)=0.98982" in line


@pytest.mark.parametrize("log", [
    OP_LOG.replace("v(xcore.xcp.cmfb) = 8.039727e-01\n", ""),
    OP_LOG + "v(xcore.vctp) = 8.3e-01\n",
    OP_LOG.replace("8.039727e-01", "nan"),
    OP_LOG.replace("8.039727e-01", "0.80V!"),
    "",
])
def test_operating_point_refuses_a_missing_or_garbled_node(log):
    with pytest.raises(loopbench.ngspice.NgspiceError):
        loopbench.parse_operating_point(log)


# RUN COST

def test_run_cost_reads_points_and_seconds():
    log = "Total analysis time (seconds) = 21.0552\nAccepted timepoints = 3077\nRejected timepoints = 12\n"
    assert loopbench.run_cost(log, "settling") == (3077, pytest.approx(21.0552))


@pytest.mark.parametrize("log", ["Accepted timepoints = 3077\n", "Accepted timepoints = many\n"
                                 "Total analysis time (seconds) = 21.0\n", ""])
def test_run_cost_refuses_a_log_without_both_figures(log):
    with pytest.raises(loopbench.ngspice.NgspiceError):
        loopbench.run_cost(log, "settling")


# WAVEFORM TABLES

def test_increasing_drops_repeated_and_earlier_times():
    table = np.array([[0.0, 1.0], [1.0, 2.0], [1.0, 2.5], [2.0, 3.0], [1.5, 9.0], [3.0, 4.0]])
    kept = loopbench.increasing(table)
    assert kept[:, 0].tolist() == [0.0, 1.0, 2.0, 3.0]
    assert kept[:, 1].tolist() == [1.0, 2.0, 3.0, 4.0]


# RELEASE IN THE SAME RUN

def test_release_offsets_carry_the_lead_and_the_step():
    rises = loopbench.release_offsets(45e-9, lead=300e-12, step_offset=27.5e-9)
    expected = np.array([-0.3, 9.7, 19.7, 30.7, 40.7]) * 1e-9
    assert rises == pytest.approx(expected, abs=1e-15)


def test_release_offsets_without_lead_start_on_the_anchor():
    rises = loopbench.release_offsets(1.4275e-6, step_offset=27.5e-9)
    assert rises[0] == 0.0 and rises[3] == pytest.approx(31e-9, abs=1e-15)
    assert len(rises) == 143


def test_anchored_pwl_sets_every_point_from_the_anchor():
    lines = loopbench.anchored_pwl("reference", loopbench.reference_points([0.0, 10e-9], 1.8))
    assert lines[0] == "let reference = vector(18)"
    assert "let reference[0] = 0" in lines
    assert "let reference[2] = anchor + -5.000000000e-11" in lines
    assert "let reference[7] = 1.8000" in lines
    assert "let reference[16] = anchor + 1.505000000e-08" in lines
    assert len(lines) == 1 + 18


SPLIT_LOG = """
fb_edge             =  4.294690e-08
fb_before           =  3.294710e-08
anchor = 5.294670e-08
"""


def test_parse_anchor_reads_the_printed_anchor():
    assert loopbench.parse_anchor(SPLIT_LOG, "settling") == pytest.approx(5.29467e-08)


@pytest.mark.parametrize("log", ["", SPLIT_LOG + "anchor = 6.1e-08\n", SPLIT_LOG.replace("5.294670e-08", "nan"),
                                 SPLIT_LOG.replace("5.294670e-08", "4.6e-08"), SPLIT_LOG.replace("fb_edge", "fb_edges")])
def test_parse_anchor_refuses_a_missing_garbled_or_early_anchor(log):
    with pytest.raises(loopbench.ngspice.NgspiceError):
        loopbench.parse_anchor(log, "settling")


def split_deck(finish, rises, fb_period=10e-9, fb_delay=2.95e-9):
    """Ideal sources through the split control lines, with the bench's free-part reference and a
    square wave for fb that crosses 0.9 V 50 ps after each period starts."""
    lines = [line.replace(loopbench.FEEDBACK_PIN, "v(fb)")
             for line in loopbench.split_transient(50e-12, finish, rises, 1.8, ["v(ref_source)", "v(fb)", "v(rst)"])]
    return "\n".join([
        "split run of ideal sources",
        *loopbench.reference_source(loopbench.free_rises(), 1.8),
        "vset_pfd_rst rst 0 pwl(0 1.8 1 1.8)",
        f"vfb fb 0 pulse(0 1.8 {fb_delay:.4e} 100p 100p {fb_period / 2 - 100e-12:.4e} {fb_period:.4e})",
        "rload ref_in 0 1k", "rrst rst 0 1k",
        ".control", *lines, "rusage all", ".endc", ".end"]) + "\n"


def test_split_run_times_the_release_and_the_reference_from_fb(tmp_path):
    # fb rises through 0.9 V at 33.0 and 43.0 ns, so the run pauses at 43 ns and anchors at 53.0 ns
    rises = loopbench.release_offsets(45e-9, lead=300e-12, step_offset=27.5e-9)
    log = loopbench.run_split(split_deck(45e-9, rises), tmp_path, "split")
    anchor = loopbench.parse_anchor(log, "split")
    assert anchor == pytest.approx(53.0e-9, abs=1e-13)

    table = loopbench.increasing(loopbench.ngspice.read_table(tmp_path / "waves.txt"))
    time = table[:, 0]
    reference = loopbench.measure.crossings(time, table[:, 1], 0.9, "rise")
    released = loopbench.measure.crossings(time, table[:, 3], 0.9, "fall")
    assert reference[:4] == pytest.approx(np.array([5, 15, 25, 35]) * 1e-9, abs=1e-13)
    assert reference[4:] == pytest.approx(anchor + rises, abs=1e-13)
    assert released == pytest.approx([anchor - 5e-9 + 25e-12], abs=1e-13)
    assert time[-1] == pytest.approx(anchor + 45e-9, abs=0.1e-9)


PAUSED_LOG = """
1 : condition met: stop  when time > 4e-08
doAnalyses: Too many iterations without convergence

tran simulation interrupted
2 : condition met: stop  when v(xcore.fb) < 0.9
doAnalyses: pause requested

simulation interrupted
doAnalyses: Too many iterations without convergence
tran simulation(s) aborted
"""


def test_pause_lines_take_only_the_reports_of_a_pause():
    # the last report is a failed run, which must stay an error
    lines = PAUSED_LOG.splitlines()
    assert [lines[index] for index in loopbench.pause_lines(PAUSED_LOG)] == [lines[2], lines[6]]


def test_split_run_refuses_a_release_before_its_fb_edge(tmp_path):
    # a 25 ns fb has one rise in the 15 ns before the pause, so the anchor falls on the pause itself
    rises = loopbench.release_offsets(45e-9, lead=300e-12)
    log = loopbench.run_split(split_deck(45e-9, rises, fb_period=25e-9), tmp_path, "split")
    with pytest.raises(loopbench.ngspice.NgspiceError, match="before the fb edge"):
        loopbench.parse_anchor(log, "split")


def test_split_run_fails_when_fb_stops(tmp_path):
    # fb never rises after 40 ns, so the run reaches the end of its transient without the last pauses
    with pytest.raises(loopbench.ngspice.NgspiceError, match="expected 4"):
        loopbench.run_split(split_deck(45e-9, [0.0], fb_period=1e-6, fb_delay=-0.9e-6), tmp_path, "split")


# VARACTOR BANK PAIR

def continued(text):
    """Deck lines with every + continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def test_bank_pair_copies_every_pin_but_vss():
    lines = loopbench.bank_pair("vss")
    pins = [pin for pin in loopbench.BANK_PINS]
    assert pins == ["vdd", "tp", "tn", "vctp", "vctn", "vb1", "vb2", "band0", "band1", "band2"]
    for pin, node in zip(pins, loopbench.BANK_NODES):
        assert f"vbank_i_{pin} {node} bank_i_{pin} 0" in lines
        assert f"fbank_q_{pin} {node} vss vbank_i_{pin} 1" in lines
    bank = [line for line in lines if line.startswith("x")]
    assert bank == ["xbank_i bank_i_vdd vss bank_i_tp bank_i_tn bank_i_vctp bank_i_vctn bank_i_vb1 bank_i_vb2"
                    " bank_i_band0 bank_i_band1 bank_i_band2 varbank"]
    assert len(lines) == 2 * len(pins) + 1


def test_every_deck_with_both_ports_holds_the_copy(tmp_path):
    from pirouette import blocksbench, spurbench

    front_end = blocksbench.front_end(1.8)
    spur = spurbench.deck(tmp_path / "h.spice", tmp_path / "c.spice", band=4, icp=3, clock_shift=0.0,
                          preset=(0.9, 0.9, 0.8)).splitlines()
    corner = loopbench.Corner(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "c.spice",
                              name="tt", vdd=1.8)
    impedance = blocksbench.filter_deck(corner, icp=3, band=4, lock_vd=0.1, noise=False).splitlines()
    for lines, vss in ((front_end, "vss"), (spur, "0"), (impedance, "vss")):
        assert all(line in lines for line in loopbench.bank_pair(vss))
        assert not any(line.startswith("xbank_q ") for line in lines)


def test_settling_core_takes_the_ports_from_the_deck():
    lines = continued((loopbench.ROOT / "spice" / "settling_core.spice").read_text())
    assert "xports vdd vss vcm vctp vctn vb1 vb2 band0 band1 band2 varactor_ports" in lines
    assert not any(line.startswith(("xbank_", ".subckt varactor_ports")) for line in lines)


def ports(lines):
    start = lines.index(".subckt varactor_ports vdd vss vcm vctp vctn vb1 vb2 band0 band1 band2")
    return lines[start + 1:lines.index(".ends varactor_ports")]


def test_settling_decks_define_the_ports(tmp_path):
    corner = loopbench.Corner(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "c.spice",
                              name="tt", vdd=1.8)
    calibration = loopbench.Calibration(band=4, icp=3, vd=-0.1, kvco=85e6, coefficients=(3.2e9, 85e6, 0.0))
    run = loopbench.deck(corner, calibration, [5e-9], 1.0, settling=True, analysis=["op"]).splitlines()
    held = loopbench.deck(corner, calibration, [5e-9], 1.0, settling=True, analysis=["op"],
                          copy_bank=False).splitlines()
    whole = loopbench.deck(corner, calibration, [5e-9], 1.0, settling=False, analysis=["op"]).splitlines()
    assert ports(run) == loopbench.bank_pair("vss")
    assert ports(held) == loopbench.bank_pair("vss", copy=False)
    assert not any("varactor_ports" in line for line in whole)


def test_spur_operating_point_keeps_both_banks(tmp_path):
    from pirouette import spurbench

    lines = spurbench.preset_deck(tmp_path / "h.spice", tmp_path / "c.spice", band=4, icp=3, vd=-0.16).splitlines()
    assert all(line in lines for line in loopbench.bank_pair("0", copy=False))


def test_noise_run_keeps_both_banks(tmp_path):
    from pirouette import blocksbench

    corner = loopbench.Corner(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "c.spice",
                              name="tt", vdd=1.8)
    lines = blocksbench.filter_deck(corner, icp=3, band=4, lock_vd=0.1, noise=True).splitlines()
    assert "xbank_i vdd vss vcm vcm vctp vctn vb1 vb2 band0 band1 band2 varbank" in lines
    assert "xbank_q vdd vss vcm vcm vctp vctn vb1 vb2 band0 band1 band2 varbank" in lines
    assert not any(line.startswith(("fbank_q_", "vbank_i_")) for line in lines)


STAND_IN_BANK = """\
.model standin d(is=1e-14 cjo=1p rs=10)
.subckt varbank vdd vss tp tn vctp vctn vb1 vb2 band0 band1 band2
d1 vctp tp standin
d2 tn vctn standin
d3 vb2 vb1 standin
r1 vb1 tp 10k
r2 vb2 tn 20k
c1 tp vss 1p
c2 tn vdd 2p
r3 band0 vss 30k
r4 band1 vctp 40k
r5 band2 vctn 50k
r6 vdd vb2 60k
c3 band0 band2 0.5p
.ends varbank
"""


def bank_check_deck(bank_lines):
    nodes = ["vdd", "vcm", "vctp", "vctn", "vb1", "vb2", "band0", "band1", "band2"]
    lines = ["bank copy against two instances", STAND_IN_BANK,
             f".subckt pair {' '.join(nodes)} vss", *bank_lines, ".ends pair",
             f"xpair {' '.join(nodes)} vss pair", "vground vss 0 0"]
    for number, node in enumerate(nodes):
        offset, amplitude, frequency = 0.2 + 0.15 * number, 0.3, (1 + number) * 1e6
        lines += [f"vsrc_{node} src_{node} 0 sin({offset:g} {amplitude:g} {frequency:g})",
                  f"rsrc_{node} src_{node} {node} 1k"]
    saves = " ".join(f"v({node})" for node in nodes)
    lines += [".control", "tran 5n 2u", "linearize", "set wr_singlescale", f"wrdata waves.txt {saves} i(vground)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_bank_copy_loads_its_nodes_as_a_second_instance(tmp_path):
    both = loopbench.bank_pair("vss", copy=False)
    single = ["xbank_i vdd vss vcm vcm vctp vctn vb1 vb2 band0 band1 band2 varbank"]
    tables = {}
    for name, bank_lines in (("both", both), ("copy", loopbench.bank_pair("vss")), ("single", single)):
        loopbench.ngspice.run(bank_check_deck(bank_lines), tmp_path / name, "check")
        tables[name] = loopbench.ngspice.read_table(tmp_path / name / "waves.txt")
    assert tables["copy"].shape == tables["both"].shape
    assert np.max(np.abs(tables["copy"][:, 1:10] - tables["both"][:, 1:10])) < 1e-6
    assert np.max(np.abs(tables["copy"][:, 10] - tables["both"][:, 10])) < 1e-9

    # one bank alone loads the nodes visibly less, so the check can tell a missing copy
    assert np.max(np.abs(tables["single"][:, 1:10] - tables["both"][:, 1:10])) > 1e-3


def test_operating_point_keeps_both_banks(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        return "\n".join(f"v({node}) = 9.000000e-01" for node in loopbench.PRESET_NODES) + "\n"

    monkeypatch.setattr(loopbench.ngspice, "run", run)
    corner = loopbench.Corner(folder=tmp_path, header=tmp_path / "h.spice", netlist=tmp_path / "c.spice",
                              name="ss", vdd=1.71)
    calibration = loopbench.Calibration(band=5, icp=4, vd=0.13, kvco=70e6, coefficients=(3.2e9, 70e6, 0.0))
    presets = loopbench.operating_point(corner, calibration)
    assert presets["xcore.xcp.cmfb"] == 0.9
    assert len(decks) == 1 and ports(decks[0].splitlines()) == loopbench.bank_pair("vss", copy=False)
