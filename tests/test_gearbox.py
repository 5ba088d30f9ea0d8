"""Tests of the gearbox: RTL, synthesised gate netlist, committed SPICE netlist."""
import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RTL = REPO / "rtl" / "tx_gearbox.sv"
TB = REPO / "tests" / "tb_tx_gearbox.sv"
SPICE_COMMITTED = REPO / "spice" / "tx_gearbox.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_VERILOG = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]
CELL_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

T_CK300 = 10.0e-9 / 3.0     # 300 MHz
T_SAMPLE = 8.0e-9 / 3.0     # serialiser load point after ck300 rises (4 periods of 1.5 GHz)
VDD = 1.2


def run(cmd, cwd, timeout):
    """Run a tool; any non-zero exit or a time-out is a test failure with its output shown."""
    res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, env={**os.environ, "TMPDIR": "/tmp"},
                         timeout=timeout)
    out = res.stdout + res.stderr
    assert res.returncode == 0, f"{cmd[0]} exited {res.returncode}:\n{out[-4000:]}"
    return out


@pytest.fixture(scope="session")
def synth(tmp_path_factory):
    """`make netlist` into a temporary folder: gate Verilog and SPICE of the current RTL."""
    if not STDCELL.is_dir():
        pytest.fail(f"standard cells not found under PDK_ROOT={PDK_ROOT}")
    out = tmp_path_factory.mktemp("rtl")
    run(["make", "-s", "-C", str(REPO), "netlist", f"RTL_BUILD={out}"], REPO,
        timeout=120)  # measured 5.3 s
    return out


def bench(tmp_path, design_files, name):
    """Compile and run the Icarus bench; return the `name = number` figures it prints."""
    vvp = tmp_path / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(vvp), str(TB)]
        + [str(f) for f in design_files], tmp_path, timeout=60)  # measured 0.06 s
    out = run(["vvp", "-n", str(vvp)], tmp_path, timeout=60)  # measured 0.08 s
    assert not re.search(r"\berror\b", out, re.I), out[-4000:]
    figures = {m.group(1): int(m.group(2))
               for m in re.finditer(r"^(\w+) = (\d+)$", out, re.M)}
    assert "failures" in figures, f"bench printed no failures line:\n{out[-4000:]}"
    return figures, out


def check_clean(figures, out):
    assert figures["failures"] == 0, out[-4000:]
    assert figures["words_checked"] == 147            # 20 walking-one + 127 PRBS7 words
    assert figures["bits_checked"] == 147 * 20
    assert figures["prbs7_bits_checked"] > 2500
    assert figures["unknown_checks"] > 290


def test_bench_rtl(tmp_path):
    figures, out = bench(tmp_path, [RTL], "rtl")
    check_clean(figures, out)


def test_bench_gate_netlist(tmp_path, synth):
    figures, out = bench(tmp_path, [synth / "tx_gearbox_syn.v"] + CELL_VERILOG, "gates")
    check_clean(figures, out)


FAULTS = sorted((REPO / "tests" / "faults").glob("gearbox_*.patch"))


def test_there_are_gearbox_faults():
    assert len(FAULTS) >= 2


@pytest.mark.parametrize("patch", FAULTS, ids=lambda p: p.stem)
def test_bench_catches_broken_copy(tmp_path, patch):
    """Each planted gearbox bug, applied to a copy of the RTL, fails the bench."""
    assert patch.read_text().lower().startswith("a deliberate test bug"), patch.name
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "tx_gearbox.sv").write_text(RTL.read_text())
    run(["patch", "-p1", "--forward", "--fuzz=0", "-d", str(copy), "-i", str(patch)],
        tmp_path, timeout=30)  # measured 0.003 s
    broken = copy / "rtl" / "tx_gearbox.sv"
    assert broken.read_text() != RTL.read_text()
    figures, out = bench(tmp_path, [broken], patch.stem)
    assert figures["failures"] > 0, f"{patch.name}: the bench missed a broken gearbox"


def test_netlist_names_its_source_and_no_local_path(synth):
    built = (synth / "tx_gearbox.sp").read_text()
    assert built.startswith("* tx_gearbox: generated from rtl/tx_gearbox.sv by `make netlist`")
    assert str(PDK_ROOT) not in built and str(REPO) not in built and str(synth) not in built


def test_netlist_is_deterministic(synth, tmp_path):
    """A second synthesis from the same sources writes the same text."""
    run(["make", "-s", "-C", str(REPO), "netlist", f"RTL_BUILD={tmp_path}"], REPO,
        timeout=120)  # measured 5.2 s
    assert (tmp_path / "tx_gearbox.sp").read_text() == (synth / "tx_gearbox.sp").read_text()


def test_netlist_cells_and_pins(synth):
    """Every instance is a kit cell with its pins in the kit's order, supplies on vdd/vss."""
    kit = {}
    for line in re.sub(r"\n\+", " ", CELL_SPICE.read_text()).splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt":
            kit[w[1]] = w[2:]
    text = re.sub(r"\n\+", " ", (synth / "tx_gearbox.sp").read_text())
    sub = re.search(r"^\.subckt tx_gearbox (.*)$", text, re.M).group(1).split()
    want = (["ck300", "rstn"] + [f"din{i}" for i in range(20)] + [f"dq_e{i}" for i in range(5)]
            + [f"dq_o{i}" for i in range(5)] + ["wclk", "vdd", "vss"])
    assert sub == want
    insts = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert len(insts) > 0
    for w in insts:
        pins = kit[w[-1]]
        nodes = w[1:-1]
        assert len(nodes) == len(pins), w
        assert nodes[pins.index("VDD")] == "vdd" and nodes[pins.index("VSS")] == "vss", w


# transistors at tt, the committed netlist

# bit position p of word j carries bit j of p + 1, a nonzero code of its own in each position;
# a walking one would take two cpu minutes here, so the gate-level bench runs it instead
WORDS = [sum((((p + 1) >> j) & 1) << p for p in range(20)) for j in range(5)]
T_RESET_END = 2e-9           # rstn released at 2 ns, ck300 still until T_CK_START
T_CK_START = 4e-9
T_EDGE = 100e-12             # source edges


def ck300_rise(n):
    """Time at which ck300 crosses half VDD on its n-th rising edge (n = 0 is the first)."""
    return T_CK_START + n * T_CK300 + T_EDGE / 2


def din_pwl(bit):
    """din<bit> over the words: word k is captured on edge 2k and put on din half a ck300
    period after the capture edge of word k - 1 (midway between wclk edges)."""
    pts = [(0.0, 0.0)]
    level = 0.0
    for k, word in enumerate(WORDS):
        t = ck300_rise(2 * k - 2) + T_CK300 / 2 if k > 0 else T_RESET_END
        v = VDD if (word >> bit) & 1 else 0.0
        if v != level:
            pts += [(t, level), (t + T_EDGE, v)]
            level = v
    return " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in pts)


def deck(netlist):
    t_stop = ck300_rise(2 * len(WORDS)) + T_CK300
    outs = [f"dq_e{i}" for i in range(5)] + [f"dq_o{i}" for i in range(5)]
    lines = [
        "* tx_gearbox at tt: five position-code words, dq read at the serialiser load point",
        f".lib {NGSPICE_DIR}/models/cornerMOSlv.lib mos_tt",
        f".include {CELL_SPICE}",
        f".include {netlist}",
        f"Vdd vdd 0 {VDD}",
        "Vss vss 0 0",
        # ck300: 300 MHz, 100 ps edges, through 10 ohm; held low until T_CK_START
        f"Vck ck_src 0 PULSE(0 {VDD} {T_CK_START * 1e9:.4f}n 100p 100p "
        f"{(T_CK300 / 2 - T_EDGE) * 1e12:.1f}p {T_CK300 * 1e12:.1f}p)",
        "Rck ck_src ck300 10",
        f"Vrst rst_src 0 PWL(0 0 {T_RESET_END * 1e12:.0f}p 0 {(T_RESET_END + T_EDGE) * 1e12:.0f}p {VDD})",
        "Rrst rst_src rstn 50",
    ]
    for b in range(20):
        lines += [f"Vdin{b} din_src{b} 0 PWL({din_pwl(b)})", f"Rdin{b} din_src{b} din{b} 50"]
    lines += ["Xgb ck300 rstn " + " ".join(f"din{b}" for b in range(20)) + " "
              + " ".join(outs) + " wclk vdd vss tx_gearbox"]
    # next stage as load: a serialiser input on each dq (about 5 fF), the word-clock pin 10 fF
    lines += [f"C{o} {o} 0 5f" for o in outs] + ["Cwclk wclk 0 10f"]
    lines += [f".tran 100p {t_stop * 1e12:.0f}p"]
    # outputs during reset (ck300 still) and at every load point
    for o in outs + ["wclk"]:
        lines.append(f".meas tran rst_{o} FIND v({o}) AT={(T_RESET_END - 1e-9) * 1e12:.0f}p")
    for n in range(2 * len(WORDS)):
        t = ck300_rise(n) + T_SAMPLE
        for o in outs:
            lines.append(f".meas tran s{n}_{o} FIND v({o}) AT={t * 1e12:.1f}p")
    # clock-to-q at the first edge (word 0 = 0x55555 raises dq_e0; wclk rises there too)
    for o in ("dq_e0", "wclk"):
        lines.append(f".meas tran tcq_{o} TRIG v(ck300) VAL={VDD / 2} RISE=1 "
                     f"TARG v({o}) VAL={VDD / 2} RISE=1")
    lines.append(f".meas tran idd_avg AVG i(Vdd) FROM={T_CK_START * 1e12:.0f}p "
                 f"TO={ck300_rise(2 * len(WORDS)) * 1e12:.0f}p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def test_spice_word_order_tt(tmp_path):
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n"
        + "".join(f"osdi '{NGSPICE_DIR}/osdi/{f}'\n"
                  for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    (tmp_path / "gearbox_tt.sp").write_text(deck(SPICE_COMMITTED))
    out = run(["ngspice", "-b", "gearbox_tt.sp"], tmp_path, timeout=600)  # measured 48 s
    assert not re.search(r"^\s*error", out, re.I | re.M), out[-4000:]
    meas = {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    assert "idd_avg" in meas, out[-4000:]

    def level(v, what):
        assert v < 0.2 * VDD or v > 0.8 * VDD, f"{what}: {v:.3f} V is no logic level"
        return int(v > VDD / 2)

    for o in [f"dq_e{i}" for i in range(5)] + [f"dq_o{i}" for i in range(5)] + ["wclk"]:
        assert level(meas[f"rst_{o}"], f"{o} in reset") == 0
    for k, word in enumerate(WORDS):
        line = []
        for n in (2 * k, 2 * k + 1):       # capture edge, then the next edge
            for i in range(5):
                line.append(level(meas[f"s{n}_dq_e{i}"], f"word {k} cycle {n} dq_e{i}"))
                line.append(level(meas[f"s{n}_dq_o{i}"], f"word {k} cycle {n} dq_o{i}"))
        want = [(word >> b) & 1 for b in range(20)]
        assert line == want, f"word {k}: line bits {line}, want {want}"
    # dq must have settled well before the serialisers load it, 2.67 ns after ck300 rises
    for o in ("dq_e0", "wclk"):
        assert 0 < meas[f"tcq_{o}"] < 1e-9, f"clock-to-q of {o}: {meas[f'tcq_{o}']}"
    power_w = -meas["idd_avg"] * VDD
    print(f"\ntt: clock-to-q dq_e0 {meas['tcq_dq_e0'] * 1e12:.0f} ps, wclk "
          f"{meas['tcq_wclk'] * 1e12:.0f} ps; supply power with these words "
          f"{power_w * 1e6:.0f} uW")
    assert 0 < power_w < 1.5e-3       # the gearbox's share of the energy budget: 0.5 pJ/bit
