"""Writes benches/cal_rep.sp and benches/cal_cmp.sp, the plain ngspice decks of the calibration
blocks."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import write_deck

T = 10.0 / 3          # ck300 period, ns
D = 43 * T            # one decision, ns
TR = 0.1              # logic edge, ns
STD = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def ns(x):
    return f"{x:.4f}n"


def phase_pwl(starts, on, length):
    """PWL points of a phase high from on to on + length cycles of each decision start (ns)."""
    pts = ["0 0"]
    for t0 in starts:
        a = t0 + on * T
        b = a + length * T
        pts += [f"{ns(a)} 0", f"{ns(a + TR)} {{vdd}}", f"{ns(b)} {{vdd}}", f"{ns(b + TR)} 0"]
    return "PWL(" + " ".join(pts) + ")"


def steps_pwl(times, levels, edge=TR):
    """PWL that holds levels[0] from 0 and moves to levels[k] at times[k - 1] with a ramp."""
    pts = [f"0 {levels[0]}"]
    for t, a, b in zip(times, levels, levels[1:]):
        if a == b:
            continue
        pts += [f"{ns(t)} {a}", f"{ns(t + edge)} {b}"]
    return "PWL(" + " ".join(pts) + ")"


def rep_ports(prefix, eu, ed, half, cal_on, ical_up, ical_dn, irc, rcal, repup, repdn, vdd):
    return (" ".join(eu) + "\n+ " + " ".join(ed)
            + f"\n+ {half} {cal_on} {ical_up} {ical_dn} {irc} {rcal} {repup} {repdn} {vdd} vss cal_rep")


def cal_rep_deck():
    L = ["cal_rep: replica drop against count, bench currents, rcal switch, idle currents",
         ".include spice/cal_rep.sp",
         ".include spice/cal_cmp.sp",
         ".include benches/cal_sources.sp",
         f".include {STD}",
         "",
         "VSS vss 0 0",
         "VDDR vddr 0 {vdd}   ; cal_rep alone, for its idle current",
         "VDDC vddc 0 {vdd}   ; cal_cmp",
         "VDDB vddb 0 {vdd}   ; bench currents",
         "",
         "* cal_cmp on the block's nodes, idle, then the block: the two come first, in this order,",
         "* in every deck of a mismatch sample, so that they draw the same mismatch there",
         "Xcmp rcal repup repdn vss vss vss vss cmp vddc vss cal_cmp",
         "Xrep " + rep_ports("", [f"eu{i}" for i in range(16)], [f"ed{i}" for i in range(16)],
                             "half", "cal_on", "ical_up", "ical_dn", "irc", "rcal", "repup", "repdn",
                             "vddr"),
         "",
         "* bench currents and the board's rcal",
         "Xsrc irc_s ical_up_s ical_dn_s vddb vss cal_sources",
         "Vsense_up ical_up ical_up_s 0",
         "Vsense_dn ical_dn_s ical_dn 0",
         "Vsense_rc irc_s irc 0",
         "Rcal rcal vss 100   ; board resistor",
         "",
         "* codes from tx_cal as levels of the swept count k (k = 17: cal_on low), each through",
         "* 1 kohm, a small cell's output: count k enables eu0..eu(k-1) and ed0..ed(k-1)",
         "Vk k vss 0",
         "Bcal_on cal_on_s vss V = v(k) < 16.5 ? vdd : 0",
         "Rcal_on cal_on_s cal_on 1k",
         "Vhalf half_s vss {vdd}",
         "Rhalf half_s half 1k"]
    for i in range(16):
        L.append(f"Beu{i} eu{i}_s vss V = v(k) > {i + 0.5} ? vdd : 0")
        L.append(f"Reu{i} eu{i}_s eu{i} 1k")
        L.append(f"Bed{i} ed{i}_s vss V = v(k) > {i + 0.5} ? vdd : 0")
        L.append(f"Red{i} ed{i}_s ed{i} 1k")
    L += ["",
          "Xflop q qn vss cmp vddc vddc vss sg13g2_dfrbp_1   ; tx_cal's first flop",
          "Cw_cmp cmp vss 5f   ; wire"]
    L += ["", "* the settled drop at each count, an operating point a count: 30 against 100 CPU s for",
          "* 40 ns a count in a transient, whose drop up at counts 3 and 4 had not settled (Benches,",
          "* CPU); rshunt, 1 Tohm on every node, holds the floating nodes of the off switches, on which",
          "* the matrix was singular; klu, the sparse solver",
          ".option klu rshunt=1e12",
          ".dc Vk 0 17 1", ""]
    for k in range(17):
        L.append(f".meas dc cal_rep_drop_dn_k{k} find v(repdn) at={k}")
        L.append(f".meas dc cal_rep_drop_up_k{k} find par('v(vddr) - v(repup)') at={k}")
    L += [".meas dc cal_rep_vrcal find v(rcal) at=16",
          ".meas dc cal_rep_ircal_ma find par('v(rcal) / 100 * 1e3') at=16",
          ".meas dc cal_rep_irc_ma find par('i(Vsense_rc) * 1e3') at=16",
          ".meas dc cal_rep_virc find v(irc) at=16",
          ".meas dc cal_rep_switch_drop_mv find par('(v(irc) - v(rcal)) * 1e3') at=16",
          ".meas dc cal_rep_ical_dn_ma_k8 find par('i(Vsense_dn) * 1e3') at=8",
          ".meas dc cal_rep_ical_up_ma_k8 find par('i(Vsense_up) * 1e3') at=8",
          ".meas dc cal_rep_ical_dn_ma_k16 find par('i(Vsense_dn) * 1e3') at=16",
          ".meas dc cal_rep_ical_up_ma_k16 find par('i(Vsense_up) * 1e3') at=16",
          "",
          "* cal_on low: current from vdd into cal_rep, through each bench pin (a pull-down switch",
          "* left on passes the bench's 6 mA from VDDB, which VDDR does not see), the largest",
          "* magnitude of the four, and the current into the board's rcal",
          ".meas dc cal_rep_idle_supply_ua find par('-i(VDDR) * 1e6') at=17",
          ".meas dc cal_rep_idle_ical_up_ua find par('i(Vsense_up) * 1e6') at=17",
          ".meas dc cal_rep_idle_ical_dn_ua find par('i(Vsense_dn) * 1e6') at=17",
          ".meas dc cal_rep_idle_irc_ua find par('i(Vsense_rc) * 1e6') at=17",
          ".meas dc cal_rep_idle_ua param='max(max(abs(cal_rep_idle_supply_ua), abs(cal_rep_idle_ical_up_ua)), "
          "max(abs(cal_rep_idle_ical_dn_ua), abs(cal_rep_idle_irc_ua)))'",
          ".meas dc cal_rep_ircal_run_ua find par('v(rcal) / 100 * 1e6') at=17"]
    L.append(".end")
    return "\n".join(L) + "\n"


def cal_cmp_deck():
    span, step = 2.5, 0.5                       # mV: the 2 mV budget and a little over
    n = int(round(2 * span / step)) + 1
    stair = [round(-span + k * step, 4) for k in range(n)]
    kick = 900.0                                # mV: replica drop at the rail
    seq = []
    for m in (0, 1):
        seq += [(m, kick)] + [(m, d) for d in stair]
    t0 = 2.0
    starts = [t0 + j * D for j in range(len(seq))]
    t_end = starts[-1] + D + 400.0
    modes = ["{vdd}" if m else "0" for m, _ in seq]
    dn = [f"{0.3 + d / 1000:.5f}" for _, d in seq]
    up = [f"{{vdd-{0.3 + d / 1000:.5f}}}" for _, d in seq]
    change = [s - 1.0 for s in starts[1:]]
    L = ["cal_cmp: trip point in each mode, decision and zeroing margins, idle current",
         ".include spice/cal_cmp.sp",
         f".include {STD}",
         "",
         "VSS vss 0 0",
         "VDD vdd 0 {vdd}",
         "",
         "* phases as tx_cal's flops give them: 1 kohm, 100 ps edges",
         f"Vphi1 phi1_s vss {phase_pwl(starts, 0, 16)}",
         "Rphi1 phi1_s phi1 1k",
         f"Vphi2 phi2_s vss {phase_pwl(starts, 17, 24)}",
         "Rphi2 phi2_s phi2 1k",
         f"Vstrobe strobe_s vss {phase_pwl(starts, 41, 1)}",
         "Rstrobe strobe_s strobe 1k",
         f"Vmode mode_s vss {steps_pwl(change, modes)}",
         "Rmode mode_s mode 1k",
         "",
         "* inputs at the operating point: the board's rcal and the replica's node impedances",
         "* each mode: one decision with the replica drop at the rail, then a staircase of drop - V(rcal)",
         "Vrcal rcal_s vss 0.3",
         "Rrcal rcal_s rcal 100",
         f"Vrepdn repdn_s vss {steps_pwl(change, dn, 1.0)}",
         "Rrepdn repdn_s repdn 50",
         f"Vrepup repup_s vss {steps_pwl(change, up, 1.0)}",
         "Rrepup repup_s repup 50",
         "",
         "* the block, loaded by tx_cal's first flop; it comes first in every deck of a mismatch",
         "* sample, so that it draws the same mismatch there",
         "Xc rcal repup repdn mode phi1 phi2 strobe cmp vdd vss cal_cmp",
         "Xflop q qn vss cmp vdd vdd vss sg13g2_dfrbp_1",
         "Cw_cmp cmp vss 5f   ; wire",
         "",
         "* probe: 1 while d is within 10 % of a rail, 0 when not, smooth over 10 mV",
         "Bsettled settled vss V = 0.5 * (1 + tanh((abs(v(xc.d) - {0.5*vdd}) - {0.4*vdd}) / 0.005))",
         "",
         "* gear: with 0.5 ns steps the trapezoidal rule leaves a slow tail of some 50 uV on the summing",
         "* node that 0.05 ns steps of either rule do not show; klu, the sparse solver; a 2 ns largest",
         "* step decided alike with settling times within 0.15 ns of 0.5 ns, for 0.9 of the CPU",
         ".option method=gear reltol=1e-4 klu",
         f".tran 0.5n {ns(t_end)} 0 2n",
         "",
         f".meas tran cal_cmp_phi1_ns param='{16 * T:.4f}'",
         f".meas tran cal_cmp_phi2_ns param='{24 * T:.4f}'",
         "",
         "* each decision: mode, drop - V(rcal) in mV, cmp after the strobe (a share of vdd), and the",
         "* time in phi2 with d within 10 % of a rail"]
    for j, (m, d) in enumerate(seq):
        s = starts[j]
        L.append(f".meas tran cal_cmp_mode_{j} param='{m}'")
        L.append(f".meas tran cal_cmp_diff_mv_{j} param='{d:.4f}'")
        L.append(f".meas tran cal_cmp_cmp_v_{j} find v(cmp) at={ns(s + 42.5 * T)}")
        L.append(f".meas tran cal_cmp_dec_{j} param='cal_cmp_cmp_v_{j} / vdd'")
        L.append(f".meas tran cal_cmp_settled_s_{j} integ v(settled) from={ns(s + 17 * T)} to={ns(s + 41 * T)}")
        L.append(f".meas tran cal_cmp_settled_ns_{j} param='cal_cmp_settled_s_{j} * 1e9'")
    nz = 48
    dt = 16 * T / nz
    L += ["", "* zeroing after the rail decision: the summing node through phi1",
          f".meas tran cal_cmp_az_step_ns param='{dt:.5f}'"]
    for m in (0, 1):
        j = seq.index((m, stair[0]))
        s = starts[j]
        for i in range(nz):
            t = s + (i + 1) * dt - (0.2 if i == nz - 1 else 0.0)
            L.append(f".meas tran cal_cmp_az_m{m}_{i} find v(xc.sum) at={ns(t)}")
    L += ["", "* phases low: current from vdd",
          f".meas tran cal_cmp_idle_a avg i(VDD) from={ns(t_end - 100)} to={ns(t_end)}",
          ".meas tran cal_cmp_idle_ua param='-cal_cmp_idle_a * 1e6'",
          ".end"]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    write_deck(cal_rep_deck().rstrip("\n").split("\n"), "gen_cal.py", "cal_rep.sp")
    write_deck(cal_cmp_deck().rstrip("\n").split("\n"), "gen_cal.py", "cal_cmp.sp")
