"""Output impedance with the drawn wiring's resistance, under signoff/sst_out.toml: the search on
the wired replica, then the wired driver at the counts it found."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import cal  # noqa: E402
import driver_decks  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import runner  # noqa: E402
from wiring import MAX_OVER_TARGET  # noqa: E402  the kit's largest maximum over target, 20 / 9

FORCE_A = 6e-3                  # the replica's bench current, 2I
COUNTS = range(17)


def say(text):
    print(f"wired.py: {text}".replace("=", ":"), file=sys.stderr)


def scaled_netlist(text, factor):
    """The netlist text with the value of every resistor element (an extraction's wiring; its
    rppd are subcircuit instances) multiplied by factor. Returns (text, resistors scaled).
    A resistor line without a plain positive value raises ValueError."""
    if not factor > 0:
        raise ValueError(f"scale factor {factor!r} must be positive")
    out, n = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0][0] in "Rr" and not line.lstrip().startswith(("*", ".")):
            if len(words) < 4:
                raise ValueError(f"line {number}: a resistor without a value: '{line}'")
            try:
                ohm = float(words[3])
            except ValueError:
                raise ValueError(f"line {number}: unreadable resistance '{words[3]}'") from None
            if not ohm > 0:
                raise ValueError(f"line {number}: resistance {ohm} is not positive")
            words[3] = f"{ohm * factor:.6g}"
            line = " ".join(words)
            n += 1
        out.append(line)
    return "\n".join(out) + "\n", n


def fell_back_to_transient(log):
    """True where the log shows ngspice's transient ramp in place of an operating point."""
    return TRANSIENT_FALLBACK.lower() in log.lower()


def enable_sources(prefix, vdd_node):
    """Thermometer enables from the swept count, each through 1 kohm (a cell's output): leg i is
    off at counts up to i and on from i + 1, rising linearly between. A step would be the same at
    whole counts, but the sweep could not halve its step across it: at count 5 on tt's wired
    replica the solver gave up."""
    lines = []
    for i in range(16):
        lines += [f"b{prefix}{i} {prefix}{i}_s 0 v = v({vdd_node}) * min(1, max(0, v(count) - {i}))",
                  f"r{prefix}{i} {prefix}{i}_s {prefix}{i} 1k"]
    return lines


REPLICA_LINES = ["xrep eu0 eu1 eu2 eu3 eu4 eu5 eu6 eu7 eu8 eu9 eu10 eu11 eu12 eu13 eu14 eu15",
                 "+ ed0 ed1 ed2 ed3 ed4 ed5 ed6 ed7 ed8 ed9 ed10 ed11 ed12 ed13 ed14 ed15",
                 "+ half cal_on ical_up ical_dn irc rcal repup repdn vdd 0 cal_rep",
                 "xsrc irc ical_up_s ical_dn_s vddb 0 cal_sources",
                 "vsense_up ical_up ical_up_s 0", "vsense_dn ical_dn_s ical_dn 0",
                 "rcal rcal 0 100   ; board resistor"]


# cal_on starts low, so calb is high and calt low, as in the calibration's decision decks
START_GUESS = ".nodeset v(xrep.calb)={vdd} v(xrep.calt)=0"

# klu with a 1 Tohm shunt on every node (1.2 pA at the rail against the 6 mA read): without the
# shunt klu found the extracted replica singular, gmin and source stepping failed and ngspice
# fell back to a transient ramp, over 24 minutes a corner; the default solver took 289 CPU s at tt
REPLICA_OPTIONS = ".options klu rshunt=1e12"

# ngspice's note when no stepping method found the operating point
TRANSIENT_FALLBACK = "Transient op started"


def replica_deck():
    """The wired replica's drops against count with the half leg on, as the search sees them, a
    DC sweep of the count with the bench currents and the board's 100 ohm rcal. The sweep starts
    at count -1 with cal_on low and raises cal_on on the way to count 0: with cal_on high at the
    first point, fast's operating point failed every stepping method."""
    lines = ["wired replica: drop against count, half leg on",
             ".include benches/cal_sources.sp", "",
             "vvdd vdd 0 {vdd}", "vvddb vddb 0 {vdd}", "vcount count 0 0", "",
             *enable_sources("eu", "vdd"), *enable_sources("ed", "vdd"),
             "bcal_on cal_on 0 v = v(vdd) * min(1, max(0, v(count) + 1))",
             "vhalf half 0 {vdd}", "", *REPLICA_LINES, "",
             REPLICA_OPTIONS, START_GUESS, ".dc vcount -1 16 1"]
    for k in COUNTS:
        lines += [f".meas dc wired_rep_dn_v_k{k} find v(repdn) at={k}",
                  f".meas dc wired_rep_up_v_k{k} find par('v(vdd) - v(repup)') at={k}",
                  f".meas dc wired_rep_dn_i_k{k} find i(vsense_dn) at={k}",
                  f".meas dc wired_rep_up_i_k{k} find i(vsense_up) at={k}"]
    lines += [".meas dc wired_rep_vrcal find v(rcal) at=16", ".end"]
    return "\n".join(lines) + "\n"


def replica_point_deck(ku, kd):
    """The wired replica with Ku pull-up and Kd pull-down legs on and the half leg off, the
    bench currents in: one operating point, the replica's side of the comparison with the
    driver."""
    lines = [f"wired replica: Ku {ku}, Kd {kd}, half leg off",
             ".include benches/cal_sources.sp", "",
             "vvdd vdd 0 {vdd}", "vvddb vddb 0 {vdd}", ""]
    for prefix, k in (("eu", ku), ("ed", kd)):
        for i in range(16):
            lines += [f"v{prefix}{i} {prefix}{i}_s 0 {'{vdd}' if i < k else '0'}",
                      f"r{prefix}{i} {prefix}{i}_s {prefix}{i} 1k"]
    lines += ["* cal_on raised by the sweep, from low as in the table's deck",
              "von on 0 0", "bcal_on cal_on 0 v = v(vdd) * v(on)", "vhalf half 0 0", "",
              *REPLICA_LINES, "", REPLICA_OPTIONS, START_GUESS, ".dc von 0 1 0.5",
              ".meas dc wired_pt_dn_v find v(repdn) at=1",
              ".meas dc wired_pt_up_v find par('v(vdd) - v(repup)') at=1",
              ".meas dc wired_pt_dn_i find i(vsense_dn) at=1",
              ".meas dc wired_pt_up_i find i(vsense_up) at=1", ".end"]
    return "\n".join(lines) + "\n"


def replica_rows(meas):
    """[(count, drop_dn_v, drop_up_v, ohm_dn, ohm_up)] from the replica deck's readings; each
    resistance is the drop over the bench current that made it, or None at a count where the
    source has run out of compliance (less than 90 % of its 6 mA flows, as at the lowest counts)."""
    rows = []
    for k in COUNTS:
        dn_v, up_v = meas[f"wired_rep_dn_v_k{k}"], meas[f"wired_rep_up_v_k{k}"]
        dn_i, up_i = abs(meas[f"wired_rep_dn_i_k{k}"]), abs(meas[f"wired_rep_up_i_k{k}"])
        ohm_dn = dn_v / dn_i if dn_i > 0.9 * FORCE_A else None
        ohm_up = up_v / up_i if up_i > 0.9 * FORCE_A else None
        rows.append((k, dn_v, up_v, ohm_dn, ohm_up))
    return rows


def driver_dc_deck(ku, kd):
    """Two drivers at Ku, Kd, N = 0, one with dm low and one with dm high, each pad forced with
    the replica's 6 mA toward the rail whose legs are on (no other load), so that each side's
    pull-up and pull-down resistance at the pad pin compare with the replica's at that count."""
    lines = [f"wired driver: DC resistance at the pad pins at Ku {ku}, Kd {kd}, N 0",
             *driver_decks.DRIVER_INCLUDES, "", "* supplies", *driver_decks.SUPPLIES, ""]
    for tag, high in (("lo", False), ("hi", True)):
        d, db = ("{vdd}", "0") if high else ("0", "{vdd}")
        lines += [f"* dm {'high' if high else 'low'}",
                  f"vdm{tag} sdm{tag} 0 {d}", f"vdmb{tag} sdmb{tag} 0 {db}",
                  f"vdp{tag} sdp{tag} 0 {d}", f"vdpb{tag} sdpb{tag} 0 {db}",
                  f"rdm{tag} sdm{tag} dm{tag} 200     ; mux2's output resistance",
                  f"rdmb{tag} sdmb{tag} dmb{tag} 200", f"rdp{tag} sdp{tag} dp{tag} 200",
                  f"rdpb{tag} sdpb{tag} dpb{tag} 200",
                  *driver_decks.driver_instance(f"xdrv{tag}", [f"dm{tag}", f"dmb{tag}", f"dp{tag}",
                                                               f"dpb{tag}"],
                                                [f"padp{tag}", f"padn{tag}"], ku, kd, 0)]
        # padp follows dm: a high side is pulled down by the force, a low side up
        p_force = f"ip{tag} padp{tag} 0 {FORCE_A}" if high else f"ip{tag} 0 padp{tag} {FORCE_A}"
        n_force = f"in{tag} 0 padn{tag} {FORCE_A}" if high else f"in{tag} padn{tag} 0 {FORCE_A}"
        lines += [p_force, n_force, ""]
    # klu: the extracted wiring's 10,000 resistors took the default solver 130 s, klu 6 s
    lines += ["vstill still 0 0", ".options klu", ".dc vstill 0 1 1",
              ".meas dc wired_drv_p_low find v(padplo) at=0",
              ".meas dc wired_drv_n_high find par('v(vddtx) - v(padnlo)') at=0",
              ".meas dc wired_drv_p_high find par('v(vddtx) - v(padphi)') at=0",
              ".meas dc wired_drv_n_low find v(padnhi) at=0", ".end"]
    return "\n".join(lines) + "\n"


def replica_point_ohm(meas):
    """(pull-up ohm, pull-down ohm) of the replica at its operating point: each drop over the
    bench current that made it. A source out of compliance (less than 90 % of its 6 mA) raises
    ValueError."""
    up_i, dn_i = abs(meas["wired_pt_up_i"]), abs(meas["wired_pt_dn_i"])
    if not (up_i > 0.9 * FORCE_A and dn_i > 0.9 * FORCE_A):
        raise ValueError(f"the replica's sources are out of compliance ({up_i * 1e3:.2f} and "
                         f"{dn_i * 1e3:.2f} mA)")
    return meas["wired_pt_up_v"] / up_i, meas["wired_pt_dn_v"] / dn_i


def replica_driver_difference_ohm(rep_up_ohm, rep_dn_ohm, drv_meas):
    """Driver less replica, in ohm, for [P high, P low, N high, N low]: each side's resistance at
    the pad pin with the replica's force current, less the replica's at the same counts with the
    half leg off (its pull-ups for a side driving high, its pull-downs for one driving low)."""
    out = []
    for name, rep in (("p_high", rep_up_ohm), ("p_low", rep_dn_ohm), ("n_high", rep_up_ohm),
                      ("n_low", rep_dn_ohm)):
        out.append(drv_meas[f"wired_drv_{name}"] / FORCE_A - rep)
    return out


def worst_magnitude(values):
    if not values:
        raise ValueError("no values")
    return max(abs(v) for v in values)


def run_decks(run_dir, netlist_path, provided):
    """The replica sweeps, the search, the zout deck and the DC comparison on one netlist.
    Returns a dict of the level's results, with the CPU seconds of its ngspice runs."""
    header = [f".include {runner.env('SIGNOFF_HEADER')}", f".include {netlist_path}"]
    cpu_s = []

    def deck_job(name, text):
        lines = text.splitlines()
        full = "\n".join([lines[0]] + header + lane.driver_body(lines[1:], provided)) + "\n"
        log, cpu = runner.run_ngspice_cpu(os.path.join(run_dir, name), name, full)
        cpu_s.append(cpu)
        if fell_back_to_transient(log):
            runner.fail(f"{name}: no operating point converged; ngspice fell back to a transient ramp")
        return runner.parse_meas(log, runner.meas_names(lines), name)

    on = deck_job("replica", replica_deck())
    rows_on = replica_rows(on)
    table = {"v_rcal_v": on["wired_rep_vrcal"], "trip_mode0_v": 0.0, "trip_mode1_v": 0.0,
             "rows": [(k, dn, up) for k, dn, up, _, _ in rows_on]}
    table_path = os.path.join(run_dir, "replica_table.txt")
    cal.write_table(table_path, table,
                    "benches/wired.py from this run's wired replica, an ideal comparator")
    codes = lane.search(run_dir, table_path, 0)
    if codes["cal_fail"]:
        runner.fail(f"the search on the wired replica failed (found up {codes['found_up']}, "
                  f"down {codes['found_down']})")
    ku, kd = codes["ku"], codes["kd"]
    zout_meas = deck_job("driver_zout", driver_decks.zout_deck(ku, kd))
    drv_meas = deck_job("driver_dc", driver_dc_deck(ku, kd))
    point = deck_job("replica_point", replica_point_deck(ku, kd))
    try:
        zout = measure.zout_figures(zout_meas)
        diff = replica_driver_difference_ohm(*replica_point_ohm(point), drv_meas)
    except ValueError as err:
        runner.fail(f"figures: {err}")
    return {"ku": ku, "kd": kd, "zout": zout, "diff": diff, "v_rcal": on["wired_rep_vrcal"],
            "cpu_s": sum(cpu_s)}


def main():
    corner = runner.env("SIGNOFF_CORNER")
    run_dir = os.path.join(runner.env("SIGNOFF_DIR"), "wired")
    os.makedirs(run_dir, exist_ok=True)
    netlist = runner.env("SIGNOFF_NETLIST")
    provided = lane.subckts_in(netlist)
    for cell in ("sst_out", "cal_rep"):
        if cell not in provided:
            runner.fail(f"the netlist lacks {cell}")
    with open(netlist) as f:
        text = f.read()
    try:
        scaled, n = scaled_netlist(text, MAX_OVER_TARGET)
    except ValueError as err:
        runner.fail(f"{netlist}: {err}")
    if n == 0:
        runner.fail(f"{netlist} has no wiring resistors: the cells were not extracted with resistance")
    max_path = os.path.join(run_dir, "netlist_max.spice")
    with open(max_path, "w") as f:
        f.write(scaled)

    levels = {"target": netlist, "max": max_path}
    # the two levels side by side, each running its decks one after another: two ngspice at once
    results = dict(zip(levels, runner.run_parallel(
        [lambda lv=lv: run_decks(os.path.join(run_dir, lv), levels[lv], provided) for lv in levels])))
    for level, r in results.items():
        tag = "" if level == "target" else "_max"
        runner.figure(f"wired_ku{tag}", r["ku"])
        runner.figure(f"wired_kd{tag}", r["kd"])
        for z in r["zout"]:
            runner.figure(f"wired_zout{tag}_ohm", z)
        for name, d in zip(("p_high", "p_low", "n_high", "n_low"), r["diff"]):
            runner.figure(f"wired_diff_{name}{tag}_ohm", d)
        runner.figure(f"wired_replica_diff{tag}_ohm", worst_magnitude(r["diff"]))
    runner.figure("wired_sim_cpu_s", sum(r["cpu_s"] for r in results.values()))
    runner.print_cpu("wired")
    say(f"{corner}: {n} wiring resistors of the rc extraction; max scales each by "
        f"{MAX_OVER_TARGET:.3f}, a bound above the kit's maximum; the search runs on an ideal "
        "comparator (the sign of the replica's drop less V(rcal))")


if __name__ == "__main__":
    main()
